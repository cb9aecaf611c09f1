"""The TIS's devices from its netlist, by their nets: no device is found by its name (design review R1).

A netlist is either xschem's hierarchical one (build/netlists/tis.spice: `.subckt tis` with X lines of the
clump cells, each a `.subckt` of kit devices) or an extracted flat one, in which Magic renumbers devices and
splits nets into pieces joined by wiring resistors (R lines; NET__* or NAME__label... names). `flatten`
walks the hierarchy from one subcircuit and returns every kit device with the ngspice name of each of its
terminals; `Nets` joins the pieces that wiring resistors connect, so that "drain on INP" holds for a drain
on INP__label1xt0 as well.

Imported by benches/dc.py and its tests; it runs nothing.
"""

import re

# Kit devices: subcircuit name -> (kind, terminal names in the kit subcircuit's order)
KIT = {
    "sg13_lv_nmos": ("nmos", ("d", "g", "s", "b")),
    "sg13_hv_nmos": ("nmos", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("pmos", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("pmos", ("d", "g", "s", "b")),
    "npn13g2": ("npn", ("c", "b", "e", "bn")),
    "npn13g2l": ("npn", ("c", "b", "e", "bn")),
    "npn13g2v": ("npn", ("c", "b", "e", "bn")),
    "rppd": ("res", ("1", "2", "bn")),
    "rhigh": ("res", ("1", "2", "bn")),
    "rsil": ("res", ("1", "2", "bn")),
    "cap_cmim": ("cap", ("plus", "minus")),
}

# The model cards' terminal-voltage limits (SWSOA block of sg13g2_moslv_parm.lib and
# sg13g2_moshv_parm.lib): VGS, VGD, VGB, VDS, VDB, VSB, in volts
SOA = {
    "sg13_lv_nmos": {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_lv_pmos": {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_hv_nmos": {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6},
    "sg13_hv_pmos": {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6},
}


class NetlistError(ValueError):
    pass


class Device:
    """One kit device: its instance path (ngspice's, lower case, e.g. xdut.xm1.xmp), model, kind,
    terminal nets (ngspice node names) and parameters."""

    def __init__(self, path, model, terms, params):
        self.path = path
        self.model = model
        self.kind = KIT[model][0]
        self.terms = terms
        self.params = params

    def __repr__(self):
        return f"Device({self.path}, {self.model}, {self.terms})"


def _lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].strip() if ";" in line else line
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [l.lower() for l in out]


def _split(line):
    """Tokens of an element line with `k = v` joined to `k=v`."""
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def parse(text):
    """{subckt name: (ports, [element token lists])}; top-level elements under the name ''."""
    subckts = {"": ([], [])}
    current = ""
    for line in _lines(text):
        tok = _split(line)
        head = tok[0]
        if head == ".subckt":
            if current != "":
                raise NetlistError(f"nested .subckt {tok[1] if len(tok) > 1 else ''}")
            if len(tok) < 2:
                raise NetlistError("a .subckt line without a name")
            name = tok[1]
            ports = [t for t in tok[2:] if "=" not in t and t != "params:"]
            if name in subckts:
                raise NetlistError(f".subckt {name} is defined twice")
            subckts[name] = (ports, [])
            current = name
        elif head == ".ends":
            if current == "":
                raise NetlistError(".ends without .subckt")
            current = ""
        elif head.startswith("."):
            continue
        else:
            subckts[current][1].append(tok)
    if current != "":
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts


def _instance(tok):
    """(nodes, subckt name, params) of an X line."""
    params = {}
    rest = []
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k] = v
        else:
            rest.append(t)
    if len(rest) < 2:
        raise NetlistError(f"instance {tok[0]} has no subcircuit name")
    return rest[:-1], rest[-1], params


def flatten(subckts, top, path, port_nets):
    """Kit devices under subcircuit `top`, placed as instance `path` whose ports connect to `port_nets`
    (ngspice names). Returns (devices, wires): wires are (net, net) pairs joined by an R element."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    ports, elements = subckts[top]
    if len(ports) != len(port_nets):
        raise NetlistError(f"{path}: .subckt {top} has {len(ports)} ports, the instance gives {len(port_nets)}")
    local = dict(zip(ports, port_nets))

    def net(n):
        if n in ("0", "gnd"):
            return "0"
        return local.get(n, f"{path}.{n}")

    devices, wires = [], []
    for tok in elements:
        name = tok[0]
        kind = name[0]
        if kind == "x":
            nodes, sub, params = _instance(tok)
            if sub in KIT:
                terms = KIT[sub][1]
                if len(nodes) != len(terms):
                    raise NetlistError(f"{path}.{name}: {sub} takes {len(terms)} terminals, got {len(nodes)}")
                devices.append(Device(f"{path}.{name}", sub, {t: net(n) for t, n in zip(terms, nodes)}, params))
            elif sub in subckts:
                d, w = flatten(subckts, sub, f"{path}.{name}", [net(n) for n in nodes])
                devices += d
                wires += w
            else:
                raise NetlistError(f"{path}.{name}: no .subckt {sub} and no kit device of that name")
        elif kind == "r":
            if len(tok) < 4:
                raise NetlistError(f"{path}.{name}: a resistor needs two nodes and a value")
            wires.append((net(tok[1]), net(tok[2])))
        elif kind == "c":
            continue  # parasitic or drawn capacitors carry no DC current and join no nets
        else:
            raise NetlistError(f"{path}.{name}: an element of kind '{kind}' is not expected in the TIS")
    return devices, wires


class Nets:
    """Net pieces joined by wiring resistors (union-find), so that xdut.INP__label1xt0 and inp are one net:
    `same` and `find` answer for the group. Every R element is taken as wiring: the block holds no ideal
    resistor (clump: architecture, section 5), and an extractor writes its wires as R elements."""

    def __init__(self, wires):
        self.parent = {}
        for a, b in wires:
            self.union(a, b)

    def find(self, n):
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[ra] = rb

    def same(self, a, b):
        return self.find(a) == self.find(b)


def load(text, top="tis", path="xdut", port_nets=None):
    """Devices and Nets of subcircuit `top` of a netlist text, instanced as `path` with its ports on the
    nets of the same names (lower case) unless port_nets gives them."""
    subckts = parse(text)
    if top not in subckts:
        raise NetlistError(f"the netlist has no .subckt {top}")
    ports = subckts[top][0]
    if port_nets is None:
        port_nets = [p for p in ports]
    devices, wires = flatten(subckts, top, path, port_nets)
    if not devices:
        raise NetlistError(f".subckt {top} holds no kit device")
    return ports, devices, Nets(wires)
