"""Pair: two matched bipolar devices A and B in one row, in a given pattern, with dummies and a guard ring.

Each unit's collector and base go up and down on Metal2 stubs of one width and one via count to Metal3
tracks, one track per net, all tracks and the emitter strap of one length (past every stub and emitter);
the emitters of both devices join on a Metal3 strap through the units' middle, as a differential pair's do.
Dummies have C, B and E tied to the ring's net. Unless the pair has no ring or the shield is turned off, a
Metal3 track on the ring's net runs between the two base tracks and is tied to the ring at both ends, so
that the bases of a differential pair do not couple along the row.
"""

import klayout.db as db

from .. import route, tech
from ..devices.npn import Npn
from ..pattern import ParamError, Pattern
from ..ring import M1_W as RING_M1_W
from ..ring import Ring
from .base import MAX_DUMMIES, declare, default_name, finish, inner_nets, parse_nets

DEVICES = ("npn13G2",)
RINGS = ("ptap", "none")
SHIELDS = ("vss", "none")
GAP = tech.ACT_S          # Activ space between neighbouring units' substrate ties (Act.b, 5.5)
STUB_W = 1000             # Metal2 stub width, nm: 2.25 mA a unit at ordinary metal current density
TRACK_W = 2000            # Metal3 track width, nm: a device's whole collector or base current
TRACK_PITCH = TRACK_W + 2 * tech.MN_WIDE_S
EMITTER_W = 1200          # the emitter strap's height over each unit's Metal2 emitter, nm
PAD_VIA_W = 1800          # the span of Via1 on each Metal1 pad, nm: four across
PAD_EXT = 1110           # Metal1 from each collector or base pad outward to its Via1 rows, nm
VIA_ROW = 810            # height of those Via1 rows' Metal2 landing, nm: two rows
CLEAR = 600               # from the units' implant edge to the first track, nm
SHIELD_W = 1000           # the base shield's Metal3 width, nm
SHIELD_GAP = 1500         # from each base track to the shield, nm
# The most units and dummies a side that Pair draws: one row of MAX_UNITS units with MAX_DUMMIES a side is
# 1.88 mm long at Nx=1 and 6.67 mm at Nx=10 (pattern AB, drawn by `clump pair`). The TIS's Q0 holds 4 units
# and 1 dummy a side.
MIN_UNITS = 2             # one of A and one of B
MAX_UNITS = 256


class Pair:
    # Every parameter that changes what Pair draws, in the order it enters the default name (tag, attribute;
    # base.default_name), one a line
    NAME = (
        ("", "dev"),
        ("", "pattern.text"),
        ("u", "units"),
        ("d", "dummies"),
        ("", "ring"),
        ("nx", "unit.nx"),
        ("sh", "shield"),
    )

    def __init__(self, dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap", nx=1,
                 nets="", cell_name=None, shield=None):
        if dev not in DEVICES:
            raise ParamError("--dev", f"{dev!r} is not a device Pair draws ({', '.join(DEVICES)})")
        self.pattern = Pattern(pattern, units=units, dummies=dummies, min_units=MIN_UNITS, max_units=MAX_UNITS,
                               max_dummies=MAX_DUMMIES)
        if len(self.pattern.rows) != 1:
            raise ParamError("--pattern", f"{pattern!r}: a pair is one row; give no '/'")
        if "D" in pattern:
            raise ParamError("--pattern", f"{pattern!r}: a pair's dummies stand at the row's ends; give them "
                             "with --dummies")
        if self.pattern.devices != ["A", "B"]:
            raise ParamError("--pattern", f"{pattern!r}: a pair holds the devices A and B")
        if self.pattern.count("A") != self.pattern.count("B"):
            raise ParamError("--pattern", f"{pattern!r}: A and B must have equal unit counts")
        if ring not in RINGS:
            raise ParamError("--ring", f"{ring!r} is not one of {', '.join(RINGS)}")
        if dummies and ring == "none":
            raise ParamError("--ring", "dummies are tied to the ring's net; give a ring")
        if shield is None:
            shield = "none" if ring == "none" else "vss"
        if shield not in SHIELDS:
            raise ParamError("--shield", f"{shield!r} is not one of {', '.join(SHIELDS)}")
        if shield != "none" and ring == "none":
            raise ParamError("--shield", "the base shield is tied to the ring's net; give a ring or --shield none")
        self.unit = Npn(dev, nx)
        self.dev, self.units, self.dummies, self.ring, self.shield = dev, units, dummies, ring, shield
        self.nets = parse_nets(nets, self.net_names())
        self.cell_name = cell_name or default_name("pair", self, self.NAME, self.nets)

    def net_names(self):
        return ["CA", "CB", "BA", "BB", "E"] + (["VSS"] if self.ring != "none" else [])

    def place(self, layout, at=(0, 0), parent=None):
        layout.dbu = tech.DBU
        unit = self.unit.draw(layout)
        fp = self.unit.footprint
        pitch = tech.snap(fp.width() + GAP)
        cell = layout.create_cell(self.cell_name)
        L = lambda ld: layout.layer(*ld)
        slots = self.pattern.slots()
        xs = {x: x * pitch for x, _, _ in slots}
        term = self.unit.terminals

        shield = "metal3 track" if self.shield != "none" else "none"
        for x, _, letter in slots:
            inst = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(xs[x], 0)))
            declare(inst, letter, self.pattern, self.ring, shield)

        implant_top = fp.top + 200
        implant_bot = fp.bottom - 200
        top_tracks = {"CA": implant_top + CLEAR + TRACK_W // 2,
                      "CB": implant_top + CLEAR + TRACK_W // 2 + TRACK_PITCH}
        # B's base track is the inner one: in a pattern that starts with A, A's units stand nearer the pins,
        # and B's shorter stubs make up for its longer run along the track
        bb = implant_bot - CLEAR - TRACK_W // 2
        if self.shield == "none":
            bot_tracks = {"BB": bb, "BA": bb - TRACK_PITCH}
        else:
            shield_y = bb - TRACK_W // 2 - SHIELD_GAP - SHIELD_W // 2
            bot_tracks = {"BB": bb, "BA": shield_y - SHIELD_W // 2 - SHIELD_GAP - TRACK_W // 2}
        pins = {}
        vias = {}
        ends = []             # x of everything a track or the emitter strap must reach

        def pad_vias(x0, pad, outward):
            """Metal1 from the pad outward by PAD_EXT, Via1 there: the Metal2 above keeps its space
            from the emitter's Metal2 (M2.e, 5.17)."""
            cx = tech.snap(x0 + pad.center().x)
            if outward > 0:
                m1 = db.Box(cx - PAD_VIA_W // 2, pad.bottom, cx + PAD_VIA_W // 2, pad.top + PAD_EXT)
                vb = db.Box(m1.left, pad.top + PAD_EXT - VIA_ROW, m1.right, m1.top)
            else:
                m1 = db.Box(cx - PAD_VIA_W // 2, pad.bottom - PAD_EXT, cx + PAD_VIA_W // 2, pad.top)
                vb = db.Box(m1.left, m1.bottom, m1.right, m1.bottom + VIA_ROW)
            route.box(layout, cell, tech.METAL1, m1)
            route.box(layout, cell, tech.METAL2, vb)
            return route.via_array(layout, cell, tech.VIA1, vb), cx, vb

        for x, _, letter in slots:
            if letter == "D":
                continue
            x0 = xs[x]
            for term_name, tracks, outward in (("C", top_tracks, 1), ("B", bot_tracks, -1)):
                net = term_name + letter
                _, pad = term[term_name]
                n1, cx, vb = pad_vias(x0, pad, outward)
                ty = tracks[net]
                y_pad = vb.center().y
                ends += [cx - STUB_W // 2, cx + STUB_W // 2]
                route.box(layout, cell, tech.METAL2,
                          db.Box(cx - STUB_W // 2, min(y_pad, ty - TRACK_W // 2),
                                 cx + STUB_W // 2, max(y_pad, ty + TRACK_W // 2)))
                n2 = route.via_array(layout, cell, tech.VIA2,
                                     db.Box(cx - STUB_W // 2, ty - TRACK_W // 2, cx + STUB_W // 2, ty + TRACK_W // 2))
                vias.setdefault(net, []).append((n1, n2))
            # emitter: Via2 over the unit's Metal2 emitter (one emitter or several side by side)
            em = term["E"][1].moved(x0, 0)
            ey = tech.snap(em.center().y)
            eb = db.Box(em.left, max(em.bottom, ey - EMITTER_W // 2), em.right, min(em.top, ey + EMITTER_W // 2))
            vias.setdefault("E" + letter, []).append(route.via_array(layout, cell, tech.VIA2, eb))
            ends += [eb.left, eb.right]

        # tracks and the emitter strap, all of one length: past every stub and emitter by a via endcap
        x_lo, x_hi = min(ends) - tech.VIA_ENC_END, max(ends) + tech.VIA_ENC_END
        for net, ty in list(top_tracks.items()) + list(bot_tracks.items()):
            b = db.Box(x_lo, ty - TRACK_W // 2, x_hi, ty + TRACK_W // 2)
            route.box(layout, cell, tech.METAL3, b)
            pins[net] = ("metal3", db.Box(x_lo, b.bottom, x_lo + TRACK_W, b.top))
        ey = tech.snap(term["E"][1].center().y)
        b = db.Box(x_lo, ey - EMITTER_W // 2, x_hi, ey + EMITTER_W // 2)
        route.box(layout, cell, tech.METAL3, b)
        pins["E"] = ("metal3", db.Box(x_lo, b.bottom, x_lo + TRACK_W, b.top))
        self.vias = vias

        # the ring around the units and all their routing; with a shield, the outer base track keeps the
        # same distance from the ring as from the shield
        inner = cell.bbox().enlarged(200, 200)
        if self.shield != "none":
            inner = db.Box(inner.left, inner.bottom - SHIELD_GAP, inner.right, inner.top)
        if self.ring != "none":
            r = Ring(self.ring, inner)
            pins.update(r.draw(layout, cell))
            strap = r.strap_box()
            self._tie_dummies(layout, cell, slots, xs, term, strap)
            if self.shield != "none":
                self._draw_shield(layout, cell, strap, shield_y)
        self.pitch_nm = pitch
        return finish(layout, cell, pins, self.nets, at, parent)

    def _tie_dummies(self, layout, cell, slots, xs, term, strap):
        """C and B of each dummy on Metal1 straps to the ring's strap, E on a Metal2 strap with Via1 to it."""
        n = len(xs)
        for side, run in (("left", range(0, self.dummies)), ("right", range(n - self.dummies, n))):
            if not run:
                continue
            edge = strap.left if side == "left" else strap.right
            for t in ("C", "B"):
                _, pad = term[t]
                xa = [xs[x] + pad.left for x in run] + [xs[x] + pad.right for x in run] + [edge]
                route.box(layout, cell, tech.METAL1, db.Box(min(xa), pad.bottom, max(xa), pad.top))
            _, em = term["E"]
            ey = tech.snap(em.center().y)
            xa = [xs[x] + em.left for x in run] + [xs[x] + em.right for x in run] + [edge]
            ring_m1 = strap.left if side == "left" else strap.right - RING_M1_W
            route.box(layout, cell, tech.METAL2, db.Box(min(xa), ey - 500, max(xa), ey + 500))
            route.via_array(layout, cell, tech.VIA1, db.Box(ring_m1, ey - 500, ring_m1 + RING_M1_W, ey + 500),
                            enc_x=tech.VIA_ENC)

    def _draw_shield(self, layout, cell, strap, y):
        """The base shield on Metal3 from one side of the ring's strap to the other, with a Via1 and Via2
        stack onto the strap at each end."""
        half = SHIELD_W // 2
        route.box(layout, cell, tech.METAL3, db.Box(strap.left, y - half, strap.right, y + half))
        for x in (strap.left, strap.right - RING_M1_W):
            b = db.Box(x, y - half, x + RING_M1_W, y + half)
            route.box(layout, cell, tech.METAL2, b)
            route.via_array(layout, cell, tech.VIA1, b, enc_x=tech.VIA_ENC)
            route.via_array(layout, cell, tech.VIA2, b, enc_x=tech.VIA_ENC)

    def spice(self):
        """The subcircuit as drawn, for users (LVS reads the xschem schematic instead)."""
        n = {k: self.nets.get(k, k) for k in self.net_names()}
        ports = " ".join(n[k] for k in self.net_names())
        lines = [f"* {self.cell_name}: clump pair {self.dev}, pattern {self.pattern.text}, "
                 f"{self.units} units, {self.dummies} dummies a side",
                 f".subckt {self.cell_name} {ports}"]
        # without a ring the substrate is an inner net, named apart from every port in any case
        vss = n.get("VSS") or inner_nets(n.values(), ["VSS"])["VSS"]
        k = {"A": 0, "B": 0, "D": 0}
        for _, _, c in self.pattern.slots():
            k[c] += 1
            if c == "D":
                lines.append(f"XQD{k[c]} {vss} {vss} {vss} {vss} {self.dev} Nx={self.unit.nx}")
            else:
                lines.append(f"XQ{c}{k[c]} {n['C' + c]} {n['B' + c]} {n['E']} {vss} {self.dev} Nx={self.unit.nx}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
