"""A copy of a netlist with chosen device terminals moved onto new nets, for a loop probe (design review R2;
"clump: architecture", section 6).

A loop is broken at a terminal: the terminal leaves its net for a new one, and the bench joins the new net
to the old one through its probe. `cut` takes the netlist's text, its top subcircuit (the block) and a list
of moves (device path, terminal, label), and returns the copy. Moves of one label whose terminals sit on
one net form a group; each group gets one new net, the forward net (the device side of the probe), and the
net they left is its return net. Both are brought out as ports of the top subcircuit, so that the probe
stands in the bench, outside the block: the forward net always as a new port, the return net as a new port
unless it is a port already.

The netlist may be hierarchical (xschem's: X lines of subcircuits) or flat (an extraction's). In a
hierarchy, every subcircuit instance on the way from the top to a moved device gets a copy of its
subcircuit under a new name, with one port more for each net brought through it; the original subcircuits
stay as they are, for their other instances. The top subcircuit keeps its name and gains the ports at the
end of its port list. Lines that change are written out joined (continuations on one line, `k = v` as
`k=v`, ';' comments dropped); every other line is copied as it stands.

`cut` checks its own result: the copy, flattened, holds the same elements as the original, with the same
masters, values and parameters, on the same nets, except the moved terminals, which are on their group's
forward net. Any other difference raises CutError. A device path that the netlist does not hold, a
terminal that its device does not have, or a netlist that already uses the names this module makes
(PREFIX) raises CutError too.

Imported by benches/loop.py and its tests; it runs nothing.
"""

import re

import tisnet

PREFIX = "loopcut_"


class CutError(ValueError):
    pass


# --- reading ------------------------------------------------------------------------------------------------

class _Line:
    """One logical line: its raw line numbers and its text (continuations joined, ';' comment dropped, case
    kept)."""

    def __init__(self, first, text):
        self.raws = [first]
        self.text = text


def _logical(raw):
    out = []
    for k, line in enumerate(raw):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";")[0].rstrip()
        if s.startswith("+"):
            if not out:
                raise CutError(f"line {k + 1}: a continuation with nothing before it")
            out[-1].raws.append(k)
            out[-1].text += " " + s[1:].strip()
        else:
            out.append(_Line(k, s))
    return out


def _tokens(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _is_param(tok):
    return "=" in tok or tok.lower() == "params:"


class _Subckt:
    def __init__(self, name, header, ports, tail):
        self.name = name            # as written
        self.header = header        # its _Line
        self.ports = ports          # as written
        self.tail = tail            # header tokens after the ports (parameters), as written
        self.body = []              # _Line of each element line
        self.ends = None


class Netlist:
    """The subcircuits of a netlist text, with the raw lines kept for writing a copy."""

    def __init__(self, text):
        self.raw = text.splitlines()
        self.lines = _logical(self.raw)
        self.subckts = {}
        current = None
        self.end = None  # a top-level .end line, before which copies are written
        for ln in self.lines:
            tok = _tokens(ln.text)
            head = tok[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise CutError(f"nested .subckt in {current.name}")
                if len(tok) < 2:
                    raise CutError("a .subckt line without a name")
                rest = tok[2:]
                n = next((k for k, t in enumerate(rest) if _is_param(t)), len(rest))
                current = _Subckt(tok[1], ln, rest[:n], rest[n:])
                if tok[1].lower() in self.subckts:
                    raise CutError(f".subckt {tok[1]} is defined twice")
                self.subckts[tok[1].lower()] = current
            elif head == ".ends":
                if current is None:
                    raise CutError(".ends without .subckt")
                current.ends = ln
                current = None
            elif head == ".end" and current is None:
                self.end = ln
            elif current is not None and not head.startswith("."):
                current.body.append(ln)
        if current is not None:
            raise CutError(f".subckt {current.name} has no .ends")

    def subckt(self, name):
        s = self.subckts.get(name.lower())
        if s is None:
            raise CutError(f"no .subckt {name}")
        return s


def _split_element(text):
    """(name, nodes, master, params) of an element line: for an X line the nodes, the subcircuit and its
    parameters; for R, C and L the two nodes, no master, and the value and parameters."""
    tok = _tokens(text)
    kind = tok[0][0].lower()
    if kind == "x":
        n = next((k for k, t in enumerate(tok) if k > 0 and _is_param(t)), len(tok))
        plain = tok[1:n]
        if len(plain) < 2:
            raise CutError(f"instance {tok[0]} has no subcircuit name")
        return tok[0], plain[:-1], plain[-1], tok[n:]
    if kind in "rcl":
        if len(tok) < 4:
            raise CutError(f"{tok[0]}: two nodes and a value are needed")
        return tok[0], tok[1:3], None, tok[3:]
    raise CutError(f"{tok[0]}: an element of kind '{kind}' is not handled")


def _join(name, nodes, master, params):
    return " ".join([name] + list(nodes) + ([master] if master else []) + list(params))


# --- flattening ---------------------------------------------------------------------------------------------

def flat(text, top, root="xdut", port_nets=None):
    """{element path: (master or element kind, [node full names], [value and parameters])} of every leaf
    element (kit device, R, C, L) under subcircuit `top`, instanced as `root` with its ports on port_nets
    (the port names, lower case, when None). Names are lower case; a local net is PATH.NAME."""
    net = Netlist(text)
    s = net.subckt(top)
    if port_nets is None:
        port_nets = [p.lower() for p in s.ports]
    out = {}
    _flat(net, s, root, port_nets, out)
    return out


def _flat(net, s, path, port_nets, out):
    if len(port_nets) != len(s.ports):
        raise CutError(f"{path}: .subckt {s.name} has {len(s.ports)} ports, the instance gives {len(port_nets)}")
    local = {p.lower(): n for p, n in zip(s.ports, port_nets)}

    def full(n):
        n = n.lower()
        if n in ("0", "gnd"):
            return "0"
        return local.get(n, f"{path}.{n}")

    for ln in s.body:
        name, nodes, master, params = _split_element(ln.text)
        p = f"{path}.{name.lower()}"
        if master is not None and master.lower() in net.subckts:
            _flat(net, net.subckts[master.lower()], p, [full(n) for n in nodes], out)
        else:
            if p in out:
                raise CutError(f"{p} appears twice")
            out[p] = ((master or name[0]).lower(), [full(n) for n in nodes], [t.lower() for t in params])


# --- cutting ------------------------------------------------------------------------------------------------

class Group:
    """The devices of one label whose moved terminals were on one net: their forward port (new) and their
    return net, either a port of the top subcircuit that was there (ret_port is None) or a new port."""

    def __init__(self, label, index, old, old_full):
        self.label = label
        self.index = index
        self.old = old                # (level path tuple, local name) of the net the terminals left
        self.old_full = old_full      # its full name as `flat` writes it
        self.fwd_port = f"{PREFIX}{label}_{index}"
        self.ret_port = None          # a new top port for the return net, when it is no top port already
        self.ret_top = None           # the top port that is the return net, when it is one
        self.devices = []             # (device path, terminal)

    @property
    def name(self):
        return f"{self.label}_{self.index}"

    def __repr__(self):
        return f"Group({self.name}, {len(self.devices)} devices, return {self.ret_top or self.ret_port})"


class Cut:
    """The copy's text, the ports added to the top subcircuit in order, and the groups."""

    def __init__(self, text, ports, groups):
        self.text = text
        self.ports = ports        # [(port name, role 'fwd' or 'ret', Group)]
        self.groups = groups      # [Group] in the order of the labels as given, then of their nets


class _Level:
    """What changes in one subcircuit instance on the way to a moved device."""

    def __init__(self, subckt):
        self.subckt = subckt
        self.ports = []           # new ports, in order
        self.moved = {}           # element name (lower) -> {node index: new local net}
        self.children = {}        # instance name (lower) -> [extra nodes, in the child's new port order]
        self.copy_name = None


def cut(text, top, moves, root="xdut"):
    """The copy of netlist `text` with each move (device path, terminal, label) done; see the module's
    text. Device paths are as tisnet writes them (ROOT.INSTANCE...DEVICE, lower case)."""
    if PREFIX in text.lower():
        raise CutError(f"the netlist already uses names that begin with {PREFIX!r}")
    if not moves:
        raise CutError("nothing to cut")
    net = Netlist(text)
    top_s = net.subckt(top)
    top_ports = [p.lower() for p in top_s.ports]
    levels = {(): _Level(top_s)}
    groups = {}
    labels = []
    for path, term, label in moves:
        chain = path.lower().split(".")
        if chain[0] != root or len(chain) < 2:
            raise CutError(f"{path} is no device path under {root}")
        s, inst_path, parents = top_s, (), []
        for inst in chain[1:-1]:
            ln = _find(s, inst)
            name, nodes, master, _ = _split_element(ln.text)
            if master is None or master.lower() not in net.subckts:
                raise CutError(f"{path}: {name} in .subckt {s.name} is no subcircuit instance")
            parents.append((s, nodes))
            s = net.subckts[master.lower()]
            inst_path = inst_path + (inst,)
            levels.setdefault(inst_path, _Level(s))
        ln = _find(s, chain[-1])
        name, nodes, master, _ = _split_element(ln.text)
        if master is None or master.lower() not in tisnet.KIT:
            raise CutError(f"{path} is no kit device")
        terms = tisnet.KIT[master.lower()][1]
        if term not in terms:
            raise CutError(f"{path} ({master}) has no terminal {term!r}; it has {', '.join(terms)}")
        index = terms.index(term)
        if len(nodes) != len(terms):
            raise CutError(f"{path}: {master} takes {len(terms)} terminals, the line gives {len(nodes)}")
        old = _resolve(net, top_s, chain[1:-1], nodes[index])
        old_full = old[1] if old[0] == () and old[1] in top_ports else ".".join((root,) + old[0] + (old[1],))
        if label not in labels:
            labels.append(label)
        key = (label, old)
        if key not in groups:
            groups[key] = Group(label, sum(1 for k in groups if k[0] == label), old, old_full)
        g = groups[key]
        g.devices.append((path.lower(), term))
        leaf = levels[inst_path]
        moved = leaf.moved.setdefault(chain[-1], {})
        if index in moved:
            raise CutError(f"{path}: terminal {term} is moved twice")
        moved[index] = g.fwd_port
        _bring_up(levels, inst_path, g.fwd_port, g.fwd_port)
    for g in groups.values():
        level, name = g.old
        if level == () and name in top_ports:
            g.ret_top = name
        else:
            g.ret_port = f"{g.fwd_port}_ret"
            _bring_up(levels, level, name, g.ret_port)
    rets = {}
    for g in groups.values():
        rets.setdefault(g.old_full, []).append(g)
    for full, gs in rets.items():
        if len({g.label for g in gs}) > 1:
            raise CutError(f"the labels {', '.join(sorted({g.label for g in gs}))} cut terminals on one net {full}")
    ordered = sorted(groups.values(), key=lambda g: (labels.index(g.label), g.index))
    text_out = _write(net, levels)
    roles = {g.fwd_port: ("fwd", g) for g in ordered}
    roles.update({g.ret_port: ("ret", g) for g in ordered if g.ret_port})
    new_ports = []
    for p in levels[()].ports:
        if p in roles:
            new_ports.append((p, roles[p][0], roles[p][1]))
        else:  # a local net of the top subcircuit brought out under its own name
            g = next(g for g in ordered if g.ret_port and g.old == ((), p))
            new_ports.append((p, "ret", g))
    result = Cut(text_out, new_ports, ordered)
    check(text, result, top, root)
    return result


def _find(s, name):
    for ln in s.body:
        if _tokens(ln.text)[0].lower() == name:
            return ln
    raise CutError(f"no element {name} in .subckt {s.name}")


def _resolve(net, top_s, inst_chain, node):
    """(level path, local name) of the highest level at which the net `node` of the device under
    inst_chain is defined: a port is followed up to its parent's net."""
    level = tuple(inst_chain)
    name = node.lower()
    if name in ("0", "gnd"):
        raise CutError("the terminal is on ground")
    while level:
        parent = _level_subckt(net, top_s, level[:-1])
        child = _level_subckt(net, top_s, level)
        ports = [p.lower() for p in child.ports]
        if name not in ports:
            break
        _, nodes, _, _ = _split_element(_find(parent, level[-1]).text)
        name = nodes[ports.index(name)].lower()
        level = level[:-1]
        if name in ("0", "gnd"):
            raise CutError("the terminal is on ground")
    return level, name


def _level_subckt(net, top_s, level):
    s = top_s
    for inst in level:
        _, _, master, _ = _split_element(_find(s, inst).text)
        s = net.subckts[master.lower()]
    return s


def _bring_up(levels, level, local, up_name):
    """Makes net `local` of the instance at `level` a port there, and joins it to net up_name in each
    parent up to the top, where up_name is a port."""
    name = local
    while True:
        lv = levels[level]
        if name in lv.ports:
            return
        lv.ports.append(name)
        if not level:
            return
        parent = levels[level[:-1]]
        parent.children.setdefault(level[-1], []).append(up_name)
        level, name = level[:-1], up_name


def _write(net, levels):
    """The copy's text: the top subcircuit changed in place, a copy of each other changed subcircuit."""
    count = 0
    for level in sorted(levels, key=len):
        if level:
            count += 1
            levels[level].copy_name = f"{PREFIX}{count}_{levels[level].subckt.name}"
    replace = {}
    top = levels[()]
    replace.update(_changed_lines(top, levels, ()))
    out = []
    for k, line in enumerate(net.raw):
        if k in replace:
            if replace[k] is not None:
                out.append(replace[k])
        else:
            out.append(line)
    copies = []
    for level in sorted(levels, key=len):
        if not level:
            continue
        lv = levels[level]
        s = lv.subckt
        copies.append(f"* {s.name} as instance {'.'.join(level)} holds it, cut for a loop probe")
        copies.append(" ".join([".subckt", lv.copy_name] + s.ports + lv.ports + s.tail))
        changed = _changed_lines(lv, levels, level)
        for ln in s.body:
            copies.append(changed[ln.raws[0]] if ln.raws[0] in changed else ln.text)
        copies.append(".ends")
    if net.end is not None:
        at = len([1 for k in range(net.end.raws[0]) if not (k in replace and replace[k] is None)])
        out = out[:at] + copies + out[at:]
    else:
        out += copies
    return "\n".join(out) + "\n"


def _changed_lines(lv, levels, level):
    """{first raw line: new text, other raw lines of the same logical line: None} for lv's header (the top
    only), moved devices and child instances."""
    out = {}

    def put(ln, text):
        out[ln.raws[0]] = text
        for k in ln.raws[1:]:
            out[k] = None

    s = lv.subckt
    if not level and lv.ports:
        put(s.header, " ".join([".subckt", s.name] + s.ports + lv.ports + s.tail))
    for ln in s.body:
        name, nodes, master, params = _split_element(ln.text)
        key = name.lower()
        if key in lv.moved:
            nodes = list(nodes)
            for index, new in lv.moved[key].items():
                nodes[index] = new
            put(ln, _join(name, nodes, master, params))
        elif key in lv.children:
            child = levels[level + (key,)]
            put(ln, _join(name, list(nodes) + lv.children[key], child.copy_name, params))
    return out


# --- the self-check -----------------------------------------------------------------------------------------

def check(text, result, top, root="xdut"):
    """Raises CutError unless the copy holds the original's leaf elements unchanged except the moved
    terminals, each now on its group's forward net."""
    before = flat(text, top, root)
    orig_ports = [p.lower() for p in Netlist(text).subckt(top).ports]
    port_nets = list(orig_ports)
    for p, role, g in result.ports:
        port_nets.append(f"fwd:{g.name}" if role == "fwd" else g.old_full)
    after = flat(result.text, top, root, port_nets)
    if set(before) != set(after):
        lost, added = sorted(set(before) - set(after)), sorted(set(after) - set(before))
        raise CutError(f"the copy lost {lost[:5]} and gained {added[:5]}")
    moved = {}
    for g in result.groups:
        for path, term in g.devices:
            model = before[path][0]
            moved[(path, tisnet.KIT[model][1].index(term))] = g
    for path, (master, nodes, params) in before.items():
        m2, n2, p2 = after[path]
        if m2 != master or p2 != params or len(n2) != len(nodes):
            raise CutError(f"{path} changed: {master} {params} against {m2} {p2}")
        for k, (a, b) in enumerate(zip(nodes, n2)):
            g = moved.get((path, k))
            if g is None and a != b:
                raise CutError(f"{path}: node {k} moved from {a} to {b}")
            if g is not None and (a != g.old_full or b != f"fwd:{g.name}"):
                raise CutError(f"{path}: node {k} is on {b}, not on the forward net of {g.name} (was {a})")
