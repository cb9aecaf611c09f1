"""Res: resistors of series segments in one row, interleaved in a given pattern, with dummies and a ring.

Each device's segments are joined in series in the order they stand, left to right, the links alternating
between the bottom (M) and top (P) heads; a device of k segments starts at its first segment's P head and
ends at its last segment's P head (k even) or M head (k odd). Each link is a Metal1 stub as wide as the
head from each head up (or down) to a Metal2 track, with one full Via1 array at each stub's end, so that
a link adds two via arrays and a few squares of metal to the resistor; overlapping links get tracks of their
own. A chain's ends are Metal1 stubs past every track, with a Via1 array to a Metal2 pin. Dummies have both
heads tied to the ring's net: those at the row's ends on Metal1 to the ring's sides, any D inside the pattern
on Metal1 straight up and down to the ring, so that it also screens the resistors on either side of it. The
body node of every segment is the substrate, the ring's net. `room` leaves an empty band of that height
inside the ring above the top pins, for parts drawn later beside the segments (R_F's trim switches).
"""

import klayout.db as db

from .. import route, tech
from ..devices.rppd import Rppd
from ..pattern import ParamError, Pattern
from ..ring import Ring
from .base import MAX_DUMMIES, declare, default_name, finish, inner_nets, parse_nets

DEVICES = ("rppd",)
RINGS = ("ptap", "none")
TRACK_W = 1000            # Metal2 track width, nm: two rows of Via1 under it
TRACK_PITCH = TRACK_W + tech.MN_WIDE_S + tech.M1_WIDE_S
CLEAR = 800               # from the heads' outer edge to the first track, nm
# The most segments and dummies a side that Res draws: one row of MAX_SEGMENTS segments with MAX_DUMMIES a
# side is 0.63 mm long at w = 2 um (drawn by `clump res`). The TIS's R_F holds 8 segments and 2 dummies a
# side.
MAX_SEGMENTS = 256
MAX_ROOM_UM = 100


def assign_tracks(links):
    """Give each link (x_lo, x_hi, key) the lowest track not taken by an overlapping link; returns
    {key: track index}. Links that touch at an end overlap (their stubs would meet)."""
    tracks = []          # per track: the right end of its last link
    out = {}
    for lo, hi, key in sorted(links):
        for i, end in enumerate(tracks):
            if end < lo:
                tracks[i] = hi
                out[key] = i
                break
        else:
            tracks.append(hi)
            out[key] = len(tracks) - 1
    return out


class Res:
    # Every parameter that changes what Res draws, in the order it enters the default name (tag, attribute;
    # base.default_name), one a line
    NAME = (
        ("", "dev"),
        ("", "pattern.text"),
        ("s", "segments"),
        ("d", "dummies"),
        ("", "ring"),
        ("w", "w"),
        ("l", "l"),
        ("room", "room"),
    )

    def __init__(self, dev="rppd", segments=6, pattern="ABBAAB", dummies=2, ring="ptap", w=2.0, l=1.0,
                 nets="", cell_name=None, room=0.0):
        if dev not in DEVICES:
            raise ParamError("--dev", f"{dev!r} is not a device Res draws ({', '.join(DEVICES)})")
        self.pattern = Pattern(pattern, units=segments, dummies=dummies, units_param="--segments",
                               max_units=MAX_SEGMENTS, max_dummies=MAX_DUMMIES)
        if len(self.pattern.rows) != 1:
            raise ParamError("--pattern", f"{pattern!r}: a resistor array is one row; give no '/'")
        if ring not in RINGS:
            raise ParamError("--ring", f"{ring!r} is not one of {', '.join(RINGS)}")
        if ring == "none" and (dummies or "D" in pattern):
            raise ParamError("--ring", "dummies are tied to the ring's net; give a ring")
        try:
            self.segment = Rppd(w_um=w, l_um=l)
        except ParamError as err:
            raise ParamError({"w_um": "--w", "l_um": "--l"}[err.param], err.message) from err
        self.dev, self.segments, self.dummies, self.ring, self.w, self.l = dev, segments, dummies, ring, w, l
        if isinstance(room, bool) or not isinstance(room, (int, float)) or not 0 <= room <= MAX_ROOM_UM:
            raise ParamError("--room", f"{room!r} is outside 0 to {MAX_ROOM_UM} um")
        if abs(room * 1000 - tech.snap(room * 1000)) > 1e-6:
            raise ParamError("--room", f"{room:.12g} um is off the {tech.GRID} nm grid; give 0 to {MAX_ROOM_UM} um "
                             f"in {tech.GRID} nm steps")
        self.room_nm = tech.snap(room * 1000)
        self.room = tech.um(self.room_nm)
        self.nets = parse_nets(nets, self.net_names())
        self.cell_name = cell_name or default_name("res", self, self.NAME, self.nets)

    def net_names(self):
        names = []
        for d in self.pattern.devices:
            names += [d + "1", d + "2"]
        return names + (["VSS"] if self.ring != "none" else [])

    def chains(self):
        """{device: [slot x, ...]} in series order."""
        out = {}
        for x, _, c in self.pattern.slots():
            if c != "D":
                out.setdefault(c, []).append(x)
        return out

    def place(self, layout, at=(0, 0), parent=None):
        layout.dbu = tech.DBU
        seg = self.segment
        unit = seg.draw(layout)
        pitch = tech.snap(Rppd.min_pitch_nm(self.w))
        cell = layout.create_cell(self.cell_name)
        slots = self.pattern.slots()
        xs = {x: x * pitch for x, _, _ in slots}
        for x, _, letter in slots:
            inst = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(xs[x], 0)))
            declare(inst, letter, self.pattern, self.ring)
        P, M = seg.terminals["P"], seg.terminals["M"]
        top_edge = max(P.top, M.top)
        bot_edge = min(P.bottom, M.bottom)

        # links and ends of each chain
        links = {"top": [], "bottom": []}
        ends = {}
        for dev, run in self.chains().items():
            ends[dev + "1"] = run[0]
            for i in range(len(run) - 1):
                side = "bottom" if i % 2 == 0 else "top"
                links[side].append((xs[run[i]], xs[run[i + 1]], (dev, i)))
            ends[dev + "2"] = (run[-1], "top" if len(run) % 2 == 0 else "bottom")
        tracks = {side: assign_tracks(v) for side, v in links.items()}
        n_top = 1 + max(tracks["top"].values(), default=-1)
        n_bot = 1 + max(tracks["bottom"].values(), default=-1)

        def track_y(side, i):
            if side == "top":
                return top_edge + CLEAR + TRACK_W // 2 + i * TRACK_PITCH
            return bot_edge - CLEAR - TRACK_W // 2 - i * TRACK_PITCH

        def head(x, side):
            b = P if side == "top" else M
            return db.Box(b.left + xs[x], b.bottom, b.right + xs[x], b.top)

        vias = {}

        def stub(x, side, y_to, net):
            """A Metal1 stub as wide as the head from the head to y_to, and a Via1 array at y_to."""
            h = head(x, side)
            land = db.Box(h.left, y_to - TRACK_W // 2, h.right, y_to + TRACK_W // 2)
            route.box(layout, cell, tech.METAL1, db.Box(h.left, min(h.bottom, land.bottom), h.right, max(h.top, land.top)))
            route.box(layout, cell, tech.METAL2, land)
            vias.setdefault(net, []).append(route.via_array(layout, cell, tech.VIA1, land))
            return land

        for side in ("top", "bottom"):
            for x0, x1, (dev, i) in links[side]:
                ty = track_y(side, tracks[side][(dev, i)])
                lands = [stub(x // pitch, side, ty, dev) for x in (x0, x1)]
                route.box(layout, cell, tech.METAL2, db.Box(min(b.left for b in lands), ty - TRACK_W // 2,
                                                            max(b.right for b in lands), ty + TRACK_W // 2))
        # the ends: a stub past every track on its side, its Via1 landing the pin
        pins = {}
        for net, where in ends.items():
            x, side = (where, "top") if isinstance(where, int) else where
            n_side = n_top if side == "top" else n_bot
            pins[net] = ("metal2", stub(x, side, track_y(side, n_side), net[0]))
        self.vias = vias

        inner = cell.bbox().enlarged(200, 200)       # units and all their routing
        inner = db.Box(inner.left, inner.bottom, inner.right, inner.top + self.room_nm)
        if self.ring != "none":
            r = Ring(self.ring, inner)
            pins.update(r.draw(layout, cell))
            self._tie_dummies(layout, cell, slots, xs, head, r.strap_box())
        self.pitch_nm = pitch
        return finish(layout, cell, pins, self.nets, at, parent)

    def _tie_dummies(self, layout, cell, slots, xs, head, strap):
        n = len(xs)
        for x, _, letter in slots:
            if letter == "D" and self.dummies <= x < n - self.dummies:
                top, bottom = head(x, "top"), head(x, "bottom")
                route.box(layout, cell, tech.METAL1, db.Box(top.left, top.bottom, top.right, strap.top))
                route.box(layout, cell, tech.METAL1, db.Box(bottom.left, strap.bottom, bottom.right, bottom.top))
        for side, run in (("left", range(0, self.dummies)), ("right", range(n - self.dummies, n))):
            if not run:
                continue
            edge = strap.left if side == "left" else strap.right
            for end in ("top", "bottom"):
                hs = [head(x, end) for x in run]
                xa = [h.left for h in hs] + [h.right for h in hs] + [edge]
                route.box(layout, cell, tech.METAL1, db.Box(min(xa), hs[0].bottom, max(xa), hs[0].top))

    def spice(self):
        """The subcircuit as drawn, for users (LVS reads the xschem schematic instead)."""
        n = {k: self.nets.get(k, k) for k in self.net_names()}
        vss = n.get("VSS", "0")
        w, l = self.w, self.l
        chains = self.chains()
        # the node after segment i of device A is A_s<i>, renamed if a port holds that name in any case
        inner = inner_nets(n.values(), [f"{dev}_s{i}" for dev, run in chains.items() for i in range(1, len(run))])
        lines = [f"* {self.cell_name}: clump res {self.dev}, pattern {self.pattern.text}, "
                 f"{self.segments} segments, {self.dummies} dummies a side",
                 f".subckt {self.cell_name} {' '.join(n[k] for k in self.net_names())}"]
        for dev, run in chains.items():
            nodes = [n[dev + "1"]] + [inner[f"{dev}_s{i}"] for i in range(1, len(run))] + [n[dev + "2"]]
            for i in range(len(run)):
                lines.append(f"XR{dev}{i + 1} {nodes[i]} {nodes[i + 1]} {vss} rppd w={w}e-6 l={l}e-6 m=1 b=0")
        for i in range(self.pattern.count("D")):
            lines.append(f"XRD{i + 1} {vss} {vss} {vss} rppd w={w}e-6 l={l}e-6 m=1 b=0")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
