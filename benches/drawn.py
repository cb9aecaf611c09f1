"""The TIS with its drawn cells as extracted, for a design run (`make drawn`; "clump: TIS design", section
"Q0 and R_F drawn for the input node").

    python3 benches/drawn.py BLOCK.spice OUT.spice EXTRACTED.spice ...

Each EXTRACTED file holds one cell's `.subckt` as `signoff extract` writes it; it replaces the subcircuit
of the same name in the block's netlist, its ports put in the schematic's order. npn13G2 wiring gets no
resistance in the extraction, so where tis_q0 is among them its base and emitter wiring is added as summed
by hand from the drawing (Q0_BASE_OHM, Q0_EMITTER_OHM). The copy is for `signoff sim ... --schematic` only.
"""

import re
import sys

import alloc

# tis_q0 as drawn, by hand: each side's bases from its pin (INP at the row's left end, INN at its right
# end), and each side's emitters to the point of the emitter strap that the differential current does not
# cross
Q0_BASE_OHM = (1.856, 1.931)
Q0_EMITTER_OHM = 0.185


class DrawnError(ValueError):
    pass


def _header(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise DrawnError(f"no .subckt {name}")
    return m, m.group(1).split()


def cell_name(extracted):
    names = re.findall(r"^\.subckt\s+(\S+)", extracted, re.M | re.I)
    if len(names) != 1:
        raise DrawnError(f"an extracted file must hold exactly one .subckt (found {len(names)})")
    return names[0]


def replace_cell(text, extracted):
    """The block netlist with the extracted cell in place of its schematic."""
    name = cell_name(extracted)
    try:
        start, end = alloc._subckt(text, name)
    except alloc.AllocError as err:
        raise DrawnError(f"the block's netlist has no .subckt {name}") from err
    _, want = _header(text[start:end], name)
    m, got = _header(extracted, name)
    if sorted(p.lower() for p in got) != sorted(p.lower() for p in want) or len(got) != len(want):
        raise DrawnError(f"{name}: extracted ports {' '.join(got)} are not the schematic's {' '.join(want)}")
    by_case = {p.lower(): p for p in got}
    cell = extracted[:m.start(1)] + " ".join(by_case[p.lower()] for p in want) + extracted[m.end(1):]
    try:
        start_x, end_x = alloc._subckt(cell, name)
    except alloc.AllocError as err:
        raise DrawnError(f"{name}: the extracted .subckt has no .ends") from err
    return text[:start] + cell[start_x:end_x].rstrip("\n") + "\n" + text[end:]


def drawn(text, extracted_texts):
    names = []
    for extracted in extracted_texts:
        names.append(cell_name(extracted))
        text = replace_cell(text, extracted)
    if "tis_q0" in names:
        try:
            text = alloc.add_q0_wiring(text, Q0_BASE_OHM, Q0_EMITTER_OHM, prefix="rdrawn")
        except alloc.AllocError as err:
            raise DrawnError(str(err)) from err
    return text


def main(argv):
    if len(argv) < 4:
        sys.stderr.write("usage: drawn.py BLOCK OUT EXTRACTED...\n")
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        extracted = []
        for path in argv[3:]:
            with open(path) as f:
                extracted.append(f.read())
        out = drawn(text, extracted)
    except (OSError, DrawnError) as err:
        sys.stderr.write(f"drawn: {err}\n")
        return 1
    with open(argv[2], "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
