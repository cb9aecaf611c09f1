"""Pair: two matched bipolar devices A and B in one row, in a given pattern, with dummies and a guard ring.

Each unit's collector and base go up and down on Metal2 stubs of one width and one via count to Metal3
tracks, one track per net, all tracks and the emitter strap of one length (past every stub and emitter);
the emitters of both devices join on a Metal3 strap through the units' middle, as a differential pair's do.
By default A's base and collector pins sit at the row's left end, B's at its right end and the emitter pin
in the middle, so that a block drawn as a mirror image about the pair's centre reaches each device from its
own side (`pins="left"` puts every pin at the left end). The collector wiring and the emitter strap are
sized for `ic`, the collector current of one device in mA, to the kit's maximum current densities.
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
PINS = ("ends", "left")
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
# Maximum current densities ("SG13G2 Process Specification", section "Maximum Current Densities"), mA per
# um of width and mA per cut
J_METAL1 = 1.0
J_METALN = 2.0
I_VIA = 0.4
MIN_IC_MA = 0.01
MAX_IC_MA = 50.0
# The most units and dummies a side that Pair draws: one row of MAX_UNITS units with MAX_DUMMIES a side is
# 1.88 mm long at Nx=1 and 6.67 mm at Nx=10 (pattern AB, drawn by `clump pair`). The TIS's Q0 holds 4 units
# and 1 dummy a side.
MIN_UNITS = 2             # one of A and one of B
MAX_UNITS = 256


def _up(nm):
    """Round a width in nm up to twice the kit's grid, so that a box centred on the grid has both edges on it."""
    step = 2 * tech.GRID
    return -(-int(round(nm)) // step) * step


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
        ("", "pins"),
        ("ic", "ic"),
    )

    def __init__(self, dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap", nx=1,
                 nets="", cell_name=None, shield=None, pins="ends", ic=1.0):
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
        if pins not in PINS:
            raise ParamError("--pins", f"{pins!r} is not one of {', '.join(PINS)}")
        if isinstance(ic, bool) or not isinstance(ic, (int, float)) or not MIN_IC_MA <= ic <= MAX_IC_MA:
            raise ParamError("--ic", f"{ic!r} is outside {MIN_IC_MA} to {MAX_IC_MA} mA")
        self.unit = Npn(dev, nx)
        self.pins, self.ic = pins, float(ic)
        self.dev, self.units, self.dummies, self.ring, self.shield = dev, units, dummies, ring, shield
        self.nets = parse_nets(nets, self.net_names())
        self.cell_name = cell_name or default_name("pair", self, self.NAME, self.nets)

    def net_names(self):
        return ["CA", "CB", "BA", "BB", "E"] + (["VSS"] if self.ring != "none" else [])

    def sizes(self):
        """Widths in nm of the collector wiring and the emitter strap for `ic`: each at least the drawn
        minimum, and wide enough for the current it carries at the kit's maximum current densities. A unit
        carries ic over the device's unit count; the emitter strap, fed at its middle, carries one device's
        ic each way (both devices' with every pin at the left end)."""
        def width(ma, density, least):
            return max(least, _up(ma / density * 1000))
        unit_ma = self.ic / self.pattern.count("A")
        strap_ma = self.ic if self.pins == "ends" else 2 * self.ic
        return {"track": width(self.ic, J_METALN, TRACK_W),
                "stub": width(unit_ma, J_METALN, STUB_W),
                "pad": width(unit_ma, J_METAL1, PAD_VIA_W),
                "emitter": width(strap_ma, J_METALN, EMITTER_W),
                "landing": width(unit_ma, J_METALN, VIA_ROW),
                "pad_cuts": int(-(-unit_ma // I_VIA))}

    def place(self, layout, at=(0, 0), parent=None):
        layout.dbu = tech.DBU
        unit = self.unit.draw(layout)
        fp = self.unit.footprint
        pitch = tech.snap(fp.width() + GAP)
        cell = layout.create_cell(self.cell_name)
        slots = self.pattern.slots()
        xs = {x: x * pitch for x, _, _ in slots}
        term = self.unit.terminals
        size = self.sizes()
        self.size = size

        shield = "metal3 track" if self.shield != "none" else "none"
        for x, _, letter in slots:
            inst = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(xs[x], 0)))
            declare(inst, letter, self.pattern, self.ring, shield)

        implant_top = fp.top + 200
        implant_bot = fp.bottom - 200
        width = {"CA": size["track"], "CB": size["track"], "BA": TRACK_W, "BB": TRACK_W}
        ca = implant_top + CLEAR + width["CA"] // 2
        top_tracks = {"CA": ca, "CB": ca + width["CA"] // 2 + tech.MN_WIDE_S + width["CB"] // 2}
        # B's base track is the inner one: its units stand in the middle of an ABBA row, and its shorter
        # stubs make up for the longer run along the track to its pin
        bb = implant_bot - CLEAR - TRACK_W // 2
        if self.shield == "none":
            bot_tracks = {"BB": bb, "BA": bb - TRACK_PITCH}
        else:
            shield_y = bb - TRACK_W // 2 - SHIELD_GAP - SHIELD_W // 2
            bot_tracks = {"BB": bb, "BA": shield_y - SHIELD_W // 2 - SHIELD_GAP - TRACK_W // 2}
        pins = {}
        vias = {}
        ends = []             # x of everything a track or the emitter strap must reach

        def pad_vias(x0, pad, outward, pad_w, land_h):
            """Metal1 from the pad outward by PAD_EXT, Via1 there: the Metal2 above keeps its space
            from the emitter's Metal2 (M2.e, 5.17). A landing taller than VIA_ROW grows outward."""
            cx = tech.snap(x0 + pad.center().x)
            ext = PAD_EXT + land_h - VIA_ROW
            if outward > 0:
                m1 = db.Box(cx - pad_w // 2, pad.bottom, cx + pad_w // 2, pad.top + ext)
                vb = db.Box(m1.left, m1.top - land_h, m1.right, m1.top)
            else:
                m1 = db.Box(cx - pad_w // 2, pad.bottom - ext, cx + pad_w // 2, pad.top)
                vb = db.Box(m1.left, m1.bottom, m1.right, m1.bottom + land_h)
            route.box(layout, cell, tech.METAL1, m1)
            route.box(layout, cell, tech.METAL2, vb)
            return route.via_array(layout, cell, tech.VIA1, vb), cx, vb

        for x, _, letter in slots:
            if letter == "D":
                continue
            x0 = xs[x]
            for term_name, tracks, outward in (("C", top_tracks, 1), ("B", bot_tracks, -1)):
                net = term_name + letter
                stub_w = size["stub"] if term_name == "C" else STUB_W
                pad_w = size["pad"] if term_name == "C" else PAD_VIA_W
                land_h = size["landing"] if term_name == "C" else VIA_ROW
                _, pad = term[term_name]
                n1, cx, vb = pad_vias(x0, pad, outward, pad_w, land_h)
                if term_name == "C" and n1 < size["pad_cuts"]:
                    raise ParamError("--ic", f"{self.ic:g} mA needs {size['pad_cuts']} Via1 cuts on each "
                                     f"collector pad and {n1} fit; give at most {n1 * I_VIA * self.pattern.count('A'):g} mA")
                ty, tw = tracks[net], width[net]
                y_pad = vb.center().y
                ends += [cx - stub_w // 2, cx + stub_w // 2]
                route.box(layout, cell, tech.METAL2,
                          db.Box(cx - stub_w // 2, min(y_pad, ty - tw // 2),
                                 cx + stub_w // 2, max(y_pad, ty + tw // 2)))
                n2 = route.via_array(layout, cell, tech.VIA2,
                                     db.Box(cx - stub_w // 2, ty - tw // 2, cx + stub_w // 2, ty + tw // 2))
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
            b = db.Box(x_lo, ty - width[net] // 2, x_hi, ty + width[net] // 2)
            route.box(layout, cell, tech.METAL3, b)
            if self.pins == "ends" and net.endswith("B"):
                pins[net] = ("metal3", db.Box(x_hi - TRACK_W, b.bottom, x_hi, b.top))
            else:
                pins[net] = ("metal3", db.Box(x_lo, b.bottom, x_lo + TRACK_W, b.top))
        ey = tech.snap(term["E"][1].center().y)
        half = size["emitter"] // 2
        b = db.Box(x_lo, ey - half, x_hi, ey + half)
        route.box(layout, cell, tech.METAL3, b)
        if self.pins == "ends":
            mid = tech.snap((x_lo + x_hi) // 2)
            pins["E"] = ("metal3", db.Box(mid - TRACK_W // 2, b.bottom, mid + TRACK_W // 2, b.top))
        else:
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
