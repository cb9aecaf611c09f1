"""Cap: two or more MIM capacitors of equal units in an R x C common-centroid array, with dummy units at the
edges and a shield plate on a lower metal under the array.

Every unit takes its top plate on a TopMetal1 stub and one TopVia2 array to a TopMetal2 track, and its
bottom plate on a Metal5 stub and one TopVia1 array to a TopMetal1 track. The rows alternate in direction,
so a channel between two rows carries either top-plate or bottom-plate tracks, and columns at the left
(Metal5) and right (TopMetal1) join each net's tracks. Dummies have both plates tied down to the shield,
one strip under each row joined by a spine at the left.
"""

import re

import klayout.db as db

from .. import route, tech
from ..devices.cmim import Cmim
from ..pattern import DEVICE_LETTERS, ParamError, Pattern, check_count, grid_pattern, parse_ratio
from .base import MAX_DUMMIES, declare, default_name, finish, parse_nets

DEVICES = ("cap_cmim",)
SHIELDS = ("metal1", "metal2", "metal3", "metal4", "none")
# The most units of all capacitors together, as for a mirror
MAX_UNITS = 256

GAP = 1500                # between neighbouring units' footprints in a row, nm
STUB_W = 2100             # TopMetal1 and Metal5 stubs: two TopVia1 or one TopVia2 across
TRACK_W = 2100            # TopMetal2 and TopMetal1 tracks
TRACK_S = 2000            # TM2.b, which also keeps TM1.b
TRACK_PITCH = TRACK_W + TRACK_S
CLEAR = 2000              # from a unit's footprint to the nearest track, nm
COLUMN_W = 2100
COLUMN_S = 2000
SIDE_CLEAR = 2000         # from the array or the shield's spine to the nearest column, nm
SHIELD_ENC = 2000         # the shield strip past each row's footprints, nm
SPINE_W = 4000            # the shield's joining strip at the left, nm
TIE_OUT = 1500            # a dummy's tie past its footprint, nm
# Magic keeps a Via4 0.81 um from MIM (its rule MIM.i) and a TopVia1 1.117 um from a MIM contact; the kit's
# KLayout deck has neither, so the values are taken from Magic's tech file.
VIA4_MIM_S = 810
TV1_MIM_S = 1200

ARRAY = re.compile(r"^(\d+)x(\d+)$")

assert TRACK_S >= max(tech.TM1_S, tech.TM2_S) and COLUMN_S >= max(tech.TM1_S, tech.TM2_S)
assert min(STUB_W, TRACK_W, COLUMN_W) >= max(tech.TM1_W, tech.TM2_W)
assert GAP >= tech.MN_HUGE_S


def parse_array(text):
    """'2x3' -> (2, 3): rows and columns."""
    if isinstance(text, (tuple, list)) and len(text) == 2:
        rows, cols = text
    else:
        m = ARRAY.match(str(text))
        if not m:
            raise ParamError("--array", f"{text!r} is not ROWSxCOLUMNS, such as 2x2 or 3x4")
        rows, cols = int(m.group(1)), int(m.group(2))
    for count in (rows, cols):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ParamError("--array", f"{text!r}: rows and columns are whole numbers from 1, "
                             f"with 2 to {MAX_UNITS} units in all")
    if not 2 <= rows * cols <= MAX_UNITS:
        raise ParamError("--array", f"{rows}x{cols}: give 2 to {MAX_UNITS} units in all, not {rows * cols}")
    return rows, cols


def cut_array(layout, cell, layer, b, size, space, enc):
    """Cuts of one size at their pitch, centred in box b with `enc` to its edges; returns their number."""
    pitch = size + space
    nx = (b.width() - 2 * enc + space) // pitch
    ny = (b.height() - 2 * enc + space) // pitch
    if nx < 1 or ny < 1:
        raise ValueError(f"no cut fits in {b.width()} x {b.height()} nm")
    x0 = tech.snap(b.left + (b.width() - (nx * pitch - space)) // 2)
    y0 = tech.snap(b.bottom + (b.height() - (ny * pitch - space)) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            route.box(layout, cell, layer, db.Box(x, y, x + size, y + size))
    return nx * ny


def tv1(layout, cell, b):
    return cut_array(layout, cell, tech.TOPVIA1, b, tech.TV1_W, tech.TV1_S, max(tech.TV1_ENC_TM1, tech.TV1_ENC_M5))


def tv2(layout, cell, b):
    return cut_array(layout, cell, tech.TOPVIA2, b, tech.TV2_W, tech.TV2_S,
                     max(tech.TV2_ENC_TM1, tech.TV2_ENC_TM2))


class Cap:
    # Every parameter that changes what Cap draws, in the order it enters the default name (tag, attribute;
    # base.default_name), one a line. The shield net stays last: it is the one free name among them.
    NAME = (
        ("", "dev"),
        ("", "array"),
        ("", "ratio"),
        ("w", "w"),
        ("l", "l"),
        ("d", "dummies"),
        ("", "shield"),
        ("", "shield_net"),
    )

    def __init__(self, dev="cap_cmim", array="2x2", ratio="1:1", w=5.0, l=5.0, dummies=0, shield="none",
                 shield_net="VSS", nets="", cell_name=None):
        if dev not in DEVICES:
            raise ParamError("--dev", f"{dev!r} is not a device Cap draws ({', '.join(DEVICES)})")
        self.rows, self.cols = parse_array(array)
        ratio_parts = parse_ratio(ratio)
        n = self.rows * self.cols
        if n % sum(ratio_parts):
            raise ParamError("--array", f"{self.rows}x{self.cols} holds {n} units, which ratio {ratio} does not "
                             f"fill; give a grid of a multiple of {sum(ratio_parts)} units")
        self.counts = [k * (n // sum(ratio_parts)) for k in ratio_parts]
        self.declared = grid_pattern(self.counts, self.rows, self.cols)
        check_count("--dummies", dummies, 0, MAX_DUMMIES)
        if shield not in SHIELDS:
            raise ParamError("--shield", f"{shield!r} is not one of {', '.join(SHIELDS)} (Metal5 and the metals "
                             "above it hold the plates)")
        if dummies and shield == "none":
            raise ParamError("--dummies", "dummy plates are tied to the shield; give --shield")
        if not isinstance(shield_net, str) or not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", shield_net):
            raise ParamError("--shield-net", f"{shield_net!r} is not a plain net name")
        self.unit = Cmim(w, l)
        fp = self.unit.footprint
        strip = fp.height() + 2 * SHIELD_ENC
        if shield != "none" and strip > tech.SLIT_FREE_W:
            most = tech.um(self.unit.l_nm - (strip - tech.SLIT_FREE_W))
            raise ParamError("--l", f"{l:g} um makes each row's shield strip {tech.um(strip):g} um wide, over the "
                             f"{tech.um(tech.SLIT_FREE_W):g} um that metal may span without slits (Slt.c), and no "
                             f"slit may lie under MIM; give at most {most:g} um or --shield none")
        self.devices = DEVICE_LETTERS[:len(self.counts)]
        rows = ["D" * dummies + row + "D" * dummies for row in self.declared.split("/")]
        rows = ["D" * len(rows[0])] * dummies + rows + ["D" * len(rows[0])] * dummies
        self.pattern = Pattern("/".join(rows))
        self.dev, self.ratio, self.w, self.l, self.dummies = dev, ratio_parts, w, l, dummies
        self.shield, self.shield_net = shield, shield_net
        self.nets = parse_nets(nets, self.plate_nets())
        final = [self.nets.get(k, k).casefold() for k in self.plate_nets()]
        if shield != "none" and shield_net.casefold() in final:
            raise ParamError("--shield-net", f"{shield_net!r} is a plate's net too (names are compared without case)")
        self.array = (self.rows, self.cols)
        # the shield's label is renamed too where its net is not VSS, so that names differing only in the
        # shield net's case (SPICE reads names without case) still differ
        labels = dict(self.nets, **({"VSS": shield_net} if shield_net != "VSS" else {}))
        self.cell_name = cell_name or default_name("cap", self, self.NAME, labels)

    def plate_nets(self):
        return [d + side for d in self.devices for side in ("T", "B")]

    def net_names(self):
        return self.plate_nets() + ([self.shield_net] if self.shield != "none" else [])

    def place(self, layout, at=(0, 0), parent=None):
        layout.dbu = tech.DBU
        mim = self.unit
        unit = mim.draw(layout)
        fp = mim.footprint
        top_plate, bottom_plate = mim.terminals["top"], mim.terminals["bottom"]
        mim_box = unit.bbox_per_layer(layout.layer(*tech.MIM))
        cell = layout.create_cell(self.cell_name)
        slots = self.pattern.slots()
        n_rows = len(self.pattern.rows)
        n_dev = len(self.devices)

        # one row's tracks in a channel; between two rows a channel holds two such halves
        half = n_dev * TRACK_W + (n_dev - 1) * TRACK_S
        pitch_x = tech.snap(fp.width() + GAP)
        pitch_y = tech.snap(fp.height() + 2 * CLEAR + 2 * half + TRACK_S)
        self.pitch_nm = (pitch_x, pitch_y)
        origin = lambda x, y: (x * pitch_x - fp.left, y * pitch_y - fp.bottom)

        shield = f"{self.shield} plate" if self.shield != "none" else "none"
        for x, y, letter in slots:
            ox, oy = origin(x, y)
            inst = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(ox, oy)))
            declare(inst, letter, self.pattern, shield=shield)

        # Channel k lies under row k. Even rows send their top plates up and their bottom plates down, odd
        # rows the other way, so channels of even k carry bottom plates and those of odd k top plates. The
        # track nearest a row turns from capacitor to capacitor row by row, so that over the rows each
        # capacitor's track lies next to the units about as often as the others'.
        def track(k, low, position):
            if low:
                y0 = (k - 1) * pitch_y + fp.height() + CLEAR + position * TRACK_PITCH
                return y0, y0 + TRACK_W
            y1 = k * pitch_y - CLEAR - position * TRACK_PITCH
            return y1 - TRACK_W, y1

        tracks = {}           # net -> {(y_lo, y_hi)}
        stub_x = []
        vias = {}
        for x, y, letter in slots:
            ox, oy = origin(x, y)
            if letter == "D":
                self._tie_dummy(layout, cell, ox, oy, y, top_plate, mim_box)
                continue
            position = (self.devices.index(letter) + y) % n_dev
            cuts = []
            for side, plate, metal, cut in (("T", top_plate, tech.TOPMETAL1, tv2),
                                            ("B", bottom_plate, tech.METAL5, tv1)):
                up = (y % 2 == 0) == (side == "T")
                lo, hi = track(y + 1 if up else y, up, position)
                # a plate of an odd number of grid steps has its centre off the grid
                cx = tech.snap(ox + plate.center().x)
                cy = tech.snap(oy + plate.center().y)
                stub = db.Box(cx - STUB_W // 2, cy if up else lo, cx + STUB_W // 2, hi if up else cy)
                route.box(layout, cell, metal, stub)
                cuts.append(cut(layout, cell, db.Box(stub.left, lo, stub.right, hi)))
                tracks.setdefault(letter + side, set()).add((lo, hi))
                stub_x += [stub.left, stub.right]
            vias.setdefault(letter, []).append(tuple(cuts))
        self.vias = vias

        # Columns: Metal5 for the bottom plates at the left, past the shield's spine, and TopMetal1 for the
        # top plates at the right. Every track of a kind runs over all of its kind's columns, so that each
        # crosses the others' columns alike.
        array_right = (self.pattern.columns - 1) * pitch_x + fp.width()
        inner_left = -SHIELD_ENC - SPINE_W - SIDE_CLEAR
        inner_right = array_right + SIDE_CLEAR
        column_x = {}
        for i, letter in enumerate(self.devices):
            column_x[letter + "B"] = inner_left - COLUMN_W - i * (COLUMN_W + COLUMN_S)
            column_x[letter + "T"] = inner_right + i * (COLUMN_W + COLUMN_S)
        outer_left = min(column_x.values())
        outer_right = max(column_x.values()) + COLUMN_W
        pins = {}
        for net in self.plate_nets():
            bottom = net.endswith("B")
            cx = column_x[net]
            spans = sorted(tracks[net])
            for lo, hi in spans:
                if bottom:
                    route.box(layout, cell, tech.TOPMETAL1, db.Box(outer_left, lo, max(stub_x), hi))
                    tv1(layout, cell, db.Box(cx, lo, cx + COLUMN_W, hi))
                else:
                    route.box(layout, cell, tech.TOPMETAL2, db.Box(min(stub_x), lo, outer_right, hi))
                    tv2(layout, cell, db.Box(cx, lo, cx + COLUMN_W, hi))
            column = db.Box(cx, spans[0][0], cx + COLUMN_W, spans[-1][1])
            route.box(layout, cell, tech.METAL5 if bottom else tech.TOPMETAL1, column)
            pins[net] = ("metal5" if bottom else "topmetal1",
                         db.Box(cx, column.bottom, cx + COLUMN_W, column.bottom + COLUMN_W))

        if self.shield != "none":
            pins[self.shield_net] = self._draw_shield(layout, cell, n_rows, pitch_y, fp, array_right)
        return finish(layout, cell, pins, self.nets, at, parent)

    def _tie_dummy(self, layout, cell, ox, oy, row, top_plate, mim_box):
        """Both plates of a dummy to the shield: a TopMetal1 tab from its top plate and a Metal5 tab from its
        bottom plate, past its footprint on the side where real units send their top plates, joined by
        TopVia1, and a via stack from the Metal5 tab down to the shield strip under it."""
        fp = self.unit.footprint
        up = row % 2 == 0
        cx = tech.snap(ox + top_plate.center().x)
        left, right = cx - STUB_W // 2, cx + STUB_W // 2
        if up:
            edge, mim_edge, plate = oy + fp.top, oy + mim_box.top, tech.snap(oy + top_plate.center().y)
            tab = db.Box(left, edge - 2 * tech.MIM_ENC_M5, right, edge + TIE_OUT)
            lead = db.Box(left, plate, right, edge + TIE_OUT)
            cuts = db.Box(left, mim_edge + TV1_MIM_S - tech.TV1_ENC_TM1, right, edge + TIE_OUT)
            stack = db.Box(left, mim_edge + VIA4_MIM_S - tech.VIA_ENC_END, right, edge + TIE_OUT)
        else:
            edge, mim_edge, plate = oy + fp.bottom, oy + mim_box.bottom, tech.snap(oy + top_plate.center().y)
            tab = db.Box(left, edge - TIE_OUT, right, edge + 2 * tech.MIM_ENC_M5)
            lead = db.Box(left, edge - TIE_OUT, right, plate)
            cuts = db.Box(left, edge - TIE_OUT, right, mim_edge - TV1_MIM_S + tech.TV1_ENC_TM1)
            stack = db.Box(left, edge - TIE_OUT, right, mim_edge - VIA4_MIM_S + tech.VIA_ENC_END)
        route.box(layout, cell, tech.METAL5, tab)
        route.box(layout, cell, tech.TOPMETAL1, lead)
        tv1(layout, cell, cuts)
        route.via_stack(layout, cell, stack, self.shield, "metal5")

    def _draw_shield(self, layout, cell, n_rows, pitch_y, fp, array_right):
        """One strip under each row, past its footprints by SHIELD_ENC, and a spine joining them at the
        left; returns the pin."""
        metal = tech.METALS[self.shield]["layer"]
        spine = db.Box(-SHIELD_ENC - SPINE_W, -SHIELD_ENC, -SHIELD_ENC,
                       (n_rows - 1) * pitch_y + fp.height() + SHIELD_ENC)
        for y in range(n_rows):
            route.box(layout, cell, metal, db.Box(spine.left, y * pitch_y - SHIELD_ENC, array_right + SHIELD_ENC,
                                                  y * pitch_y + fp.height() + SHIELD_ENC))
        route.box(layout, cell, metal, spine)
        return (self.shield, db.Box(spine.left, spine.bottom, spine.right, spine.bottom + SPINE_W))

    def spice(self):
        """The subcircuit as drawn, for users and as the README cell's schematic."""
        n = {k: self.nets.get(k, k) for k in self.plate_nets()}
        ports = [n[k] for k in self.plate_nets()] + ([self.shield_net] if self.shield != "none" else [])
        params = self.unit.spice_params()
        ratio = ":".join(map(str, self.ratio))
        shield = f"shield on {self.shield} ({self.shield_net})" if self.shield != "none" else "no shield"
        lines = [f"* {self.cell_name}: clump cap {self.dev}, {self.rows} x {self.cols} units, ratio {ratio}, "
                 f"{shield}, {self.dummies} dummies a side",
                 f".subckt {self.cell_name} {' '.join(ports)}"]
        k = {}
        for _, _, c in self.pattern.slots():
            k[c] = k.get(c, 0) + 1
            if c == "D":
                lines.append(f"XCD{k[c]} {self.shield_net} {self.shield_net} {self.dev} {params} m=1")
            else:
                lines.append(f"XC{c}{k[c]} {n[c + 'T']} {n[c + 'B']} {self.dev} {params} m=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
