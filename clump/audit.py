"""clump check: the audit of the matched groups that clump's primitives declare in a GDS.

Every unit instance of a primitive carries its group's declaration (base.declare). We recognise the unit
devices by their layers, find their terminal nets with our own connectivity of the SG13G2 stack (klayout.db
LayoutToNetlist), and hold each group to what it declares: a closed ring around every unit, a shield of one
piece, each device's centroid where the declared pattern puts it, and every dummy present and tied off.
"""

import sys
from fractions import Fraction

import klayout.db as db

from . import gds, tech
from .pattern import ParamError, Pattern
from .primitives.base import PROP_GROUP, PROP_PATTERN, PROP_RING, PROP_SHIELD

EXIT_CLEAN, EXIT_FAULTS, EXIT_UNREADABLE = 0, 1, 2
RINGS = ("ptap", "ntap", "none")
SHIELD_FORMS = ("plate", "track")
# A ring's contacts stand about 0.34 um apart; a stretch of the ring with no contact within 0.5 um of it is
# a missing run of contacts, not the spacing at a corner.
CONTACT_REACH = 500
TIE = "tie"

# layers of the connectivity, by name
DRAWN = {
    "activ": tech.ACTIV, "activ_mask": tech.ACTIV_MASK, "gatpoly": tech.GATPOLY, "cont": tech.CONT,
    "psd": tech.PSD, "nsd_block": tech.NSD_BLOCK, "nwell": tech.NWELL, "polyres": tech.POLYRES,
    "emwind": tech.EMWIND, "trans": tech.TRANS, "mim": tech.MIM, "vmim": tech.VMIM,
    "metal1": tech.METAL1, "via1": tech.VIA1, "metal2": tech.METAL2, "via2": tech.VIA2,
    "metal3": tech.METAL3, "via3": tech.VIA3, "metal4": tech.METAL4, "via4": tech.VIA4,
    "metal5": tech.METAL5, "topvia1": tech.TOPVIA1, "topmetal1": tech.TOPMETAL1,
    "topvia2": tech.TOPVIA2, "topmetal2": tech.TOPMETAL2,
}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1",
         "topmetal1", "topvia2", "topmetal2"]


class Unreadable(Exception):
    """The input can't be audited: not a GDS, cut short, or a declaration that does not parse."""


class Fault:
    def __init__(self, group, kind, text, size=0):
        self.group, self.kind, self.text, self.size = group, kind, text, size

    def __str__(self):
        return f"{self.group}: {self.text}"


def um(value):
    return f"{float(value) * tech.DBU:.3f}"


def at(x, y):
    return f"({um(x)}, {um(y)}) um"


def inner_point(polygon):
    """A point inside a polygon: the centre of its largest trapezoid."""
    parts = polygon.decompose_trapezoids()
    best = max(parts, key=lambda p: p.area())
    return best.bbox().center()


def pieces(region):
    return list(region.merged().each())


# Connectivity

class Stack:
    """Flat nets of one top cell from the drawn layers: diffusion split by implant, the npn13G2 terminal
    regions as the kit's LVS deck derives them, poly outside rppd bodies, and the metal stack with its vias
    and the MIM top plate."""

    def __init__(self, layout, top):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1
        drawn = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in DRAWN.items()}
        trans = drawn["trans"]
        diffusion = drawn["activ"] - drawn["gatpoly"] - trans
        derived = {
            "pdiff": diffusion & drawn["psd"],
            "ndiff": diffusion - drawn["psd"],
            "poly": drawn["gatpoly"] - drawn["polyres"],
            "npn_c": (drawn["activ"] & trans).not_overlapping(drawn["emwind"] + drawn["activ_mask"]
                                                              + drawn["nsd_block"]),
            "npn_b": (drawn["nsd_block"] & trans) - drawn["emwind"] - drawn["activ_mask"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        self.layers = dict(drawn, **derived)

        conductors = ["pdiff", "ndiff", "poly", "npn_c", "npn_b", "emwind", "cont", "mim", "vmim"] + STACK
        for name in conductors:
            l2n.connect(self.layers[name])
        for lower in ("pdiff", "ndiff", "poly", "npn_c", "npn_b"):
            l2n.connect(self.layers[lower], self.layers["cont"])
        l2n.connect(self.layers["cont"], self.layers["metal1"])
        l2n.connect(self.layers["emwind"], self.layers["metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(self.layers[lower], self.layers[upper])
        l2n.connect(self.layers["mim"], self.layers["vmim"])
        l2n.connect(self.layers["vmim"], self.layers["topmetal1"])

        # labels on the pin and text purposes name the nets
        for metal, info in tech.METALS.items():
            for purpose in ("pin", "text"):
                texts = l2n.make_text_layer(layout.layer(*info[purpose]), f"{metal}_{purpose}")
                l2n.connect(self.layers[metal], texts)

        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, point):
        """The net at a point of a layer, or None where the layer has no shape."""
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def name(self, key):
        circuit = self._top_circuit()
        net = circuit.net_by_cluster_id(key) if circuit and key is not None else None
        if net is None:
            return "no net" if key is None else f"${key}"
        return net.expanded_name()

    def labelled(self, key):
        circuit = self._top_circuit()
        net = circuit.net_by_cluster_id(key) if circuit and key is not None else None
        return bool(net is not None and net.name)

    def _top_circuit(self):
        tops = list(self.l2n.netlist().each_circuit_top_down())
        return tops[0] if tops else None


# Declarations

class Declaration:
    def __init__(self, group, pattern, ring, shield):
        self.group = group
        try:
            self.pattern = Pattern(pattern)
        except ParamError as err:
            raise Unreadable(f"{group}: the declared pattern {pattern!r} does not parse ({err.message})") from err
        if ring not in RINGS:
            raise Unreadable(f"{group}: the declared ring {ring!r} is not one of {', '.join(RINGS)}")
        self.ring = ring
        self.shield_metal = self.shield_form = None
        if shield != "none":
            metal, _, form = shield.partition(" ")
            if metal not in tech.METALS or form not in SHIELD_FORMS:
                raise Unreadable(f"{group}: the declared shield {shield!r} is not 'none' or a metal and "
                                 f"{' or '.join(SHIELD_FORMS)}")
            self.shield_metal, self.shield_form = metal, form
        self.shield = shield


def read_declaration(cell, instances):
    seen = set()
    for inst in instances:
        values = tuple(inst.property(key) for key in (PROP_PATTERN, PROP_RING, PROP_SHIELD))
        if any(v is None for v in values):
            raise Unreadable(f"{cell.name}: a unit carries a group letter but no whole declaration (properties "
                             f"{PROP_PATTERN}, {PROP_RING} and {PROP_SHIELD}); was it drawn by an older clump?")
        seen.add(tuple(str(v) for v in values))
    if len(seen) != 1:
        raise Unreadable(f"{cell.name}: its units carry {len(seen)} different declarations")
    return Declaration(cell.name, *seen.pop())


def read(path):
    try:
        return gds.read_gds(path)
    except gds.ReadError as err:
        raise Unreadable(str(err)) from err


def unit_instances(cell):
    return [inst for inst in cell.each_inst() if inst.property(PROP_GROUP) is not None]


def placements(layout, top, cell_index):
    """Every placement of a cell under top, as the transformation into top's coordinates."""
    if top.cell_index() == cell_index:
        return [db.ICplxTrans()]
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        if it.inst_cell().cell_index() == cell_index:
            out.append(it.trans() * it.inst_trans())
        it.next()
    return out


# Units

class Unit:
    def __init__(self, kind, shape, center, height, terminals):
        self.kind = kind
        self.shape = shape                      # db.Region of the device, in top coordinates
        self.x, self.y = center                 # Fractions, nm
        self.height = height
        self.terminals = terminals              # name -> frozenset of net keys
        self.letter = None                      # from the instance
        self.slot = None                        # (column, row) of the declared pattern
        self.identity = None

    def nets(self):
        return set().union(*self.terminals.values())

    def place(self):
        return at(self.x, self.y)


def center_of(box):
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


class Group:
    """One placement of a declared cell, its shapes flattened into the top cell's coordinates."""

    def __init__(self, layout, cell, trans, declaration, stack):
        self.layout, self.cell, self.trans = layout, cell, trans
        self.decl = declaration
        self.stack = stack
        self.name = cell.name
        self.faults = []
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            li = self.layout.layer(*DRAWN[name])
            self._layers[name] = db.Region(self.cell.begin_shapes_rec(li)).transformed(self.trans).merged()
        return self._layers[name]

    def fault(self, kind, text, size=0):
        self.faults.append(Fault(self.name, kind, text, size))

    # recognition

    def devices(self):
        L = self.layer
        found = []
        emwind, trans = L("emwind"), L("trans")
        for outline in pieces(trans):
            emitters = emwind & db.Region(outline)
            if emitters.is_empty():
                continue
            box = emitters.bbox()
            terminals = {}
            for name, layer in (("C", "npn_c"), ("B", "npn_b"), ("E", "emwind")):
                parts = pieces(self.stack.layers[layer] & db.Region(outline))
                nets = {self.stack.net(layer, inner_point(p)) for p in parts}
                terminals[name] = frozenset(nets or [None])
            found.append(Unit("npn13G2", db.Region(outline), center_of(box), box.height(), terminals))

        poly = L("gatpoly") - L("polyres")
        gates = poly & L("activ")
        for island in pieces(L("activ") - trans):
            own = gates & db.Region(island)
            if own.is_empty():
                continue
            box = own.bbox()
            gate_nets = frozenset(self.stack.net("poly", inner_point(g)) for g in own.each())
            diffusion = set()
            for part in pieces(db.Region(island) - L("gatpoly")):
                kind = "pdiff" if not (db.Region(part) & L("psd")).is_empty() else "ndiff"
                diffusion.add(self.stack.net(kind, inner_point(part)))
            found.append(Unit("mos", db.Region(island), center_of(box), box.height(),
                              {"G": gate_nets, "SD": frozenset(diffusion)}))

        for body in pieces(L("gatpoly") & L("polyres")):
            heads = sorted(pieces(poly.interacting(db.Region(body))), key=lambda p: (p.bbox().bottom, p.bbox().left))
            box = body.bbox()
            # the heads as rppd.py names them: M at the bottom, P at the top
            names = ["M", "P"] + [str(k) for k in range(3, len(heads) + 1)]
            terminals = {names[k]: frozenset([self.stack.net("poly", inner_point(h))]) for k, h in enumerate(heads)}
            unit = Unit("rppd", db.Region(body), center_of(box), box.height(), terminals)
            if len(heads) != 2:
                self.fault("unit", f"rppd body at {unit.place()} has {len(heads)} contacted heads, not 2")
            found.append(unit)

        for plate in pieces(L("mim")):
            box = plate.bbox()
            point = inner_point(plate)
            terminals = {"top": frozenset([self.stack.net("mim", point)]),
                         "bottom": frozenset([self.stack.net("metal5", point)])}
            found.append(Unit("cap_cmim", db.Region(plate), center_of(box), box.height(), terminals))
        return found

    def find_units(self):
        """The recognised devices, each in the declared unit instance that holds it."""
        slots = []
        for inst in unit_instances(self.cell):
            child = self.layout.cell(inst.cell_index)
            for element in inst.cell_inst.each_cplx_trans():
                t = self.trans * element
                slots.append((str(inst.property(PROP_GROUP)), child.bbox().transformed(t), t))
        held = {k: [] for k in range(len(slots))}
        for device in self.devices():
            point = db.Point(int(device.x), int(device.y))
            around = [k for k, (_, box, _) in enumerate(slots) if box.contains(point)]
            if not around:
                self.fault("unit", f"{device.kind} at {device.place()} stands in no unit of the group")
                continue
            k = min(around, key=lambda k: slots[k][1].center().sq_distance(point))
            held[k].append(device)
        units = []
        for k, (letter, box, _) in enumerate(slots):
            devices = held[k]
            if not devices:
                x, y = center_of(box)
                self.fault("unit", f"unit {letter} at {at(x, y)} holds no device")
                continue
            if len(devices) > 1:
                self.fault("unit", f"unit {letter} at {devices[0].place()} holds {len(devices)} devices, not one")
            devices[0].letter = letter
            units.append(devices[0])
        kinds = sorted({u.kind for u in units})
        if len(kinds) > 1:
            self.fault("unit", f"units of {len(kinds)} kinds ({', '.join(kinds)}) in one group")
        return units

    # the whole audit of one group

    def audit(self, units, uses):
        """uses: net -> the units of the whole top cell with a terminal on it."""
        self.uses = uses
        if not units:
            self.fault("unit", "no unit device is recognised in the group")
            return
        tie = None
        if self.decl.ring != "none":
            tie = self.check_ring(units)
        if self.decl.shield != "none":
            shield_net = self.check_shield(units, tie)
            if tie is None:
                tie = shield_net
        self.identify(units, tie)
        if self.align(units):
            self.check_pattern(units, tie)

    # ring

    def check_ring(self, units):
        kind = self.decl.ring
        activ = self.layer("activ")
        in_units = db.Region()
        for inst in unit_instances(self.cell):
            child = self.layout.cell(inst.cell_index)
            li = self.layout.layer(*tech.ACTIV)
            for element in inst.cell_inst.each_cplx_trans():
                in_units += db.Region(child.begin_shapes_rec(li)).transformed(self.trans * element)
        ring = (activ - in_units).merged()
        where = at(*center_of(self.cell.bbox().transformed(self.trans)))
        if ring.is_empty():
            self.fault("ring", f"{kind} ring missing: no Activ outside the units around {where}")
            return None

        # ring width from the largest piece: twice its area over its perimeter
        largest = max(ring.each(), key=lambda p: p.area())
        width = tech.snap(2 * largest.area() / largest.perimeter())
        box = ring.bbox()
        frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
        inset = max(tech.GRID, tech.snap(width // 3))
        core = db.Region(box.enlarged(-inset, -inset)) - db.Region(box.enlarged(-(width - inset), -(width - inset)))

        def along(b):
            """The length of a piece of the frame along the ring."""
            on_side = b.bottom >= box.top - width or b.top <= box.bottom + width
            return b.width() if on_side else b.height()

        gaps = pieces(frame - ring)
        for gap in gaps:
            b = gap.bbox()
            self.fault("ring", f"{kind} ring Activ open at {at(*center_of(b))}, a gap of {um(along(b))} um")
        space = (db.Region(box) - ring).merged()
        edge = db.Region(box) - db.Region(box.enlarged(-1, -1))
        enclosed = space - space.interacting(edge)
        if not gaps:
            for unit in units:
                if not (unit.shape - enclosed).is_empty():
                    self.fault("ring", f"{kind} ring does not enclose the unit at {unit.place()}")

        implant = self.layer("psd")
        if kind == "ptap":
            wrong = [("without pSD", ring - implant)]
        else:
            wrong = [("under pSD", ring & implant), ("outside NWell", ring - self.layer("nwell"))]
        for what, region in wrong:
            for part in pieces(region):
                self.fault("ring", f"{kind} ring Activ {what} at {at(*center_of(part.bbox()))}")

        metal1 = self.layer("metal1")
        for part in pieces(core - metal1):
            b = part.bbox()
            self.fault("ring", f"{kind} ring Metal1 strap open at {at(*center_of(b))}, over {um(along(b))} um")
        for part in pieces(core - self.layer("cont").sized(CONTACT_REACH)):
            b = part.bbox()
            self.fault("ring", f"{kind} ring has no contact within {um(CONTACT_REACH)} um along {um(along(b))} um "
                               f"at {at(*center_of(b))}")

        strap = pieces(core & metal1)
        if not strap:
            return None
        return self.stack.net("metal1", inner_point(strap[0]))

    # shield

    def check_shield(self, units, ring_net):
        metal, form = self.decl.shield_metal, self.decl.shield_form
        plate = self.layer(metal)
        if form == "plate":
            under = db.Region()
            for unit in units:
                under += unit.shape
            found = pieces(plate.interacting(under))
        else:
            found = [p for p in pieces(plate)
                     if ring_net is not None and self.stack.net(metal, inner_point(p)) == ring_net]
        what = f"shield {form} on {metal}"
        if not found:
            tied = "under the units" if form == "plate" else "on the ring's net"
            self.fault("shield", f"{what} missing: no {metal} {tied} of the group at "
                                 f"{at(*center_of(self.cell.bbox().transformed(self.trans)))}")
            return None
        if len(found) > 1:
            places = ", ".join(at(*center_of(p.bbox())) for p in found)
            self.fault("shield", f"{what} is {len(found)} pieces, not one: at {places}")
        shield = db.Region()
        for p in found:
            shield += db.Region(p)
        for unit in units:
            if form == "plate":
                if not (unit.shape - shield).is_empty():
                    self.fault("shield", f"{what} does not lie under the unit at {unit.place()}")
            else:
                b = unit.shape.bbox()
                if not any(p.bbox().left <= b.left and p.bbox().right >= b.right for p in found):
                    self.fault("shield", f"{what} does not run past the unit at {unit.place()}")
        return self.stack.net(metal, inner_point(max(found, key=lambda p: p.area())))

    # identity by nets

    def identify(self, units, tie):
        """Each unit's identity: TIE when every terminal is on the tie net, else the nets that make it one
        device. rppd segments are one device when they are chained through nets off the tie net."""
        for unit in units:
            nets = unit.nets()
            if tie is not None and nets == {tie}:
                unit.identity = TIE
            elif unit.kind != "rppd":
                unit.identity = tuple(sorted((name, tuple(sorted(n if n is not None else -1 for n in v)))
                                             for name, v in unit.terminals.items()))
        segments = [u for u in units if u.kind == "rppd" and u.identity != TIE]
        parent = list(range(len(segments)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        by_net = {}
        for k, unit in enumerate(segments):
            for net in unit.nets():
                if net is not None and net != tie:
                    by_net.setdefault(net, []).append(k)
        for members in by_net.values():
            for k in members[1:]:
                parent[root(k)] = root(members[0])
        for k, unit in enumerate(segments):
            unit.identity = ("chain", root(k))

    # slots of the declared pattern

    def align(self, units):
        """Give every unit its slot of the declared pattern; a row short of units may lack dummies at its
        ends only. False when the drawing can't be laid on the pattern."""
        declared = list(reversed(self.decl.pattern.rows))         # bottom row first
        text = "/".join(self.decl.pattern.rows)
        least = min(u.height for u in units)
        rows = []
        for unit in sorted(units, key=lambda u: u.y):
            if rows and unit.y - rows[-1][-1].y <= Fraction(least, 2):
                rows[-1].append(unit)
            else:
                rows.append([unit])
        rows = [sorted(row, key=lambda u: u.x) for row in rows]

        missing_rows = len(declared) - len(rows)
        options = [(b, missing_rows - b) for b in range(missing_rows + 1)
                   if all(set(r) == {"D"} for r in declared[:b])
                   and all(set(r) == {"D"} for r in declared[len(declared) - (missing_rows - b):])]
        if missing_rows < 0 or not options:
            self.fault("pattern", f"{len(units)} units stand in {len(rows)} rows; {text} declares "
                                  f"{len(declared)} rows")
            return False
        skip = options[0][0]
        self.missing = []
        for j, row in enumerate(rows):
            row_j = j + skip
            wanted = declared[row_j]
            short = len(wanted) - len(row)
            choices = [(left, short - left) for left in range(short + 1)
                       if set(wanted[:left]) <= {"D"} and set(wanted[len(wanted) - (short - left):]) <= {"D"}]
            if short < 0 or not choices:
                self.fault("pattern", f"row {row_j + 1} from the bottom holds {len(row)} units at "
                                      f"{row[0].place()}; {text} declares {len(wanted)}")
                return False
            left, right = max(choices, key=lambda c: self._agreement(row, wanted[c[0]:len(wanted) - c[1]]))
            for i, unit in enumerate(row):
                unit.slot = (i + left, row_j)
            self.missing += [(i, row_j) for i in list(range(left)) + list(range(len(wanted) - right, len(wanted)))]
        for b in range(skip):
            self.missing += [(i, b) for i in range(len(declared[b]))]
        for b in range(len(rows) + skip, len(declared)):
            self.missing += [(i, b) for i in range(len(declared[b]))]
        self.declared = declared
        return True

    @staticmethod
    def _agreement(row, letters):
        score = sum(1 for u, c in zip(row, letters) if (c == "D") == (u.identity == TIE))
        counts = {}
        for u, c in zip(row, letters):
            if c != "D" and u.identity != TIE:
                counts[(c, u.identity)] = counts.get((c, u.identity), 0) + 1
        return score + sum(pick for _, pick in greedy(counts).values())

    # centroids and dummies

    def check_pattern(self, units, tie):
        declared, text = self.declared, "/".join(self.decl.pattern.rows)
        letter_at = lambda i, j: declared[j][i]
        fit_x = fit([(u.slot[0], u.x) for u in units])
        fit_y = fit([(u.slot[1], u.y) for u in units])
        place = lambda i, j: (fit_x(i), fit_y(j))

        for unit in units:
            if unit.letter != letter_at(*unit.slot):
                self.fault("pattern", f"unit at {unit.place()} carries the letter {unit.letter}, where {text} "
                                      f"declares {letter_at(*unit.slot)}")

        # dummies
        uses = self.uses
        for i, j in self.missing:
            x, y = place(i, j)
            if letter_at(i, j) == "D":
                end = "left" if i < len(declared[j]) / 2 else "right"
                self.fault("dummy", f"dummy missing at the {end} end of row {j + 1} at {at(x, y)}")
            else:
                self.fault("pattern", f"unit {letter_at(i, j)} missing at {at(x, y)}")
        for unit in units:
            if letter_at(*unit.slot) != "D" or unit.identity == TIE:
                continue
            if tie is None:
                self.fault("dummy", f"dummy at {unit.place()} has no ring or shield net to be tied to")
                continue
            for name, nets in sorted(unit.terminals.items()):
                for net in sorted(nets, key=lambda n: -1 if n is None else n):
                    if net == tie:
                        continue
                    if net is None or (not self.stack.labelled(net) and uses.get(net, set()) <= {id(unit)}):
                        state = "floats"
                    else:
                        state = f"is on {self.stack.name(net)}, not on the tie net {self.stack.name(tie)}"
                    self.fault("dummy", f"dummy at {unit.place()}: terminal {name} {state}")

        # devices: each letter takes the identity that most of its declared slots hold
        counts = {}
        for unit in units:
            c = letter_at(*unit.slot)
            if c != "D" and unit.identity != TIE:
                counts[(c, unit.identity)] = counts.get((c, unit.identity), 0) + 1
        chosen = {c: ident for c, (ident, _) in greedy(counts).items()}
        letter_of = {ident: c for c, ident in chosen.items()}
        for unit in units:
            c = letter_at(*unit.slot)
            if c == "D":
                continue
            if unit.identity == TIE:
                self.fault("pattern", f"unit {c} at {unit.place()} is tied off like a dummy")
            elif unit.identity not in letter_of:
                self.fault("pattern", f"unit {c} at {unit.place()} is wired to no device of the group "
                                      f"({self.describe(unit)})")
            elif letter_of[unit.identity] != c:
                self.fault("pattern", f"unit {c} at {unit.place()} is wired as {letter_of[unit.identity]}")

        for c in self.decl.pattern.devices:
            slots = [(i, j) for j, row in enumerate(declared) for i, d in enumerate(row) if d == c]
            want = [place(i, j) for i, j in slots]
            wx = sum(p[0] for p in want) / len(want)
            wy = sum(p[1] for p in want) / len(want)
            if c not in chosen:
                self.fault("centroid", f"centroid of {c}: no unit is wired as {c}; {text} puts it at "
                                       f"{at(wx, wy)}", float("inf"))
                continue
            members = [u for u in units if u.identity == chosen[c]]
            dx = sum(u.x for u in members) / len(members) - wx
            dy = sum(u.y for u in members) / len(members) - wy
            if abs(dx) > tech.GRID or abs(dy) > tech.GRID:
                count = ""
                if len(members) != len(slots):
                    units_on = f"{len(members)} unit{'s' if len(members) != 1 else ''}"
                    count = f", {units_on} on its nets where {len(slots)} are declared"
                self.fault("centroid", f"centroid of {c} at {at(wx + dx, wy + dy)}, where {text} puts it at "
                                       f"{at(wx, wy)}: off by {um(dx)} um in x and {um(dy)} um in y{count}",
                           max(abs(dx), abs(dy)))

    def describe(self, unit):
        return ", ".join(f"{name} on {' and '.join(self.stack.name(n) for n in sorted(v, key=lambda n: n or -1))}"
                         for name, v in sorted(unit.terminals.items()))


def greedy(counts):
    """{letter: (identity, count)}: letters take identities one to one, the largest counts first."""
    out, taken = {}, set()
    for (c, ident), n in sorted(counts.items(), key=lambda item: (-item[1], item[0][0], str(item[0][1]))):
        if c in out or ident in taken:
            continue
        out[c] = (ident, n)
        taken.add(ident)
    return out


def fit(points):
    """The least-squares line through (index, position): the ideal grid that the units stand on."""
    n = len(points)
    mean_i = Fraction(sum(i for i, _ in points), n)
    mean_p = sum(p for _, p in points) / n
    var = sum((i - mean_i) ** 2 for i, _ in points)
    slope = sum((i - mean_i) * (p - mean_p) for i, p in points) / var if var else Fraction(0)
    return lambda i: mean_p + slope * (i - mean_i)


# The audit of a file

def audit(path):
    """(faults, number of groups) of a GDS; raises Unreadable."""
    layout = read(path)
    declared = {}
    for cell in layout.each_cell():
        instances = unit_instances(cell)
        if instances:
            try:
                declared[cell.cell_index()] = read_declaration(cell, instances)
            except Unreadable as err:
                raise Unreadable(f"{path}: {err}") from err
    if not declared:
        raise Unreadable(f"{path}: no clump group in it (no instance carries the group property "
                         f"{PROP_GROUP}); nothing to audit")

    faults, count = [], 0
    for top in layout.top_cells():
        groups = [(index, t) for index in sorted(declared) for t in placements(layout, top, index)]
        if not groups:
            continue
        stack = Stack(layout, top)
        built = [Group(layout, layout.cell(index), t, declared[index], stack) for index, t in groups]
        found = [group.find_units() for group in built]
        uses = {}
        for units in found:
            for unit in units:
                for net in unit.nets():
                    uses.setdefault(net, set()).add(id(unit))
        for group, units in zip(built, found):
            group.audit(units, uses)
            faults += group.faults
            count += 1
    return faults, count


def main(path, out=sys.stdout, err=sys.stderr):
    try:
        faults, groups = audit(path)
    except Unreadable as error:
        err.write(f"clump check: {error}\n")
        return EXIT_UNREADABLE
    if not faults:
        out.write(f"clump check: {path}: {groups} group{'s' if groups != 1 else ''} clean\n")
        return EXIT_CLEAN
    centroids = sorted((f for f in faults if f.kind == "centroid"), key=lambda f: -f.size)
    others = [f for f in faults if f.kind != "centroid"]
    for fault in others + centroids:
        out.write(f"{fault}\n")
    summary = (f"clump check: {path}: {len(faults)} fault{'s' if len(faults) != 1 else ''} in "
               f"{groups} group{'s' if groups != 1 else ''}")
    if centroids:
        worst = centroids[0]
        size = "no unit" if worst.size == float("inf") else f"{um(worst.size)} um"
        summary += f"; worst centroid error {size} in {worst.group}"
    out.write(summary + "\n")
    return EXIT_FAULTS
