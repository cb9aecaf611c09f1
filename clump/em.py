"""clump em: the electromigration check of drawn cells (clump: architecture, decision 5).

RC extraction and LVS can't see a wire too narrow for its current. This check reads a cell's GDS and the
branch currents that the dc bench writes (benches/dc.py, currents.json in each run folder), and holds every
wire and via on a current path to the kit's maximum current densities ("SG13G2 Process Specification",
section 2.15, given for 11 years at 105 C), resistor bodies to their own lines and each npn13G2 unit to
NPN13G2_ICMAX (3.5 mA an emitter, section 3.1).

Model. Each net's shapes come from the audit's connectivity of the SG13G2 stack (audit.Stack). A declaration
(signoff/em.toml) gives each pin-labelled net of a cell its current (roles of currents.json summed, times a
factor) and the terminal kind it leaves through: npn_c, npn_b, npn_e (the pads of the kit's npn13G2 PCell,
whose own shapes are not judged), mos (contact clusters onto source/drain diffusion, weighted by the gates
each touches) or rppd (contact clusters onto resistor heads). The current enters at the pin label and is
split over the net's terminals of that kind. The net's own pieces (merged metal of one layer), its via
clusters (the vias between the same two pieces) and its terminals form a graph. A via cluster that is a
bridge carries the sum of the terminal currents beyond it. Inside a piece we split the metal into rectangles
that touch along their edges, put each tap (a cut with its share of its cluster, the pin, a pad overlap) on
the rectangle it lands on, and follow the current through the rectangles the same way: a rectangle is held
to the largest current along its long axis between its taps over its short side, and to the current that
enters on one long side and leaves on the other over the length across which it flows, and the current
through an edge it shares with a neighbour is held over that edge's length. Rectangles in a
loop that carries current are held at all the current that enters the loop, and the report says so. A
loop into which current enters and leaves at one place only (a closed ring hanging off the net) carries
none. A piece in a loop of via clusters is held at the net's whole current, and a piece with an edge at 45
degrees at the current that enters it, both at the piece's least width (bisection of Region.width_check on
the 5 nm grid). A resistor body carries its heads' current, and the net beyond an unlabelled head (a link
of a segment chain) is followed from that head.

For each role the greatest value over the five corners at ipdp = ipdn = 2 mA is taken.

    python -m clump.em --decl signoff/em.toml --run build/signoff/tis [--pending signoff/pending] CELL.gds ...

Exit 0 when every judged item holds, 1 on a violation, 2 on bad input. With --pending, a cell that fails
while signoff/pending holds a row `em:CELL` does not fail the run, and such a row for a cell that passes does.
"""

import argparse
import json
import math
import os
import re
import sys
import tomllib

import klayout.db as db

from . import gds, tech
from .audit import Stack

EXIT_PASS, EXIT_FAIL, EXIT_BAD = 0, 1, 2

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot")
POINT = "ipdn_2m_ipdp_2m"
HOT_NOTE = ("note: the limits are the kit's for 11 years at 105 C; the hot corners (125 C) stand above them, "
            "and the project claims no lifetime there")

# SG13G2 Process Specification, 2.15: metal -> (mA/um above the narrow width, narrow width nm, mA at most
# up to it)
METAL_LIMITS = {
    "metal1": (1.0, 360, 0.36),
    "metal2": (2.0, 300, 0.6), "metal3": (2.0, 300, 0.6), "metal4": (2.0, 300, 0.6), "metal5": (2.0, 300, 0.6),
    "topmetal1": (15.0, 0, 0.0),
    "topmetal2": (16.0, 0, 0.0),
}
# mA a cut
VIA_LIMITS = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}
# the via layers between metals: via -> (lower metal, upper metal)
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5"), "topvia1": ("metal5", "topmetal1"), "topvia2": ("topmetal1", "topmetal2")}
# resistor bodies, mA per um of width (process specification, rppd and rhigh sections)
BODY_LIMITS = {"rppd": 1.2, "rhigh": 0.6}
NPN_ICMAX = 3.5          # mA an emitter, NPN13G2_ICMAX
# the kit's PCell, by the name of its cell: npn13G2, or npn13G2_nx4 as clump names each Nx (before any $
# suffix, in any case)
NPN_CELL = re.compile(r"^npn13g2(_nx\d+)?$")
KINDS = ("npn_c", "npn_b", "npn_e", "mos", "rppd")
EPS = 1e-9


class BadInput(Exception):
    """The check can't run: a missing or unreadable input, or a declaration that does not fit the drawing."""


def um(nm):
    return f"{nm * tech.DBU:.3f}"


def at(point):
    return f"({point[0] * tech.DBU:.3f}, {point[1] * tech.DBU:.3f}) um"


# --- currents ---------------------------------------------------------------------------------------------

def read_currents(run, roles):
    """{role: (mA, corner)}: the greatest of each role over the five corners' dc folders of run at
    ipdp = ipdn = 2 mA. roles: every role that must be there."""
    best = {}
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "dc", f"{corner}_{POINT}")
        path = os.path.join(folder, "currents.json")
        if not os.path.isdir(folder):
            raise BadInput(f"no dc folder {folder} (corner {corner})")
        if not os.path.isfile(path):
            raise BadInput(f"no currents file {path}")
        try:
            with open(path) as f:
                data = json.load(f)
            values = data["currents"]
            if not isinstance(values, dict):
                raise TypeError("'currents' is not a table")
        except (OSError, ValueError, KeyError, TypeError) as err:
            raise BadInput(f"{path}: not a currents file ({err})") from err
        missing = sorted(set(roles) - set(values))
        if missing:
            raise BadInput(f"{path}: no current for {', '.join(missing)}")
        for role, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise BadInput(f"{path}: {role} = {value!r} is not a current magnitude in mA")
            if role not in best or value > best[role][0]:
                best[role] = (float(value), corner)
    return best


# --- declarations -----------------------------------------------------------------------------------------

class Branch:
    def __init__(self, roles, factor, kind):
        self.roles, self.factor, self.kind = roles, factor, kind

    def current(self, currents):
        return self.factor * sum(currents[r][0] for r in self.roles)


def read_declarations(path):
    """{cell: {net: [Branch]}} from the TOML declaration file."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise BadInput(f"{path}: cannot read the declaration: {err}") from err
    out = {}
    for cell, nets in data.items():
        if not isinstance(nets, dict) or not nets:
            raise BadInput(f"{path}: [{cell}] declares no nets")
        out[cell] = {}
        for net, value in nets.items():
            where = f"{path}: {cell}.{net}"
            entries = value if isinstance(value, list) else [value]
            branches = []
            for e in entries:
                if not isinstance(e, dict) or "current" not in e:
                    raise BadInput(f"{where}: each entry is a table with a current")
                unknown = set(e) - {"current", "factor", "terminals"}
                if unknown:
                    raise BadInput(f"{where}: unknown keys {', '.join(sorted(unknown))}")
                cur = e["current"]
                if cur == 0 and not isinstance(cur, bool):
                    roles = []
                elif isinstance(cur, str):
                    roles = [cur]
                elif isinstance(cur, list) and cur and all(isinstance(r, str) for r in cur):
                    roles = cur
                else:
                    raise BadInput(f"{where}: current is a role, a list of roles or 0")
                factor = e.get("factor", 1.0)
                if isinstance(factor, bool) or not isinstance(factor, (int, float)) or factor < 0:
                    raise BadInput(f"{where}: factor {factor!r} is not a number of at least 0")
                kind = e.get("terminals")
                if roles and kind not in KINDS:
                    raise BadInput(f"{where}: terminals {kind!r} is not one of {', '.join(KINDS)}")
                branches.append(Branch(roles, float(factor), kind))
            out[cell][net] = branches
    return out


# --- geometry ---------------------------------------------------------------------------------------------

def least_width(polygon):
    """The least width of a polygon in nm, on the 5 nm grid: the greatest d for which Region.width_check(d)
    finds nothing."""
    region = db.Region(polygon)
    box = polygon.bbox()
    if polygon.is_box():
        return min(box.width(), box.height())
    lo, hi = 0, (min(box.width(), box.height()) // tech.GRID + 1)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if region.width_check(mid * tech.GRID).is_empty():
            lo = mid
        else:
            hi = mid
    return lo * tech.GRID


def cut_count(polygon, via):
    """The standard cuts that a drawn cut stands for: one for a square, and for a bar (the heads of the
    rppd devices take one long contact) as many as fit in its length at the minimum width and space
    (Cnt.a/Cnt.b, V1.a/V1.b), the limit being given a standard cut."""
    box = polygon.bbox()
    w, s = (tech.CNT_W, tech.CNT_S) if via == "cont" else (tech.VIA_W, tech.VIA_S)
    if via in ("topvia1", "topvia2"):
        return 1
    return max(1, (max(box.width(), box.height()) + s) // (w + s))


def centre(region):
    box = region.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def metal_limit(layer, width):
    per_um, narrow, most = METAL_LIMITS[layer]
    if width <= narrow:
        return most
    return per_um * width * tech.DBU


# --- the drawing ------------------------------------------------------------------------------------------

class Node:
    """A graph node of one net: a metal piece, or a lower conductor that vias land on (a diffusion piece,
    a poly piece, an npn13G2 pad)."""

    def __init__(self, kind, layer, polygon, region):
        self.kind, self.layer, self.polygon, self.region = kind, layer, polygon, region
        self.edges = []
        self.weight = {}            # terminal kind -> weight
        self.device = None          # the npn unit or resistor body behind a terminal
        self.current = 0.0          # the terminal current leaving here


class Edge:
    def __init__(self, a, b, via, cuts, region, spots=None):
        self.a, self.b, self.via, self.cuts, self.region = a, b, via, cuts, region
        # (point, share) where the edge's current meets its pieces: each cut's centre with its share of the
        # cluster's cuts, or the centre of an overlap
        self.spots = spots or [(centre(region), 1.0)]
        self.current = 0.0
        self.loop = False


class Drawing:
    """One cell's GDS: the audit's connectivity, our own shapes (not the npn13G2 PCell's), its npn units
    and resistor bodies."""

    def __init__(self, path):
        try:
            self.layout = gds.read_gds(path)
        except gds.ReadError as err:
            raise BadInput(str(err)) from err
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise BadInput(f"{path}: {len(tops)} top cells, not one")
        self.top = tops[0]
        self.path = path
        self.npn_cells = {c.cell_index() for c in self.layout.each_cell()
                          if NPN_CELL.match(c.name.lower().split("$")[0])}
        self._flatten_own()
        self.stack = Stack(self.layout, self.top)
        self.circuit = next(iter(self.stack.l2n.netlist().each_circuit_top_down()), None)
        self._own = {}
        self.npns = self._npns()
        self.bodies = self._bodies()

    def _flatten_own(self):
        """Every subcell but the npn13G2 PCell's into the top cell. The extraction is hierarchical, so a net
        that lies wholly inside a subcell (a link of R_F's chain placed as a cell of its own) would be found
        in that subcell's circuit only, in the subcell's coordinates."""
        while True:
            own = [inst for inst in self.top.each_inst() if inst.cell_index not in self.npn_cells]
            if not own:
                return
            for inst in own:
                inst.flatten(1)

    def layer_index(self, name):
        from .audit import DRAWN
        return self.layout.layer(*DRAWN[name])

    def own(self, name):
        """Our own shapes of a drawn layer: every cell but the npn13G2 PCell's, in top coordinates."""
        if name not in self._own:
            it = db.RecursiveShapeIterator(self.layout, self.top, self.layer_index(name))
            if self.npn_cells:
                it.unselect_cells(list(self.npn_cells))
            self._own[name] = db.Region(it).merged()
        return self._own[name]

    def _npns(self):
        """[{'nx', 'where', 'pads': {C/B/E: Region}}] of every npn13G2 PCell placed in the top cell."""
        out = []
        it = self.top.begin_instances_rec()
        while not it.at_end():
            cell = it.inst_cell()
            if cell.cell_index() in self.npn_cells:
                t = it.trans() * it.inst_trans()
                shapes = lambda num, dt: _shapes(self.layout, cell, num, dt)
                m1, m2 = shapes(*tech.METAL1), shapes(*tech.METAL2)
                pins1 = sorted(shapes(*tech.METAL1_PIN).each(), key=lambda p: p.bbox().center().y)
                pin2 = list(shapes(*tech.METAL2_PIN).each())
                if len(pins1) != 2 or len(pin2) != 1:
                    raise BadInput(f"{self.path}: the npn13G2 PCell {cell.name} has not two Metal1 pins and "
                                   "one Metal2 pin")
                pads = {"B": ("metal1", m1.interacting(db.Region(pins1[0]))),
                        "C": ("metal1", m1.interacting(db.Region(pins1[1]))),
                        "E": ("metal2", m2.interacting(db.Region(pin2[0])))}
                nx = shapes(*tech.EMWIND).merged().count()
                box = cell.bbox().transformed(t)
                out.append({"nx": nx, "where": (box.center().x, box.center().y), "current": 0.0,
                            "pads": {k: (layer, r.transformed(t)) for k, (layer, r) in pads.items()}})
            it.next()
        return out

    def _bodies(self):
        gat = db.Region(self.top.begin_shapes_rec(self.layer_index("gatpoly"))).merged()
        res = db.Region(self.top.begin_shapes_rec(self.layer_index("polyres"))).merged()
        nsd = db.Region(self.top.begin_shapes_rec(self.layout.layer(*tech.NSD))).merged()
        out = []
        poly = gat - res
        for body in (gat & res).merged().each():
            r = db.Region(body)
            kind = "rhigh" if not (r & nsd).is_empty() else "rppd"
            heads = [(self.stack.net("poly", _inner(h)), db.Region(h)) for h in poly.interacting(r).each()]
            out.append({"kind": kind, "polygon": body, "region": r, "heads": heads, "current": 0.0})
        return out

    # nets

    def nets_named(self, name):
        if self.circuit is None:
            return []
        return [n for n in self.circuit.each_net() if n.name == name]

    def labelled_nets(self):
        if self.circuit is None:
            return set()
        return {n.name for n in self.circuit.each_net() if n.name}

    def pin_points(self, name):
        """Points of the net's labels on a pin purpose (else on the text purpose), with their metal."""
        found = {"pin": [], "text": []}
        for metal, info in tech.METALS.items():
            for purpose in ("pin", "text"):
                it = self.top.begin_shapes_rec(self.layout.layer(*info[purpose]))
                while not it.at_end():
                    s = it.shape()
                    if s.is_text() and s.text.string == name:
                        p = it.trans() * s.text.trans.disp
                        found[purpose].append((metal, p))
                    it.next()
        return found["pin"] or found["text"]

    def net_shapes(self, net, layer):
        return self.stack.l2n.shapes_of_net(net, self.stack.layers[layer], True)

    def graph(self, net):
        """(nodes, edges) of one net."""
        nodes, edges = [], []
        metal_nodes = {}
        for metal in METAL_LIMITS:
            mine = (self.net_shapes(net, metal) & self.own(metal)).merged()
            metal_nodes[metal] = []
            for poly in mine.each():
                node = Node("metal", metal, poly, db.Region(poly))
                metal_nodes[metal].append(node)
                nodes.append(node)
        # npn pads of this net
        pad_nodes = {"metal1": [], "metal2": []}
        for unit in self.npns:
            for term, (layer, region) in unit["pads"].items():
                if (region & self.net_shapes(net, layer)).is_empty():
                    continue
                node = Node("pad", layer, None, region)
                node.weight[f"npn_{term.lower()}"] = 1.0
                node.device = unit
                pad_nodes[layer].append(node)
                nodes.append(node)
        # conductors under the contacts: diffusion and poly pieces
        lower_nodes = []
        gatpoly = db.Region(self.top.begin_shapes_rec(self.layer_index("gatpoly"))).merged()
        polyres = db.Region(self.top.begin_shapes_rec(self.layer_index("polyres"))).merged()
        gates = db.Region(self.top.begin_shapes_rec(self.layer_index("activ"))).merged() & (gatpoly - polyres)
        for layer in ("pdiff", "ndiff", "poly"):
            for poly in self.net_shapes(net, layer).merged().each():
                region = db.Region(poly)
                node = Node(layer, layer, poly, region)
                if layer == "poly":
                    for body in self.bodies:
                        if not region.interacting(body["region"]).is_empty():
                            node.weight["rppd"] = 1.0
                            node.device = body
                            break
                else:
                    n = 0
                    for g in gates.interacting(region).each():
                        key = self.stack.net("poly", _inner(g))
                        if key != net.cluster_id:
                            n += 1
                    if n:
                        node.weight["mos"] = float(n)
                lower_nodes.append(node)
                nodes.append(node)

        def find(candidates, region):
            return [c for c in candidates if not (c.region & region).is_empty()]

        # contacts
        cont = (self.net_shapes(net, "cont") & self.own("cont")).merged()
        self._clusters(cont, "cont", lower_nodes, metal_nodes["metal1"], edges, find)
        # vias; a pad is a lower or upper conductor on its metal
        for via, (lo, hi) in VIAS.items():
            cuts = (self.net_shapes(net, via) & self.own(via)).merged()
            lower = metal_nodes[lo] + pad_nodes.get(lo, [])
            upper = metal_nodes[hi] + pad_nodes.get(hi, [])
            self._clusters(cuts, via, lower, upper, edges, find)
        # our metal drawn onto a pad
        for layer, pads in pad_nodes.items():
            for pad in pads:
                for m in find(metal_nodes[layer], pad.region):
                    e = Edge(m, pad, None, 0, m.region & pad.region)
                    edges.append(e)
        for e in edges:
            e.a.edges.append(e)
            e.b.edges.append(e)
        return nodes, edges

    @staticmethod
    def _clusters(cuts, via, lower, upper, edges, find):
        """One edge for each pair of conductors that cuts join, holding all their cuts."""
        groups = {}
        for cut in cuts.each():
            r = db.Region(cut)
            los, his = find(lower, r), find(upper, r)
            if not los or not his:
                continue
            key = (id(los[0]), id(his[0]))
            if key not in groups:
                groups[key] = [los[0], his[0], [], db.Region()]
            groups[key][2].append((centre(r), cut_count(cut, via)))
            groups[key][3] += r
        for a, b, spots, region in groups.values():
            n = sum(k for _, k in spots)
            edges.append(Edge(a, b, via, n, region, [(p, k / n) for p, k in spots]))


def _inner(polygon):
    parts = polygon.decompose_trapezoids()
    return max(parts, key=lambda p: p.area()).bbox().center()


def _shapes(layout, cell, number, datatype):
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype == datatype:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


# --- currents on the graph --------------------------------------------------------------------------------

def bridges(nodes, edges):
    """Marks every edge that lies in a loop (edge.loop) by Tarjan's bridge search, iteratively."""
    index, low = {}, {}
    counter = [0]
    for start in nodes:
        if id(start) in index:
            continue
        index[id(start)] = low[id(start)] = counter[0]
        counter[0] += 1
        stack = [(start, None, iter(start.edges))]
        while stack:
            node, via_edge, it = stack[-1]
            advanced = False
            for e in it:
                if e is via_edge:
                    continue
                other = e.b if e.a is node else e.a
                if id(other) not in index:
                    index[id(other)] = low[id(other)] = counter[0]
                    counter[0] += 1
                    stack.append((other, e, iter(other.edges)))
                    advanced = True
                    break
                # an edge back to a node already found closes a loop
                e.loop = True
                low[id(node)] = min(low[id(node)], index[id(other)])
            if not advanced:
                stack.pop()
                if stack:
                    parent = stack[-1][0]
                    low[id(parent)] = min(low[id(parent)], low[id(node)])
                    if low[id(node)] <= index[id(parent)]:
                        via_edge.loop = True
                    # else: via_edge is a bridge
    for e in edges:
        if e.a is e.b:
            e.loop = True



# --- the current inside a piece ---------------------------------------------------------------------------

class Rect:
    """One rectangle of a piece. The current is followed along its long axis (axis 0 for x), between spots
    at the axial places of its taps and joints."""

    def __init__(self, box):
        self.box = box
        self.axis = 0 if box.width() >= box.height() else 1
        self.thickness = min(box.width(), box.height())
        self.low = box.left if self.axis == 0 else box.bottom
        self.high = box.right if self.axis == 0 else box.top
        self.spots = {}
        self.joints = []            # (link, side, (from, to) along the axis, sign of link.flow into here)
        self.links = []

    def spot(self, coordinate):
        if coordinate not in self.spots:
            self.spots[coordinate] = Spot(self)
        return self.spots[coordinate]

    def contains(self, point):
        b = self.box
        return b.left <= point[0] <= b.right and b.bottom <= point[1] <= b.top

    def distance(self, point):
        b = self.box
        dx = max(b.left - point[0], 0, point[0] - b.right)
        dy = max(b.bottom - point[1], 0, point[1] - b.top)
        return math.hypot(dx, dy)

    def place(self, edge):
        """(axial coordinate, side, span) of a shared edge on this rectangle: side 0 for an end, -1 or 1 for
        the lower or upper long side."""
        across, value, lo, hi = edge
        if across == self.axis:
            return value, 0, (value, value)
        lower = self.box.bottom if self.axis == 0 else self.box.left
        return (lo + hi) / 2, (-1 if value == lower else 1), (lo, hi)


class Spot:
    def __init__(self, rect):
        self.rect = rect
        self.edges = []
        self.current = 0.0          # the current that enters the piece here


class Link:
    """A stretch of a rectangle between two of its spots, or a joint between two rectangles."""

    def __init__(self, a, b, length=0):
        self.a, self.b, self.length = a, b, length
        self.loop = False
        self.flow = 0.0             # from a to b
        self.current = 0.0          # what it is held at
        self.end = False            # a joint that ends one of its rectangles


def merge_boxes(boxes):
    """Joins neighbours that share a whole side, until none is left."""
    boxes = list(boxes)
    joined = True
    while joined:
        joined = False
        for i, a in enumerate(boxes):
            for j in range(i + 1, len(boxes)):
                b = boxes[j]
                stacked = a.left == b.left and a.right == b.right and (a.top == b.bottom or b.top == a.bottom)
                beside = a.bottom == b.bottom and a.top == b.top and (a.right == b.left or b.right == a.left)
                if stacked or beside:
                    boxes[i] = a + b
                    del boxes[j]
                    joined = True
                    break
            if joined:
                break
    return boxes


def rectangles(polygon):
    """The boxes of a polygon, from its decomposition into horizontal or vertical trapezoids (whichever
    gives fewer after merging), or None when a part is not a rectangle (an edge at 45 degrees)."""
    best = None
    for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
        parts = polygon.decompose_trapezoids(mode)
        if not all(p.is_box() for p in parts):
            return None
        boxes = merge_boxes(p.bbox() for p in parts)
        if best is None or len(boxes) < len(best):
            best = boxes
    return best


def shared_edge(a, b):
    """(0, x, y from, y to) or (1, y, x from, x to) of the edge two boxes share, or None."""
    if a.right == b.left or a.left == b.right:
        lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
        if hi > lo:
            return 0, (a.right if a.right == b.left else a.left), lo, hi
    if a.top == b.bottom or a.bottom == b.top:
        lo, hi = max(a.left, b.left), min(a.right, b.right)
        if hi > lo:
            return 1, (a.top if a.top == b.bottom else a.bottom), lo, hi
    return None


def piece_figures(net_name, layer, polygon, taps, notes):
    """[(current, width nm, place)] of each rectangle of a piece whose taps [(point, current in)] balance,
    or None when the piece is not made of rectangles or its taps do not balance."""
    boxes = rectangles(polygon)
    scale = max([abs(c) for _, c in taps] + [1.0])
    if boxes is None or abs(sum(c for _, c in taps)) > EPS * scale:
        return None
    rects = [Rect(b) for b in boxes]

    # taps onto the rectangle they land on
    for point, current in taps:
        inside = [r for r in rects if r.contains(point)]
        r = inside[0] if inside else min(rects, key=lambda r: r.distance(point))
        r.spot(min(max(point[r.axis], r.low), r.high)).current += current

    # joints, then stretches
    links = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            edge = shared_edge(a.box, b.box)
            if edge is None:
                continue
            (ca, sa, wa), (cb, sb, wb) = a.place(edge), b.place(edge)
            link = Link(a.spot(ca), b.spot(cb), edge[3] - edge[2])
            link.end = sa == 0 or sb == 0
            a.joints.append((link, sa, wa, -1.0))
            b.joints.append((link, sb, wb, 1.0))
            links.append(link)
    for r in rects:
        if not r.spots:
            r.spot(r.low)
        places = sorted(r.spots)
        for lo, hi in zip(places, places[1:]):
            link = Link(r.spots[lo], r.spots[hi], r.thickness)
            r.links.append(link)
            links.append(link)
    spots = [s for r in rects for s in r.spots.values()]
    for link in links:
        link.a.edges.append(link)
        link.b.edges.append(link)
    bridges(spots, links)

    # loops: the spots that loops join, as one group each
    group = {id(s): id(s) for s in spots}

    def find(s):
        k = id(s)
        while group[k] != k:
            group[k] = group[group[k]]
            k = group[k]
        return k

    for link in links:
        if link.loop:
            group[find(link.a)] = find(link.b)
    members = {}
    for s in spots:
        members.setdefault(find(s), []).append(s)

    # the tree of groups joined by bridges, and the current through each bridge
    order = [find(spots[0])]
    above = {order[0]: None}
    k = 0
    while k < len(order):
        g = order[k]
        k += 1
        for s in members[g]:
            for link in s.edges:
                if link.loop:
                    continue
                other = find(link.b if link.a is s else link.a)
                if other not in above:
                    above[other] = (link, find(link.a) == g)
                    order.append(other)
    below = {g: sum(s.current for s in members[g]) for g in order}
    for g in reversed(order[1:]):
        link, a_above = above[g]
        parent = find(link.a if a_above else link.b)
        below[parent] += below[g]
        link.flow = -below[g] if a_above else below[g]
        link.current = abs(link.flow)

    # a loop carries current when current enters or leaves it at more than one spot
    for g, group_spots in members.items():
        loop_links = [link for s in group_spots for link in s.edges if link.loop]
        if not loop_links:
            continue
        net = []
        for s in group_spots:
            inflow = s.current
            for link in s.edges:
                if not link.loop:
                    inflow += -link.flow if link.a is s else link.flow
            net.append(inflow)
        through = sum(c for c in net if c > 0)
        if through <= EPS * scale:
            continue
        for link in loop_links:
            link.current = through
        where = centre(db.Region([s.rect.box for s in group_spots]))
        note = (f"{net_name}: a loop of its {layer} near {at(where)} carries current; each of its rectangles "
                f"is held at the {through:.4g} mA that enters the loop")
        if note not in notes:
            notes.append(note)

    figures = []
    for r in rects:
        candidates = [(max([stretch.current for stretch in r.links] + [0.0]), r.thickness)]
        # a joint is judged on the rectangle it ends, or on both when it lies along both
        candidates += [(link.current, link.length) for link, side, *_ in r.joints
                       if link.current > 0 and (side == 0 or not link.end)]
        if any(link.loop and link.current > 0 for link in r.links + [j for j, *_ in r.joints]):
            held = max(link.current for link in r.links + [j for j, *_ in r.joints])
            candidates.append((held, r.thickness))
        else:
            # current that enters on one long side and leaves on the other flows across the rectangle
            sides = {}
            for link, side, span, sign in r.joints:
                if side:
                    flow, lo, hi = sides.get(side, (0.0, span[0], span[1]))
                    sides[side] = (flow + sign * link.flow, min(lo, span[0]), max(hi, span[1]))
            if len(sides) == 2 and sides[-1][0] * sides[1][0] < 0:
                overlap = min(sides[-1][2], sides[1][2]) - max(sides[-1][1], sides[1][1])
                if overlap > 0:
                    candidates.append((min(abs(sides[-1][0]), abs(sides[1][0])), overlap))
        current, width = max(candidates, key=lambda c: (c[0] / metal_limit(layer, c[1]), -c[1]))
        figures.append((current, width, centre(db.Region(r.box))))
    return figures


class NetResult:
    def __init__(self, name):
        self.name = name
        self.items = []       # (kind, layer, width nm or cuts, current, limit, place, text)
        self.notes = []


def solve(net_name, nodes, edges, root, root_point, total):
    """Currents on every edge and piece of one net whose terminal currents (node.current) are set and whose
    current `total` enters at node root (at root_point). Returns (items, notes)."""
    bridges(nodes, edges)
    # spanning tree from the root, subtree sums
    parent = {id(root): None}
    order = [root]
    k = 0
    while k < len(order):
        node = order[k]
        k += 1
        for e in node.edges:
            other = e.b if e.a is node else e.a
            if id(other) not in parent:
                parent[id(other)] = e
                order.append(other)
    below = {id(n): n.current for n in order}
    for node in reversed(order[1:]):
        e = parent[id(node)]
        up = e.a if e.b is node else e.b
        below[id(up)] += below[id(node)]
        if not e.loop:
            e.current = below[id(node)]
    notes = []
    unreached = [n for n in nodes if id(n) not in parent]
    if total > 0 and any(e.loop for e in edges):
        notes.append(f"{net_name}: its pieces form a loop; every piece and via cluster of the loop is held at "
                     f"the net's whole {total:.4g} mA")
    if unreached and total > 0:
        notes.append(f"{net_name}: {len(unreached)} conductors are not reached from the pin; they are held at "
                     f"the net's whole current")
    for e in edges:
        if e.loop or id(e.a) not in parent:
            e.current = total
    items = []
    for node in nodes:
        if node.kind != "metal":
            continue
        figures = None
        if id(node) in parent and not any(e.loop for e in node.edges):
            # signed flows into the piece at its taps
            taps = []
            if node is root:
                taps.append((root_point, total))
            for e in node.edges:
                other = e.b if e.a is node else e.a
                sign = -1.0 if parent.get(id(other)) is e else 1.0     # out where other lies beyond this piece
                taps += [(p, sign * share * e.current) for p, share in e.spots]
            figures = piece_figures(net_name, node.layer, node.polygon, taps, notes)
            if figures is None:
                current = sum(c for _, c in taps if c > 0)
        else:
            current = total
        if figures is None:
            figures = [(current, least_width(node.polygon), centre(node.region))]
        for current, width, place in figures:
            items.append(("wire", node.layer, width, current, metal_limit(node.layer, width), place))
    for e in edges:
        if e.via is None:
            continue
        items.append(("via", e.via, e.cuts, e.current, e.cuts * VIA_LIMITS[e.via], centre(e.region)))
    return items, notes


# --- the check of one cell --------------------------------------------------------------------------------

class CellReport:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.fails = []
        self.wires = []        # (ratio, text)
        self.vias = []

    def out(self, text):
        self.lines.append(text)


def check_cell(path, cell, decl, currents):
    """CellReport of one GDS against its declaration; raises BadInput."""
    drawing = Drawing(path)
    if drawing.top.name != cell:
        raise BadInput(f"{path}: its top cell is {drawing.top.name}, not {cell}")
    labelled = drawing.labelled_nets()
    undeclared = sorted(labelled - set(decl))
    if undeclared:
        raise BadInput(f"{path}: the nets {', '.join(undeclared)} of {cell} have no line in the declaration")
    rep = CellReport(cell)
    all_zero = True
    done = set()
    chain = []                      # resistor bodies whose current is known, to follow beyond their heads

    def judge(name, nodes, edges, root, root_point, total):
        items, notes = solve(f"{cell}.{name}", nodes, edges, root, root_point, total)
        for note in notes:
            rep.out(f"note: {note}")
        report_items(rep, name, items)
        for n in nodes:
            if n.device is not None and n.current > 0:
                n.device["current"] = max(n.device["current"], n.current)
                if "heads" in n.device:
                    chain.append(n.device)

    for name in sorted(decl):
        branches = decl[name]
        nets = drawing.nets_named(name)
        if not nets:
            raise BadInput(f"{path}: the net {name} of the declaration is not in the drawing of {cell}")
        if len(nets) > 1:
            raise BadInput(f"{path}: the net {name} of {cell} is drawn in {len(nets)} pieces that do not join")
        net = nets[0]
        points = drawing.pin_points(name)
        if not points:
            raise BadInput(f"{path}: {cell}.{name}: no pin label")
        metal, point = points[0]
        total = sum(b.current(currents) for b in branches)
        if total > 0:
            all_zero = False
        nodes, edges = drawing.graph(net)
        shares = {}
        for b in branches:
            if not b.roles:
                continue
            weight = sum(n.weight.get(b.kind, 0.0) for n in nodes)
            if weight == 0:
                raise BadInput(f"{path}: {cell}.{name}: no terminal of kind {b.kind} on the net")
            shares[b.kind] = shares.get(b.kind, 0.0) + b.current(currents) / weight
        for n in nodes:
            n.current = sum(n.weight.get(k, 0.0) * v for k, v in shares.items())
        mark = db.Region(db.Box(point, point).enlarged(1, 1))
        pin = [n for n in nodes if n.kind == "metal" and n.layer == metal and not n.region.interacting(mark).is_empty()]
        if not pin:
            raise BadInput(f"{path}: {cell}.{name}: no metal of ours under its pin label at {at((point.x, point.y))}")
        roles = "; ".join((f"{b.factor:g} x " if b.factor != 1 else "") + f"({' + '.join(b.roles)}) over {b.kind}"
                          for b in branches if b.roles) or "no DC current"
        rep.out(f"{cell}.{name}: {total:.4g} mA, {roles}, from its pin at {at((point.x, point.y))}")
        judge(name, nodes, edges, pin[0], (point.x, point.y), total)
        done.add(net.cluster_id)

    # segment chains: the net beyond a body's other head, when no label names it, is followed from that head
    while chain:
        body = chain.pop(0)
        for key, region in body["heads"]:
            if key is None or key in done or drawing.stack.labelled(key):
                continue
            done.add(key)
            net = drawing.circuit.net_by_cluster_id(key)
            current = body["current"]
            where = centre(region)
            name = f"link at {at(where)}"
            nodes, edges = drawing.graph(net)
            entry = [n for n in nodes if n.kind == "poly" and not (n.region & region).is_empty()]
            exits = [n for n in nodes if "rppd" in n.weight and n not in entry]
            for n in nodes:
                n.current = current / len(exits) if n in exits else 0.0
            rep.out(f"{cell}.{name}: {current:.4g} mA from a resistor head to {len(exits)} more")
            judge(name, nodes, edges, entry[0], where, current)

    for body in drawing.bodies:
        box = body["polygon"].bbox()
        heads = body["heads"]
        if len(heads) >= 2:
            a, b = centre(heads[0][1]), centre(heads[1][1])
            along_x = abs(a[0] - b[0]) >= abs(a[1] - b[1])
        else:
            along_x = box.width() >= box.height()
        width = box.height() if along_x else box.width()
        limit = BODY_LIMITS[body["kind"]] * width * tech.DBU
        item(rep, f"{body['kind']} body", "body", width, body["current"], limit, centre(body["region"]),
             f"{body['kind']} body at {at(centre(body['region']))}: width {um(width)} um carries "
             f"{body['current']:.4g} mA, limit {limit:.4g} mA")
    for unit in drawing.npns:
        limit = NPN_ICMAX * unit["nx"]
        item(rep, "npn13G2", "npn", unit["nx"], unit["current"], limit, unit["where"],
             f"npn13G2 Nx={unit['nx']} at {at(unit['where'])}: {unit['current']:.4g} mA, limit {limit:.4g} mA")
    if all_zero:
        rep.out(f"{cell}: no DC current: every net passes with 0 mA")
    return rep


def item(rep, what, kind, size, current, limit, place, text, net=None, layer=None):
    ratio = current / limit if limit > 0 else (0.0 if current <= EPS else float("inf"))
    if current > limit + EPS:
        rep.fails.append(f"FAIL {rep.cell} {net or what} {layer or kind} at {at(place)}: {current:.4g} mA over "
                         f"its limit {limit:.4g} mA")
    if kind in ("body", "npn"):
        rep.out(text)
    return ratio


def report_items(rep, net, items):
    """One line per layer with its tightest piece, one per via kind with its tightest cluster; every
    violation as a FAIL line."""
    by = {}
    for it in items:
        kind, layer, size, current, limit, place = it
        ratio = current / limit if limit > 0 else 0.0
        if current > limit + EPS:
            what = f"{size} cuts" if kind == "via" else f"width {um(size)} um"
            rep.fails.append(f"FAIL {rep.cell} {net} {layer} at {at(place)}: {what} carries {current:.4g} mA, "
                             f"limit {limit:.4g} mA")
        key = (kind, layer)
        if key not in by or (ratio, -size) > (by[key][0], -by[key][1][2]):
            by[key] = (ratio, it)
    order = list(METAL_LIMITS) + ["cont"] + list(VIAS)
    for (kind, layer), (ratio, it) in sorted(by.items(), key=lambda kv: (kv[0][0] == "via", order.index(kv[0][1]))):
        _, _, size, current, limit, place = it
        if kind == "wire":
            text = (f"  {net} {layer}: tightest piece at {at(place)} width {um(size)} um carries "
                    f"{current:.4g} mA, limit {limit:.4g} mA ({100 * ratio:.0f}%)")
            rep.wires.append((ratio, f"{net} {layer} at {at(place)}, width {um(size)} um, {current:.4g} of "
                                     f"{limit:.4g} mA"))
        else:
            text = (f"  {net} {layer}: tightest cluster at {at(place)} of {size} cuts carries {current:.4g} mA, "
                    f"limit {limit:.4g} mA ({100 * ratio:.0f}%)")
            rep.vias.append((ratio, f"{net} {layer} at {at(place)}, {size} cuts, {current:.4g} of "
                                    f"{limit:.4g} mA"))
        rep.out(text)


# --- pending rows and the command -------------------------------------------------------------------------

def read_pending(path):
    """{cell: reason} of the rows `em:CELL reason` of the pending list."""
    out = {}
    try:
        with open(path) as f:
            for line in f:
                if line.startswith("em:"):
                    head, _, reason = line.partition(" ")
                    out[head[3:].strip()] = reason.strip()
    except OSError as err:
        raise BadInput(f"cannot read the pending list {path}: {err}") from err
    return out


def run(paths, decl_path, run_dir, pending_path=None, out=sys.stdout, err=sys.stderr):
    try:
        decls = read_declarations(decl_path)
        cells = []
        for path in paths:
            cell = os.path.splitext(os.path.basename(path))[0]
            if cell not in decls:
                raise BadInput(f"{path}: the cell {cell} has no declaration in {decl_path}")
            cells.append((path, cell))
        roles = sorted({r for d in decls.values() for bs in d.values() for b in bs for r in b.roles})
        currents = read_currents(run_dir, roles)
        pending = read_pending(pending_path) if pending_path else {}
        out.write(f"clump em: currents from {run_dir}, the greatest over {', '.join(CORNERS)} at "
                  f"ipdp = ipdn = 2 mA\n")
        for role in roles:
            value, corner = currents[role]
            out.write(f"  {role} = {value:.4g} mA ({corner})\n")
        out.write(HOT_NOTE + "\n")
        reports = [check_cell(path, cell, decls[cell], currents) for path, cell in cells]
    except BadInput as error:
        err.write(f"clump em: {error}\n")
        out.write("EM FAIL: the check could not run\n")
        return EXIT_BAD
    failed = []
    for rep in reports:
        for line in rep.lines:
            out.write(line + "\n")
        if rep.wires:
            out.write(f"{rep.cell}: tightest wire {max(rep.wires)[1]}\n")
        if rep.vias:
            out.write(f"{rep.cell}: tightest via {max(rep.vias)[1]}\n")
        for line in rep.fails:
            out.write(line + "\n")
        if rep.fails:
            failed.append(rep.cell)
    status = EXIT_FAIL if failed else EXIT_PASS
    if pending_path is None:
        out.write(f"EM {'FAIL' if failed else 'PASS'}\n")
        return status
    open_rows = [c for c in failed if c in pending]
    unlisted = [c for c in failed if c not in pending]
    met = [c for _, c in cells if c in pending and c not in failed]
    for c in open_rows:
        out.write(f"pending em:{c}: {pending[c]}\n")
    for c in unlisted:
        out.write(f"EM FAIL: {c} fails and signoff/pending holds no row em:{c}\n")
    for c in met:
        out.write(f"EM FAIL: {c} passes; remove its met row em:{c} from {pending_path}\n")
    if unlisted or met:
        return EXIT_FAIL
    out.write("EM OPEN\n" if open_rows else "EM PASS\n")
    return EXIT_PASS


def main(argv=None):
    p = argparse.ArgumentParser(prog="clump em", description=__doc__.split("\n\n")[0])
    p.add_argument("gds", nargs="+", help="a cell's GDS; its file name names the cell")
    p.add_argument("--decl", required=True, help="the declaration file (TOML)")
    p.add_argument("--run", required=True, help="the signoff run folder that holds spec/dc/")
    p.add_argument("--pending", help="the pending list whose em:CELL rows excuse a failing cell")
    a = p.parse_args(argv)
    return run(a.gds, a.decl, a.run, a.pending)


if __name__ == "__main__":
    sys.exit(main())
