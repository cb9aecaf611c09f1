"""What every primitive shares: the placed result with its pins, net renaming, and the properties that
declare each matched group to the audit (`clump check`)."""

import hashlib
import math
import re

import klayout.db as db

from .. import route
from ..pattern import ParamError

# GDS property keys (integers, as GDS stores them) written on every unit instance. GDS keeps properties on
# elements only, so a property set on the cell itself would be lost in the file: each unit carries the whole
# declaration of its group instead.
PROP_GROUP = 1        # "A", "B", ... or "D" for a dummy
PROP_PATTERN = 2      # the whole pattern as placed, dummies included, rows top first ("DABBAD")
PROP_RING = 3         # "ptap", "ntap" or "none"
PROP_SHIELD = 4       # "none", or the metal and the shield's form: "metal3 track", "metal1 plate"

# The most dummies at each end of a row that a primitive draws (the TIS's arrays hold 1 or 2)
MAX_DUMMIES = 16


def declare(inst, letter, pattern, ring="none", shield="none"):
    """Write the group's declaration on one unit instance."""
    inst.set_property(PROP_GROUP, letter)
    inst.set_property(PROP_PATTERN, "/".join(pattern.rows))
    inst.set_property(PROP_RING, ring)
    inst.set_property(PROP_SHIELD, shield)


# A default name is made of these characters only: a valid GDS cell name, SPICE subcircuit name and file name
_NAME_CHARS = re.compile(r"^[A-Za-z0-9_]+$")


def name_value(value):
    """One parameter as it is written in a default name: a whole number as it is, any other number to 12
    significant digits (which drops float noise such as 0.30000000000000004) with '.' written 'p' and an
    exponent's '-' written 'm' (1.5 -> 1p5, 2.0 -> 2, 2.5e-07 -> 2p5em07), a list or tuple joined by 'x'
    ((1, 4) -> 1x4), a string as it is (it must already be a plain name, as every validated parameter is).
    ValueError for anything else, a negative number included."""
    if isinstance(value, (list, tuple)):
        text = "x".join(name_value(v) for v in value)
    elif isinstance(value, bool):
        text = "1" if value else "0"
    elif isinstance(value, int):
        text = str(value)
    elif isinstance(value, float):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{value!r} can't enter a cell name (a finite number of 0 or more)")
        text = f"{value:.12g}".replace("e+", "e").replace("e-", "em").replace(".", "p")
    else:
        text = str(value)
    if not _NAME_CHARS.match(text):
        raise ValueError(f"{value!r} can't enter a cell name (letters, digits and _ only)")
    return text


def nets_digest(renamed):
    """A short digest of a renaming of the drawn labels ({default name: label}), or '' when none differs from
    its default. The digest is of the exact text, so labels that differ in case only give different digests."""
    pairs = sorted((k, v) for k, v in renamed.items() if k != v)
    if not pairs:
        return ""
    text = ",".join(f"{k}={v}" for k, v in pairs)
    return hashlib.sha1(text.encode()).hexdigest()[:8]


def default_name(kind, prim, fields, renamed=None):
    """The default name of a primitive's cell, of the GDS file that the command line writes and of its SPICE
    subcircuit: kind, then every parameter that changes what the primitive draws, joined by '_'. `fields` is
    the primitive's own list of (tag, attribute) pairs, one for each such parameter, written tag + value
    (name_value); an attribute may name an attribute's attribute ("unit.nx"). Renamed nets change the pins'
    labels, so a renaming adds 'n' and its digest (nets_digest) at the end: res_rppd_AB_s2_..._n3f2a9c10.

    A parameter added to a primitive later is added to its list, and so to its name, in one line."""
    parts = [kind]
    for tag, attr in fields:
        value = prim
        for step in attr.split("."):
            value = getattr(value, step)
        parts.append(tag + name_value(value))
    digest = nets_digest(renamed or {})
    if digest:
        parts.append("n" + digest)
    return "_".join(parts)


class Placed:
    """A placed primitive: its cell, the instance in the parent, and its pins (net -> (metal, box)),
    the boxes in the parent's coordinates."""

    def __init__(self, cell, instance, pins):
        self.cell = cell
        self.instance = instance
        self.pins = pins

    def __repr__(self):
        return f"Placed({self.cell.name}, pins={sorted(self.pins)})"


def parse_nets(text, known):
    """'CA=CP,E=VCM' -> {'CA': 'CP', 'E': 'VCM'}; each left name must be one of `known`."""
    out = {}
    if not text:
        return out
    for item in text.split(","):
        old, sep, new = item.partition("=")
        old, new = old.strip(), new.strip()
        if not sep or not old or not new or not new.replace("_", "").isalnum():
            raise ParamError("--nets", f"{item!r} is not OLD=NEW with a plain net name")
        if old not in known:
            raise ParamError("--nets", f"{old!r} is not a net of this primitive ({', '.join(sorted(known))})")
        out[old] = new
    # SPICE, Magic and netgen read net names without case: CA=e beside the port E joins two nets
    final = [out.get(k, k).casefold() for k in known]
    if len(set(final)) != len(final):
        raise ParamError("--nets", f"{text!r} joins two nets under one name (net names are compared without case)")
    return out


def inner_nets(ports, wanted):
    """{wanted name: name} for a subcircuit's inner nets: each wanted name, or, where a port or an earlier
    inner net holds it in any case, the name with _2, _3 ... added. SPICE reads names without case, so no
    two names of a subcircuit may be equal when case is ignored."""
    taken = {p.casefold() for p in ports}
    out = {}
    for name in wanted:
        pick, k = name, 1
        while pick.casefold() in taken:
            k += 1
            pick = f"{name}_{k}"
        taken.add(pick.casefold())
        out[name] = pick
    return out


def finish(layout, cell, pins, nets, at, parent):
    """Label the pins under their final names, place the cell in `parent` at `at` (um) and return Placed."""
    named = {}
    for net, (metal, b) in pins.items():
        name = nets.get(net, net)
        route.pin(layout, cell, metal, b, name)
        named[name] = (metal, b)
    if parent is None:
        tops = [c for c in layout.top_cells() if c.cell_index() != cell.cell_index()]
        parent = tops[0] if tops else None
    inst = None
    if parent is not None:
        x, y = at
        t = db.Trans(int(round(x * 1000)), int(round(y * 1000)))
        inst = parent.insert(db.CellInstArray(cell.cell_index(), t))
        named = {n: (m, b.transformed(t)) for n, (m, b) in named.items()}
    return Placed(cell, inst, named)
