"""The layout allocation of the TIS: the parasitics that the drawn block may add to each budgeted net, put
into a copy of the block's schematic netlist for a design run (`make alloc`; "clump: TIS design", section
"The layout allocation").

    python3 benches/alloc.py build/netlists/tis.spice OUT.spice

Capacitors go into `.subckt tis` between the block's nets. The npn13G2 wiring resistances go into
`.subckt tis_q0`: each side's bases reach INP (INN) through one resistor, and each side's emitters reach
VCM through one, so a side's two units share them as they share their drawn tracks. Every value is a
share of the allocation table below, the same on both sides. The copy is for `signoff sim ... --schematic`
only; nothing signed off reads it.
"""

import re
import sys

import tisnet

# capacitances in F: (element, node a, node b, value)
CAPACITORS = [
    ("calloc_inp", "INP", "VSS", 10e-15),
    ("calloc_inn", "INN", "VSS", 10e-15),
    ("calloc_in", "INP", "INN", 1e-15),
    ("calloc_xpn", "OUTP", "INN", 0.5e-15),
    ("calloc_xnp", "OUTN", "INP", 0.5e-15),
    ("calloc_rc1p", "xp", "VSS", 10e-15),
    ("calloc_rc1n", "xn", "VSS", 10e-15),
    ("calloc_outp", "OUTP", "VSS", 15e-15),
    ("calloc_outn", "OUTN", "VSS", 15e-15),
]

# npn13G2 wiring of Q0 in Ohm: each side's base track and emitter track
Q0_BASE_OHM = 2.0
Q0_EMITTER_OHM = 0.5


class AllocError(ValueError):
    pass


def _subckt(text, name):
    """(start, end) of `.subckt NAME ... .ends` in text, the .ends line included."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not m:
        raise AllocError(f"no .subckt {name} in the netlist")
    return m.start(), m.end()


def block_nets(text):
    """The nets of `.subckt tis` (lower case): its ports and every node of its element lines."""
    try:
        subckts = tisnet.parse(text)
    except tisnet.NetlistError as err:
        raise AllocError(str(err))
    if "tis" not in subckts:
        raise AllocError("no .subckt tis in the netlist")
    ports, elements = subckts["tis"]
    nets = set(ports)
    for tok in elements:
        nets.update(tisnet._instance(tok)[0] if tok[0].startswith("x") else
                    [t for t in tok[1:3] if "=" not in t])
    return nets


def add_capacitors(text):
    start, end = _subckt(text, "tis")
    body = text[start:end]
    nets = block_nets(text)
    for name, a, b, _ in CAPACITORS:
        for n in (a, b):
            if n.lower() not in nets:
                raise AllocError(f"{name}: the block has no net {n}")
    lines = [f"{name} {a} {b} {value!r}" for name, a, b, value in CAPACITORS]
    cut = body.lower().rindex(".ends")
    body = body[:cut] + "\n".join(lines) + "\n" + body[cut:]
    return text[:start] + body + text[end:]


def add_q0_wiring(text, base_ohm=(Q0_BASE_OHM, Q0_BASE_OHM), emitter_ohm=Q0_EMITTER_OHM, prefix="ralloc"):
    """Each Q0 unit's base moves from INP (INN) to INP_q (INN_q) and its emitter from VCM to VCM_p (VCM_n),
    and one resistor a side joins each to the pin: base_ohm is (P side, N side)."""
    start, end = _subckt(text, "tis_q0")
    body = text[start:end]
    sides = {"INP": 0, "INN": 0}
    out = []
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x") and len(tok) >= 6 and tok[5].lower() == "npn13g2":
            b, e = tok[2], tok[3]
            if b.upper() in sides and e.upper() == "VCM":
                side = "p" if b.upper() == "INP" else "n"
                sides[b.upper()] += 1
                tok[2] = f"{b}_q"
                tok[3] = f"VCM_{side}"
                line = " ".join(tok)
        out.append(line)
    if sides["INP"] == 0 or sides["INN"] == 0:
        raise AllocError(f"tis_q0 has no unit with its base on INP and one on INN (found {sides})")
    body = "\n".join(out) + "\n"
    wiring = [f"{prefix}_bp INP INP_q {base_ohm[0]!r}", f"{prefix}_bn INN INN_q {base_ohm[1]!r}",
              f"{prefix}_ep VCM_p VCM {emitter_ohm!r}", f"{prefix}_en VCM_n VCM {emitter_ohm!r}"]
    cut = body.lower().rindex(".ends")
    body = body[:cut] + "\n".join(wiring) + "\n" + body[cut:]
    return text[:start] + body + text[end:]


def allocate(text):
    return add_q0_wiring(add_capacitors(text))


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: alloc.py NETLIST OUT\n")
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        out = allocate(text)
    except (OSError, AllocError) as err:
        sys.stderr.write(f"alloc: {err}\n")
        return 1
    with open(argv[2], "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
