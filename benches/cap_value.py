"""A MIM capacitor's value from its drawn plates by hand, against the same capacitor in an extracted netlist.

    python3 benches/cap_value.py GDS CELL NETLIST PLUS MINUS

The hand figure is the kit's cap_cmim at tt (1.5 fF/um^2 of plate and 40 aF/um of its edge) over the MIM
plates drawn in CELL that lie between PLUS and MINUS, read from the GDS; the extracted figure is the same
formula over the w and l of every cap_cmim that the netlist puts between the two nets, plus the wiring
capacitance that the extraction writes between them. Net pieces that the extractor joins with R elements
count as one net. Prints area, edge, wiring and both totals in fF; exit 0 when they agree within
TOLERANCE, 1 when they do not, 2 for input that can't be read.
"""

import re
import sys

import tisnet

CAREA = 1.5e-15          # F/um^2, cap_carea at tt
CPERIM = 40e-18          # F/um, the model's CJSW
TOLERANCE = 0.10
MIM = (36, 0)


class CapError(ValueError):
    pass


def hand(w_um, l_um):
    return CAREA * w_um * l_um + CPERIM * 2 * (w_um + l_um)


def drawn_plates(gds_path, cell_name):
    """[(w um, l um)] of every MIM shape in the cell and below it."""
    import klayout.db as db

    from clump import gds
    try:
        layout = gds.read_gds(gds_path)
    except gds.ReadError as err:
        raise CapError(str(err)) from err
    cell = layout.cell(cell_name)
    if cell is None:
        raise CapError(f"{gds_path} has no cell {cell_name}")
    region = db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged()
    plates = []
    for poly in region.each():
        box = poly.bbox()
        if not poly.is_box():
            raise CapError(f"a MIM shape of {cell_name} is not a rectangle: {poly}")
        plates.append((box.width() * layout.dbu, box.height() * layout.dbu))
    return plates


def _value(text):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise CapError(f"unreadable value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if m.group(2) not in scale:
        raise CapError(f"unreadable unit in {text!r}")
    return float(m.group(1)) * scale[m.group(2)]


def parse(text):
    """(devices [(a, b, w um, l um)], caps [(a, b, F)], joins [(a, b)]) of the netlist's element lines."""
    devices, caps, joins = [], [], []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].lower().startswith((".subckt", ".ends")):
            continue
        name = tok[0].lower()
        if name.startswith("x") and "cap_cmim" in (t.lower() for t in tok):
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            if "w" not in params or "l" not in params or len(tok) < 4:
                raise CapError(f"a cap_cmim without w and l: {line.strip()}")
            devices.append((tok[1], tok[2], _value(params["w"]) * 1e6, _value(params["l"]) * 1e6))
        elif name.startswith("c") and len(tok) >= 4:
            caps.append((tok[1], tok[2], _value(tok[3])))
        elif name.startswith("r") and len(tok) >= 4:
            joins.append((tok[1], tok[2]))
        elif name.startswith(("x", "c", "r")):
            raise CapError(f"unreadable element line: {line.strip()}")
    return devices, caps, joins


def extracted(text, plus, minus):
    """(area and edge F, wiring F, [(w, l)]) of the capacitor between nets plus and minus."""
    devices, caps, joins = parse(text)
    nets = tisnet.Nets((a.lower(), b.lower()) for a, b in joins)

    def find(n):
        return nets.find(n.lower())

    ends = {find(plus), find(minus)}
    if len(ends) != 2:
        raise CapError(f"{plus} and {minus} are one net in the netlist")
    mine = [(w, l) for a, b, w, l in devices if {find(a), find(b)} == ends]
    if not mine:
        raise CapError(f"no cap_cmim between {plus} and {minus}")
    wiring = sum(c for a, b, c in caps if {find(a), find(b)} == ends)
    return sum(hand(w, l) for w, l in mine), wiring, mine


def main(argv):
    if len(argv) != 6:
        sys.stderr.write("usage: cap_value.py GDS CELL NETLIST PLUS MINUS\n")
        return 2
    gds_path, cell, netlist, plus, minus = argv[1:]
    try:
        with open(netlist) as f:
            text = f.read()
        plates = drawn_plates(gds_path, cell)
        model, wiring, devices = extracted(text, plus, minus)
    except (OSError, CapError) as err:
        sys.stderr.write(f"cap_value: {err}\n")
        return 2
    # the drawn plates of this capacitor: those of the sizes that the netlist gives it
    sizes = sorted(devices)
    drawn = sorted(p for p in plates if any(abs(p[0] - w) < 1e-6 and abs(p[1] - l) < 1e-6 for w, l in sizes))
    by_hand = sum(hand(w, l) for w, l in drawn[:len(sizes)])
    area = sum(CAREA * w * l for w, l in drawn[:len(sizes)])
    total = model + wiring
    print(f"{plus}-{minus}_area_ff = {area * 1e15:.4f}")
    print(f"{plus}-{minus}_edge_ff = {(by_hand - area) * 1e15:.4f}")
    print(f"{plus}-{minus}_wiring_ff = {wiring * 1e15:.4f}")
    print(f"{plus}-{minus}_hand_ff = {by_hand * 1e15:.4f}")
    print(f"{plus}-{minus}_extracted_ff = {total * 1e15:.4f}")
    if len(drawn) < len(sizes) or abs(total - by_hand) > TOLERANCE * by_hand:
        sys.stderr.write(f"cap_value: {plus}-{minus}: extracted {total * 1e15:.4g} fF against "
                         f"{by_hand * 1e15:.4g} fF by hand from the drawn plates (within {TOLERANCE:.0%})\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
