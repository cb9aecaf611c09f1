"""The subcircuit that each primitive's command writes (issue 9, items 1 to 3): no two of its net names are
equal when case is ignored, as SPICE, Magic and netgen read them; each side's segments are in series
between its two ports; --units, --segments and --dummies have upper bounds; `python -m clump` runs the CLI."""

import os
import subprocess
import sys

import pytest

from clump.primitives import pair, res

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# A fixed list of calls: both primitives, several unit and segment counts, with and without --nets. The
# --nets of the last res calls take the names the writer would give inner nets (A_s1) in other cases.
RES_CALLS = [
    ["res", "--dev", "rppd", "--segments", "4", "--pattern", "ABBA", "--dummies", "0"],
    ["res", "--dev", "rppd", "--segments", "6", "--pattern", "ABBAAB", "--dummies", "2"],
    ["res", "--dev", "rppd", "--segments", "8", "--pattern", "ABBABAAB", "--dummies", "2",
     "--nets", "A1=OUTP,A2=INP,B1=OUTN,B2=INN"],
    ["res", "--segments", "9", "--pattern", "ABC", "--dummies", "1"],
    ["res", "--segments", "2", "--pattern", "AB", "--dummies", "0", "--ring", "none"],
    ["res", "--segments", "4", "--pattern", "ABBA", "--dummies", "0", "--nets", "A1=a_s1,B2=A_S1_2"],
    ["res", "--segments", "6", "--pattern", "ABBAAB", "--dummies", "1", "--nets", "A2=b_S2,B1=vss_x"],
]
PAIR_CALLS = [
    ["pair", "--dev", "npn13G2", "--units", "4", "--pattern", "ABBA", "--dummies", "1", "--ring", "ptap"],
    ["pair", "--units", "8", "--pattern", "ABBA", "--dummies", "2"],
    ["pair", "--units", "4", "--pattern", "ABBA", "--dummies", "1", "--nx", "3",
     "--nets", "CA=CP,CB=CN,BA=INP,BB=INN,E=VCM"],
    ["pair", "--units", "2", "--pattern", "AB", "--dummies", "0", "--ring", "none", "--nets", "E=vss"],
]


def run(args, cwd, module="clump.cli"):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def read_subckt(path):
    """(ports, [(name, nodes, model)]) of the one .subckt in a written file; anything else fails."""
    ports, devices, inside = None, [], False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert ports is None, "a second .subckt"
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        else:
            assert inside and words[0][0] in "Xx", f"unread line: {line!r}"
            plain = [w for w in words[1:] if "=" not in w]
            devices.append((words[0], plain[:-1], plain[-1]))
    assert ports is not None and devices, f"no subcircuit in {path}"
    return ports, devices


def names_of(ports, devices):
    names = set(ports)
    for _, nodes, _ in devices:
        names.update(nodes)
    names.discard("0")                  # ngspice's global ground, not a net of the subcircuit
    return names


def assert_case_blind_unique(names):
    folded = {}
    for n in sorted(names):
        folded.setdefault(n.casefold(), []).append(n)
    clashes = [v for v in folded.values() if len(v) > 1]
    assert not clashes, f"names equal when case is ignored: {clashes}"


def nets_option(call):
    return dict(item.split("=") for item in call[call.index("--nets") + 1].split(",")) if "--nets" in call else {}


def series_sides(ports, devices, renamed):
    """{letter: True} when device X's segments XRX1..XRXk chain from port X1 to port X2 through every one of
    them, each inner net met by exactly two of its segments."""
    out = {}
    letters = sorted({name[2] for name, _, _ in devices if name[2] != "D"})
    for d in letters:
        segs = [(n, nodes[:2]) for n, nodes, _ in devices if n[2] == d and n[3:].isdigit()]
        start, end = renamed.get(d + "1", d + "1"), renamed.get(d + "2", d + "2")
        assert start in ports and end in ports
        left = dict(segs)
        at, walked = start, 0
        while left:
            step = [n for n, (a, b) in left.items() if at in (a, b)]
            if len(step) != 1:
                break
            a, b = left.pop(step[0])
            at = b if a == at else a
            walked += 1
            if at in ports:
                break
        out[d] = (at == end and walked == len(segs) and not left)
    return out


def written(call, tmp_path):
    """Run the call; return the written subcircuit's (ports, devices) after the case-blind check."""
    r = run(call + ["-o", str(tmp_path / "x.gds")], tmp_path)
    assert r.returncode == 0, r.stderr
    ports, devices = read_subckt(tmp_path / "x.spice")
    assert_case_blind_unique(names_of(ports, devices))
    return ports, devices


@pytest.mark.parametrize("call", RES_CALLS, ids=lambda c: " ".join(c[1:]))
def test_res_nets_unique_and_sides_in_series(tmp_path, call):
    ports, devices = written(call, tmp_path)
    sides = series_sides(ports, devices, nets_option(call))
    assert sides and all(sides.values()), sides


@pytest.mark.parametrize("call", PAIR_CALLS, ids=lambda c: " ".join(c[1:]))
def test_pair_nets_unique(tmp_path, call):
    ports, devices = written(call, tmp_path)
    renamed = nets_option(call)
    for name, nodes, model in devices:
        assert model == "npn13G2"
        if name[2] in "AB":              # collector, base and emitter on the device's own ports
            c, b, e = (renamed.get(k, k) for k in ("C" + name[2], "B" + name[2], "E"))
            assert nodes[:3] == [c, b, e], (name, nodes)


def test_read_subckt_fails_on_garbled(tmp_path):
    f = tmp_path / "g.spice"
    f.write_text(".subckt g A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(AssertionError):
        read_subckt(f)
    f.write_text("* nothing\n")
    with pytest.raises(AssertionError):
        read_subckt(f)


def test_the_check_finds_a_case_blind_clash_and_a_broken_chain():
    with pytest.raises(AssertionError):
        assert_case_blind_unique({"A1", "a1", "B1"})
    ports = ["A1", "A2", "VSS"]
    chained = [("XRA1", ["A1", "n"], "rppd"), ("XRA2", ["n", "A2"], "rppd")]
    assert series_sides(ports, chained, {}) == {"A": True}
    # the old writer's fault: XRA1 from A1 to A1 (its inner net a1 read as A1)
    looped = [("XRA1", ["A1", "A1"], "rppd"), ("XRA2", ["A1", "A2"], "rppd")]
    assert series_sides(ports, looped, {}) == {"A": False}
    shorted = [("XRA1", ["A1", "A2"], "rppd"), ("XRA2", ["n", "m"], "rppd")]
    assert series_sides(ports, shorted, {}) == {"A": False}


@pytest.mark.parametrize("call", [
    ["pair", "--nets", "CA=e"],
    ["pair", "--nets", "CA=vss"],
    ["res", "--nets", "A1=b2"],
    ["res", "--nets", "A1=Q,B1=q"],
], ids=lambda c: " ".join(c))
def test_nets_equal_without_case_are_refused(tmp_path, call):
    r = run(call + ["-o", str(tmp_path / "x.gds")], tmp_path)
    assert r.returncode == 2 and "--nets" in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert os.listdir(tmp_path) == []


# The bounds, and the bound plus one: exit 2, the bound in the one line, no file.
@pytest.mark.parametrize("base, param, bound", [
    (["pair", "--pattern", "ABBA", "--dummies", "1"], "--units", pair.MAX_UNITS),
    (["pair", "--pattern", "ABBA", "--units", "4"], "--dummies", pair.MAX_DUMMIES),
    (["res", "--pattern", "AB", "--dummies", "1"], "--segments", res.MAX_SEGMENTS),
    (["res", "--pattern", "AB", "--segments", "4"], "--dummies", res.MAX_DUMMIES),
], ids=lambda v: v if isinstance(v, str) else None)
def test_count_bounds(tmp_path, base, param, bound):
    ok = run(base + [param, str(bound), "-o", str(tmp_path / "ok.gds")], tmp_path)
    assert ok.returncode == 0, ok.stderr
    assert (tmp_path / "ok.gds").exists() and (tmp_path / "ok.spice").exists()
    (tmp_path / "bad").mkdir()
    bad = run(base + [param, str(bound + 1), "-o", str(tmp_path / "bad" / "x.gds")], tmp_path)
    assert bad.returncode == 2, bad.stderr
    line = bad.stderr.strip()
    assert len(line.splitlines()) == 1 and param in line and str(bound) in line and "Traceback" not in line, line
    assert os.listdir(tmp_path / "bad") == []


def test_the_issue_s_million_units(tmp_path):
    r = run(["pair", "--dev", "npn13G2", "--units", "1000000", "--pattern", "ABBA", "-o", str(tmp_path / "q.gds")],
            tmp_path)
    assert r.returncode == 2 and f"{pair.MAX_UNITS}" in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert os.listdir(tmp_path) == []


def test_python_m_clump_runs_the_cli(tmp_path):
    r = run(["res", "--segments", "4", "--pattern", "ABBA", "-o", str(tmp_path / "r.gds")], tmp_path, module="clump")
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "r.gds").exists() and (tmp_path / "r.spice").exists()
    bad = run(["res", "--segments", "0"], tmp_path, module="clump")
    assert bad.returncode == 2 and "--segments" in bad.stderr and not os.path.exists(tmp_path / "build")
