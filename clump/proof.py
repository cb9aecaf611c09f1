"""The proof of clump's own devices against the kit's PCells, one device kind at a time.

Every size of a kind is drawn as a row of one top cell, our own device on the left and the kit's PCell of
the same parameters on the right, with a label on each piece of its terminal metal (Metal1, or Metal5 and
TopMetal1 for a MIM capacitor) that names its row and side. The kit's KLayout LVS deck extracts the cell
once, and we match each device to its row through those labels rather than through the netlist's order.
Both devices of a row must agree on class, W, L and finger count (w, l and b for a resistor, w and l for a
capacitor).
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .devices.cmim import Cmim
from .devices.mos import Mos
from .devices.npn import KitError, kit_root, load_library
from .devices.rppd import Rppd

EXIT_DIFFERENT = 1
EXIT_CANNOT_RUN = 2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "cases", "proof_sizes.csv")
GAP = 10000                 # nm between rows and between the two columns
SIDES = ("own", "kit")
LABEL = re.compile(r"^r(\d+)_(own|kit)_(\d+)$")


class CannotRun(RuntimeError):
    """The proof can't be carried out: a tool, the deck, the table or the extraction failed."""


@dataclass
class Row:
    kind: str
    index: int              # 1, 2, ... within its kind, in table order
    w: float                # um
    l: float
    ng: int
    b: int
    size: str
    miss: str

    def __str__(self):
        family = KINDS[self.kind].family
        extra = {"res": f" b={self.b}", "mos": f" ng={self.ng}", "cap": ""}[family]
        return f"w={self.w:.12g} l={self.l:.12g}{extra}"


# Metal and label layers of the terminals
METAL1_LABELS = ((tech.METAL1, tech.METAL1_TEXT),)
PLATE_LABELS = ((tech.METAL5, tech.METAL5_TEXT), (tech.TOPMETAL1, tech.TOPMETAL1_TEXT))


@dataclass
class Kind:
    pcell: str
    family: str             # mos, res or cap
    labels: tuple = METAL1_LABELS

    def pcell_params(self, row):
        params = {"w": f"{row.w:.12g}u", "l": f"{row.l:.12g}u"}
        if self.family == "res":
            params["b"] = str(row.b)
        elif self.family == "mos":
            params["ng"] = str(row.ng)
        return params


KINDS = {
    "rppd": Kind(pcell="rppd", family="res"),
    "sg13_lv_nmos": Kind(pcell="nmos", family="mos"),
    "sg13_lv_pmos": Kind(pcell="pmos", family="mos"),
    "sg13_hv_nmos": Kind(pcell="nmosHV", family="mos"),
    "sg13_hv_pmos": Kind(pcell="pmosHV", family="mos"),
    "cap_cmim": Kind(pcell="cmim", family="cap", labels=PLATE_LABELS),
}


def draw_own(layout, row):
    """Our own device of the row's size."""
    if row.kind == "rppd":
        if row.b != 0:
            raise ValueError("our rppd is drawn straight only (b = 0)")
        return Rppd(w_um=row.w, l_um=row.l).draw(layout)
    if row.kind == "cap_cmim":
        return Cmim(w_um=row.w, l_um=row.l).draw(layout)
    return Mos(row.kind, w_um=row.w, l_um=row.l, ng=row.ng).draw(layout)


# Table

def read_table(path, kind=None):
    """The rows of the size table at path (of one kind if given), or CannotRun naming the bad line."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as err:
        raise CannotRun(f"size table: {err}") from err
    needed = {"kind", "w_um", "l_um", "ng", "b", "size", "miss"}
    if not lines or not needed <= set(lines[0]):
        raise CannotRun(f"size table {path}: needs the columns {', '.join(sorted(needed))}")
    rows = []
    count = {}
    for number, line in enumerate(lines, start=2):
        name = line["kind"].strip()
        if name not in KINDS:
            raise CannotRun(f"size table {path}, line {number}: no kind {name!r}; kinds are {', '.join(KINDS)}")
        try:
            w, l = float(line["w_um"]), float(line["l_um"])
            ng = int(line["ng"] or 1)
            b = int(line["b"] or 0)
        except ValueError as err:
            raise CannotRun(f"size table {path}, line {number}: {err}") from err
        if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0 and ng >= 1 and b >= 0):
            raise CannotRun(f"size table {path}, line {number}: w and l must be positive, ng 1 or more, b 0 or more")
        count[name] = count.get(name, 0) + 1
        if kind is None or name == kind:
            rows.append(Row(name, count[name], w, l, ng, b, line["size"].strip(), (line["miss"] or "").strip()))
    return rows


# Layout

def _label_point(polygon):
    for part in polygon.decompose_trapezoids():
        centre = part.bbox().center()
        if polygon.inside(centre):
            return centre
    raise ValueError(f"no point inside the polygon {polygon}")


def build(layout, rows, draw=draw_own):
    """The top cell of one kind: per row, own device left, kit PCell right, every terminal metal piece labelled.

    Returns the top cell and {(row index, side): reason} for every device that could not be drawn.
    """
    kind = KINDS[rows[0].kind]
    load_library()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(f"proof_{rows[0].kind}")
    labels = [(layout.layer(*metal), layout.layer(*text)) for metal, text in kind.labels]

    cells = {}
    failed = {}
    for row in rows:
        try:
            cells[row.index, "own"] = draw(layout, row)
        except (ValueError, KitError) as err:
            failed[row.index, "own"] = str(err)
        try:
            pcell = layout.create_cell(kind.pcell, "SG13_dev", kind.pcell_params(row))
            if pcell is None or pcell.bbox().empty():
                raise ValueError(f"the kit's {kind.pcell} PCell drew nothing")
            cells[row.index, "kit"] = pcell
        except Exception as err:  # the kit's PCell code raises whatever it likes
            failed[row.index, "kit"] = str(err)

    # Columns and rows from the largest cells, so no two devices' implants or wells come near.
    own_width = max((c.bbox().width() for (_, side), c in cells.items() if side == "own"), default=0)
    y = 0
    for row in rows:
        pair = [cells.get((row.index, side)) for side in SIDES]
        x = 0
        for side, cell in zip(SIDES, pair):
            if cell is not None:
                box = cell.bbox()
                place = db.Trans(x - box.left, y - box.bottom)
                top.insert(db.CellInstArray(cell.cell_index(), place))
                number = 0
                for metal, text in labels:
                    for polygon in db.Region(cell.begin_shapes_rec(metal)).merged().each():
                        point = place * _label_point(polygon)
                        top.shapes(text).insert(db.Text(f"r{row.index}_{side}_{number}", point.x, point.y))
                        number += 1
            x = own_width + GAP
        y += max((c.bbox().height() for c in pair if c is not None), default=0) + GAP
    return top, failed


# Deck

def deck_path():
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def run_deck(gds, topcell, run_dir):
    """Extract topcell of gds with the kit's LVS deck; the netlist's path and the run time in seconds.

    The deck runs `klayout -b` and imports klayout.db, so it needs the klayout binary on PATH and a Python
    with the klayout module; ours has it.
    """
    if shutil.which("klayout") is None:
        raise CannotRun("klayout is not on PATH; the kit's LVS deck runs `klayout -b`")
    try:
        deck = deck_path()
    except KitError as err:
        raise CannotRun(str(err)) from err
    if not os.path.isfile(deck):
        raise CannotRun(f"the kit's LVS deck is missing: {deck}")

    # Clear the last run first, so a stale netlist is never read as this one.
    out = os.path.join(run_dir, "deck")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    netlist = os.path.join(out, os.path.splitext(os.path.basename(gds))[0] + "_extracted.cir")
    log = os.path.join(run_dir, "deck.log")

    # No simplification: fingers stay one device each, so we count them, and nothing is combined or purged.
    command = [sys.executable, deck, f"--layout={gds}", f"--topcell={topcell}", "--run_mode=deep", "--net_only",
               "--no_simplify", f"--run_dir={out}"]
    start = time.monotonic()
    with open(log, "w") as file:
        done = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise CannotRun(f"the kit's LVS deck failed with exit status {done.returncode}; see {log}")
    if not os.path.isfile(netlist):
        raise CannotRun(f"the kit's LVS deck wrote no netlist {netlist}; see {log}")
    return netlist, seconds


# Extracted netlist

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
       "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def _value(text):
    m = _NUMBER.match(text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)    # lower-case name: value in SI units

    def um(self, name):
        return self.params[name] * 1e6


def read_netlist(path, topcell):
    """Every device under topcell of the deck's SPICE netlist, flattened, with top-level net names kept.

    Any line that this reader does not know raises CannotRun, as does a missing file or subcircuit.
    """
    try:
        with open(path) as file:
            text = file.read()
    except OSError as err:
        raise CannotRun(f"extracted netlist: {err}") from err

    # Logical lines
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CannotRun(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    # Subcircuits
    circuits = {}
    current = None
    for number, line in lines:
        tokens = line.split()
        head = tokens[0].upper()
        where = f"{path}:{number}"
        if head == ".SUBCKT":
            if current is not None or len(tokens) < 2:
                raise CannotRun(f"{where}: .SUBCKT inside a subcircuit or without a name")
            current = _unescape(tokens[1])
            if current in circuits:
                raise CannotRun(f"{where}: subcircuit {current} twice")
            circuits[current] = ([_unescape(t) for t in tokens[2:]], [])
        elif head == ".ENDS":
            if current is None:
                raise CannotRun(f"{where}: .ENDS outside a subcircuit")
            current = None
        elif head == ".END" and current is None:
            break
        elif head[0] in "MRCDQX" and current is not None:
            circuits[current][1].append(_element(tokens, where))
        else:
            raise CannotRun(f"{where}: not a line of the deck's netlist: {line[:80]}")
    if current is not None:
        raise CannotRun(f"{path}: subcircuit {current} has no .ENDS")
    if topcell not in circuits:
        raise CannotRun(f"{path}: no subcircuit {topcell}")

    devices = []

    def expand(name, nets, path_name, depth):
        pins, elements = circuits[name]
        if len(pins) != len(nets):
            raise CannotRun(f"{path}: {path_name or name} connects {len(nets)} nets to {len(pins)} pins of {name}")
        if depth > 64:
            raise CannotRun(f"{path}: subcircuit {name} nests too deep")
        outer = dict(zip(pins, nets))

        def net(local):
            return outer.get(local, f"{path_name}/{local}" if path_name else local)

        for element in elements:
            if element.model is None:
                if element.nets[-1] not in circuits:
                    raise CannotRun(f"{path}: {element.name} calls {element.nets[-1]}, which is not in the netlist")
                expand(element.nets[-1], [net(n) for n in element.nets[:-1]], f"{path_name}/{element.name}",
                       depth + 1)
            else:
                devices.append(Device(f"{path_name}/{element.name}", element.model,
                                      [net(n) for n in element.nets], element.params))

    expand(topcell, [], "", 0)
    return devices


def _element(tokens, where):
    """One device or call line: a Device whose model is None for a subcircuit call (its last net the callee)."""
    name = _unescape(tokens[0])
    first = next((k for k, t in enumerate(tokens) if "=" in t), len(tokens))
    words, pairs = tokens[1:first], tokens[first:]
    if any("=" not in t for t in pairs):
        raise CannotRun(f"{where}: a net or model after the parameters: {' '.join(tokens)[:80]}")
    if tokens[0][0].upper() == "X":
        if pairs or not words:
            raise CannotRun(f"{where}: a call with parameters or no subcircuit: {' '.join(tokens)[:80]}")
        return Device(name, None, [_unescape(w) for w in words])
    if len(words) < 3 or not pairs:
        raise CannotRun(f"{where}: a device line without nets, model and parameters: {' '.join(tokens)[:80]}")
    params = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        try:
            params[key.lower()] = _value(text)
        except ValueError:
            raise CannotRun(f"{where}: parameter {key} is not a number: {text}") from None
    return Device(name, words[-1], [_unescape(w) for w in words[:-1]], params)


# Matching and comparing

def twins(devices):
    """{(row index, side): [devices]} from the labels on each device's nets."""
    out = {}
    for device in devices:
        owners = set()
        for net in device.nets:
            for label in net.split("|"):
                m = LABEL.match(label)
                if m:
                    owners.add((int(m.group(1)), m.group(2)))
        if not owners:
            raise CannotRun(f"device {device.name} ({device.model}) touches no labelled Metal1; its row is unknown")
        if len(owners) > 1:
            names = ", ".join(f"row {r} {s}" for r, s in sorted(owners))
            raise CannotRun(f"device {device.name} ({device.model}) joins {names}")
        out.setdefault(owners.pop(), []).append(device)
    return out


def _fmt(value):
    return f"{round(value, 4):g}"


def _values(devices, name, where):
    try:
        return "/".join(sorted({_fmt(d.um(name) if name in ("w", "l") else d.params[name]) for d in devices}))
    except KeyError:
        raise CannotRun(f"{where}: a device has no parameter {name}") from None


def measure(kind, devices, where):
    """What the extraction says of one side of a pair, as {quantity: text}."""
    found = {"class": "/".join(sorted({d.model for d in devices}))}
    family = KINDS[kind].family
    if family in ("res", "cap"):
        found["devices"] = str(len(devices))
        for name in ("w", "l", "b") if family == "res" else ("w", "l"):
            found[name] = _values(devices, name, where)
    else:
        found["ng"] = str(len(devices))
        try:
            found["w"] = _fmt(sum(d.um("w") for d in devices))
        except KeyError:
            raise CannotRun(f"{where}: a device has no parameter W") from None
        found["l"] = _values(devices, "l", where)
    return found


@dataclass
class Outcome:
    code: int
    report: list            # lines for stdout
    differences: list      # one line per difference that is not a listed miss
    seconds: float = 0.0


def compare(rows, devices, failed=None, seconds=0.0):
    """Hold every pair of rows to the extracted devices. CannotRun if a device can't be placed in a row."""
    failed = failed or {}
    kind = rows[0].kind
    found = twins(devices)
    known = {(row.index, side) for row in rows for side in SIDES}
    stray = sorted(set(found) - known)
    if stray:
        raise CannotRun(f"the extraction has devices on row {stray[0][0]} {stray[0][1]}, which the table lacks")

    report, differences = [], []
    agree = listed = 0
    for row in rows:
        head = f"{kind} row {row.index} ({row}, {row.size})"
        sides = {}
        lines = []
        for side in SIDES:
            if (row.index, side) in failed:
                lines.append(f"{head}: {side} not drawn: {failed[row.index, side]}")
            elif (row.index, side) not in found:
                if not row.miss:
                    raise CannotRun(f"{head}: no {side} device in the extraction")
                lines.append(f"{head}: no {side} device in the extraction")
            else:
                sides[side] = measure(kind, found[row.index, side], head)
        if len(sides) == 2:
            own, kit = sides["own"], sides["kit"]
            lines += [f"{head}: {q} own {own[q]}, kit {kit[q]}" for q in own if own[q] != kit[q]]
        text = " | ".join(f"{side} " + " ".join(f"{q}={v}" for q, v in sides[side].items()) if side in sides
                          else f"{side} -" for side in SIDES)
        if not lines:
            agree += 1
            verdict = "agree" + (f" (listed as a miss: {row.miss}; take it off the list)" if row.miss else "")
        elif row.miss:
            listed += 1
            verdict = f"listed miss: {row.miss}"
        else:
            verdict = "DIFFER"
            differences += lines
        report.append(f"{head}: {text}: {verdict}")
        if row.miss:
            report += [f"    {line}" for line in lines]

    report.append(f"proof {kind}: {len(rows)} pairs, {agree} agree, {listed} listed misses, "
                  f"{len(differences)} differences; deck run {seconds:.1f} s")
    return Outcome(EXIT_DIFFERENT if differences else 0, report, differences, seconds)


# Whole runs

def run(kind, rows, run_dir, draw=draw_own):
    """Build, extract once and compare one kind. CannotRun when the proof can't be carried out."""
    if not rows:
        raise CannotRun(f"the size table has no row of kind {kind}")
    os.makedirs(run_dir, exist_ok=True)
    layout = db.Layout()
    try:
        top, failed = build(layout, rows, draw)
    except KitError as err:
        raise CannotRun(str(err)) from err
    gds = os.path.join(run_dir, f"{top.name}.gds")
    layout.write(gds)
    netlist, seconds = run_deck(gds, top.name, run_dir)
    return compare(rows, read_netlist(netlist, top.name), failed, seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m clump.proof",
        description="Hold every own device of one kind to the kit's PCell of the same size, through the kit's "
                    "LVS deck. Exit 0: every pair agrees or is a listed miss; 1: a pair differs; 2: the proof "
                    "could not be carried out.")
    parser.add_argument("kind", help=", ".join(KINDS))
    parser.add_argument("--run-dir", help="where the layout and the deck's output go (build/proof/KIND)")
    parser.add_argument("--table", default=TABLE, help="the size table (tests/cases/proof_sizes.csv)")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="compare this netlist, extracted earlier, instead of building and running the deck")
    args = parser.parse_args(argv)
    prog = f"proof {args.kind}"
    if args.kind not in KINDS:
        sys.stderr.write(f"{prog}: no kind {args.kind!r}; kinds are {', '.join(KINDS)}\n")
        return EXIT_CANNOT_RUN

    run_dir = args.run_dir or os.path.join("build", "proof", args.kind)
    try:
        rows = read_table(args.table, args.kind)
        if args.extracted:
            if not rows:
                raise CannotRun(f"the size table has no row of kind {args.kind}")
            outcome = compare(rows, read_netlist(args.extracted, f"proof_{args.kind}"))
        else:
            outcome = run(args.kind, rows, run_dir)
    except CannotRun as err:
        sys.stderr.write(f"{prog}: {err}\n")
        return EXIT_CANNOT_RUN

    text = "\n".join(outcome.report) + "\n"
    sys.stdout.write(text)
    if not args.extracted:
        with open(os.path.join(run_dir, "pairs.txt"), "w") as file:
            file.write(text)
    for line in outcome.differences:
        sys.stderr.write(f"{prog}: {line}\n")
    return outcome.code


if __name__ == "__main__":
    sys.exit(main())
