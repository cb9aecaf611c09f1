"""Mirror: MOS units of one size on one gate and one source, in a ratio of unit counts, as a 2-D common
centroid or a 1-D interleave, with dummies and a tie ring.

Each row band holds, from the bottom, a tie strip into the ring, the row's Metal2 tracks in fixed slots,
the units and their gate track. Strips and gate pads reach their tracks on Metal1 through one Via1 array
each, and Metal3 columns at the left join the rows of each net. Dummies are shorted on Metal1 and taken
down to their band's tie strip.
"""

import klayout.db as db

from .. import route, tech
from ..devices.mos import KINDS, Mos
from ..pattern import DEVICE_LETTERS, ParamError, Pattern, check_count, parse_ratio, ratio_pattern
from ..ring import ACT_W as RING_ACT_W
from ..ring import CNT_PITCH, Ring
from .base import MAX_DUMMIES, declare, default_name, finish, parse_nets

DEVICES = tuple(KINDS)
RINGS = ("ptap", "ntap")
# The most units of all devices together. The TIS's tail is 1:160:8, 169 units.
MAX_UNITS = 256

GAP = 400                 # between neighbouring units' footprints, nm
TRACK_W = 500             # Metal2 row tracks, nm
TRACK_PITCH = TRACK_W + tech.MN_WIDE_S
CLEAR = 300               # from the units' footprint to the nearest track, nm
TIE_CLEAR = 300           # from a tie strip to the tracks on either side, nm
TIE_H = RING_ACT_W + 2 * tech.PSD_ENC_ACT     # the tie strip's implant height; its Activ is the ring's width
TIE_M1 = tech.CNT_W + 2 * tech.CNT_ENC_M1
COLUMN_W = 2000           # Metal3 columns at the side, nm: a whole net's current
COLUMN_S = 600
SIDE_CLEAR = 1000         # from the first unit column to the nearest Metal3 column, nm
RING_NETS = {"ptap": "VSS", "ntap": "VDD"}


class Mirror:
    # Every parameter that changes what Mirror draws, in the order it enters the default name (tag, attribute;
    # base.default_name), one a line
    NAME = (
        ("", "dev"),
        ("", "counts"),
        ("", "form"),
        ("w", "w"),
        ("l", "l"),
        ("ng", "ng"),
        ("d", "dummies"),
        ("", "ring"),
    )

    def __init__(self, dev="sg13_lv_nmos", ratio="1:1", centroid=False, w=2.0, l=0.5, ng=2, dummies=1,
                 ring=None, nets="", cell_name=None):
        if dev not in DEVICES:
            raise ParamError("--dev", f"{dev!r} is not a device Mirror draws ({', '.join(DEVICES)})")
        counts = parse_ratio(ratio)
        if sum(counts) > MAX_UNITS:
            raise ParamError("--ratio", f"{ratio} needs {sum(counts)} units; a mirror holds at most {MAX_UNITS}")
        self.unit = Mos(dev, w, l, ng)
        check_count("--dummies", dummies, 0, MAX_DUMMIES)
        if ring is None:
            ring = "ntap" if self.unit.pmos else "ptap"
        if ring not in RINGS:
            raise ParamError("--ring", f"{ring!r} is not one of {', '.join(RINGS)}")
        if (ring == "ntap") != self.unit.pmos:
            bulk = "its NWell, an ntap ring" if self.unit.pmos else "the substrate, a ptap ring"
            raise ParamError("--ring", f"{ring} does not fit {dev}, whose bulk is {bulk}")
        self.declared = ratio_pattern(counts, centroid)
        rows = ["D" * dummies + row + "D" * dummies for row in self.declared.split("/")]
        if centroid:
            rows = ["D" * len(rows[0])] * dummies + rows + ["D" * len(rows[0])] * dummies
        self.pattern = Pattern("/".join(rows))
        self.dev, self.counts, self.centroid, self.dummies, self.ring = dev, counts, centroid, dummies, ring
        self.devices = DEVICE_LETTERS[:len(counts)]
        self.bulk = RING_NETS[ring]
        self.nets = parse_nets(nets, self.net_names())
        self.form = "cc" if centroid else "row"
        self.w, self.l, self.ng = tech.um(self.unit.w_nm), tech.um(self.unit.l_nm), self.unit.ng
        self.cell_name = cell_name or default_name("mirror", self, self.NAME, self.nets)

    def net_names(self):
        return ["G", "S"] + ["D" + d for d in self.devices] + [self.bulk]

    def place(self, layout, at=(0, 0), parent=None):
        layout.dbu = tech.DBU
        mos = self.unit
        unit = mos.draw(layout)
        fp = mos.footprint
        cell = layout.create_cell(self.cell_name)
        slots = self.pattern.slots()
        n_rows = len(self.pattern.rows)

        # band geometry, relative to each band's bottom
        track_nets = ["S"] + ["D" + d for d in self.devices]
        lowest = TIE_H + TIE_CLEAR
        track_lo = {net: lowest + (len(track_nets) - 1 - k) * TRACK_PITCH for k, net in enumerate(track_nets)}
        unit_y = track_lo["S"] + TRACK_W + CLEAR - fp.bottom
        gate_lo = unit_y + fp.top + CLEAR
        band_h = gate_lo + TRACK_W + TIE_CLEAR
        pitch_x = tech.snap(fp.width() + GAP)
        self.pitch_nm = (pitch_x, band_h)

        for x, y, letter in slots:
            inst = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x * pitch_x, y * band_h + unit_y)))
            declare(inst, letter, self.pattern, self.ring)

        # units to their row tracks
        strips = mos.strips
        gate = mos.terminals["G"][0]
        tracks = {}           # (net, row) -> [x_lo, x_hi] of the landings
        vias = {}
        for x, y, letter in slots:
            x0, y0 = x * pitch_x, y * band_h
            move = db.Trans(x0, y0 + unit_y)
            if letter == "D":
                self._tie_dummy(layout, cell, [s.transformed(move) for s in strips], gate.transformed(move), y0)
                continue
            cuts = []
            for k, strip in enumerate(strips):
                net = "S" if k % 2 == 0 else "D" + letter
                s = strip.transformed(move)
                lo = y0 + track_lo[net]
                route.box(layout, cell, tech.METAL1, db.Box(s.left, lo, s.right, s.bottom))
                land = db.Box(s.left, lo, s.right, lo + TRACK_W)
                cuts.append(route.via_array(layout, cell, tech.VIA1, land, enc_x=tech.VIA_ENC))
                tracks.setdefault((net, y), []).extend([land.left, land.right])
            g = gate.transformed(move)
            lo = y0 + gate_lo
            route.box(layout, cell, tech.METAL1, db.Box(g.left, g.top, g.right, lo + TRACK_W))
            land = db.Box(g.left, lo, g.right, lo + TRACK_W)
            cuts.append(route.via_array(layout, cell, tech.VIA1, land))
            tracks.setdefault(("G", y), []).extend([land.left, land.right])
            vias.setdefault(letter, []).append(tuple(cuts))
        self.vias = vias

        # Metal3 columns at the left, S nearest the array and G outermost
        order = track_nets + ["G"]
        col_x = {net: -SIDE_CLEAR - COLUMN_W - k * (COLUMN_W + COLUMN_S) for k, net in enumerate(order)}
        y_of = lambda net, row: row * band_h + (gate_lo if net == "G" else track_lo[net])
        ys = [y_of(net, row) for net, row in tracks]
        col_lo, col_hi = min(ys), max(ys) + TRACK_W
        pins = {}
        for (net, row), xs in sorted(tracks.items()):
            ty = y_of(net, row)
            cx = col_x[net]
            route.box(layout, cell, tech.METAL2, db.Box(cx, ty, max(xs) + 2 * tech.VIA_ENC_END, ty + TRACK_W))
            route.via_array(layout, cell, tech.VIA2, db.Box(cx, ty, cx + COLUMN_W, ty + TRACK_W))
        for net in order:
            cx = col_x[net]
            route.box(layout, cell, tech.METAL3, db.Box(cx, col_lo, cx + COLUMN_W, col_hi))
            pins[net] = ("metal3", db.Box(cx, col_lo, cx + COLUMN_W, col_lo + COLUMN_W))

        # ring, tie strips, well and thick oxide
        bbox = cell.bbox()
        inner = db.Box(bbox.left - 200, 0, bbox.right + 200, (n_rows - 1) * band_h + gate_lo + TRACK_W + 200)
        r = Ring(self.ring, inner)
        pins.update(r.draw(layout, cell, net=self.bulk))
        for row in range(n_rows):
            self._tie_strip(layout, cell, r, row * band_h)
        outer = r.outer
        if mos.pmos:
            well = tech.NW_ENC_NTAP_HV if mos.hv else tech.NW_ENC_NTAP
            route.box(layout, cell, tech.NWELL, outer.enlarged(well, well))
        if mos.hv:
            # The tie strips run into the ring, so the marker covers the ring too and no Activ crosses its edge.
            grow = tech.NW_ENC_NTAP_HV if mos.pmos else tech.TGO_ENC_ACT
            route.box(layout, cell, tech.THICKGATEOX, outer.enlarged(grow, grow))
        return finish(layout, cell, pins, self.nets, at, parent)

    def _tie_dummy(self, layout, cell, strips, gate, band_y):
        """Strips and gate pad of a dummy joined on Metal1, and every strip down to the band's tie strip."""
        route.box(layout, cell, tech.METAL1, db.Box(strips[0].left, strips[0].top, strips[-1].right, gate.bottom))
        tie_top = band_y + (TIE_H + TIE_M1) // 2
        for s in strips:
            route.box(layout, cell, tech.METAL1, db.Box(s.left, tie_top - TIE_M1, s.right, s.bottom))

    def _tie_strip(self, layout, cell, ring, band_y):
        """Activ, implant, a row of contacts and Metal1 from one side of the ring to the other."""
        o = ring.outer
        mid = band_y + TIE_H // 2
        half = RING_ACT_W // 2
        route.box(layout, cell, tech.ACTIV, db.Box(o.left, mid - half, o.right, mid + half))
        if self.ring == "ptap":
            e = tech.PSD_ENC_ACT
            route.box(layout, cell, tech.PSD, db.Box(o.left - e, band_y, o.right + e, band_y + TIE_H))
        strap = ring.strap_box()
        route.box(layout, cell, tech.METAL1, db.Box(strap.left, mid - TIE_M1 // 2, strap.right, mid + TIE_M1 // 2))
        # contacts inside the hole, a contact space clear of the ring's own
        lo = ring.hole.left + tech.CNT_S
        hi = ring.hole.right - tech.CNT_S
        n = (hi - lo + tech.CNT_S) // CNT_PITCH
        start = tech.snap(lo + (hi - lo - (n * CNT_PITCH - tech.CNT_S)) // 2)
        c = tech.CNT_W // 2
        for k in range(n):
            x = start + k * CNT_PITCH
            route.box(layout, cell, tech.CONT, db.Box(x, mid - c, x + tech.CNT_W, mid + c))

    def spice(self):
        """The subcircuit as drawn, for users and as the README cell's schematic."""
        n = {k: self.nets.get(k, k) for k in self.net_names()}
        bulk = n[self.bulk]
        params = self.unit.spice_params()
        ratio = ":".join(map(str, self.counts))
        lines = [f"* {self.cell_name}: clump mirror {self.dev}, ratio {ratio}, "
                 f"{'common centroid' if self.centroid else 'one row'}, {self.dummies} dummies a side",
                 f".subckt {self.cell_name} {' '.join(n[k] for k in self.net_names())}"]
        k = {}
        for _, _, c in self.pattern.slots():
            k[c] = k.get(c, 0) + 1
            if c == "D":
                lines.append(f"XMD{k[c]} {bulk} {bulk} {bulk} {bulk} {self.dev} {params} m=1")
            else:
                lines.append(f"XM{c}{k[c]} {n['D' + c]} {n['G']} {n['S']} {bulk} {self.dev} {params} m=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
