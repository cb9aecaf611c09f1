"""benches/alloc.py: the layout allocation put into a copy of the block netlist."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import alloc  # noqa: E402
import tisnet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def elements(text, prefix):
    return {t[0]: t[1:] for t in (line.split() for line in text.splitlines()) if t and t[0].startswith(prefix)}


def test_every_capacitor_lands_once_between_its_nets():
    out = alloc.allocate(read("tis_small.spice"))
    caps = elements(out, "calloc_")
    assert {k: (a, b, float(v)) for k, (a, b, v) in caps.items()} == {
        name: (a, b, value) for name, a, b, value in alloc.CAPACITORS}
    start = out.index(".subckt tis VDD")
    assert all(start < out.index(name) < out.index(".ends", start) for name in caps)


def test_the_sides_are_loaded_alike():
    values = {(a.lower(), b.lower()): v for _, a, b, v in alloc.CAPACITORS}
    for p, n in (("inp", "inn"), ("xp", "xn"), ("outp", "outn")):
        assert values[(p, "vss")] == values[(n, "vss")]
    assert values[("outp", "inn")] == values[("outn", "inp")]


def test_q0_reaches_its_pins_through_the_allocated_wiring():
    out = alloc.allocate(read("tis_small.spice"))
    start, end = alloc._subckt(out, "tis_q0")
    q0 = out[start:end]
    assert "xqa CP INP_q VCM_p VSS npn13G2 Nx=2" in q0
    assert "xqb CN INN_q VCM_n VSS npn13G2 Nx=2" in q0
    r = {k: (a, b, float(v)) for k, (a, b, v) in elements(q0, "ralloc_").items()}
    assert r == {"ralloc_bp": ("INP", "INP_q", 2.0), "ralloc_bn": ("INN", "INN_q", 2.0),
                 "ralloc_ep": ("VCM_p", "VCM", 0.5), "ralloc_en": ("VCM_n", "VCM", 0.5)}


def test_the_benches_still_find_q0_and_m1_on_the_inputs():
    # the benches take every R as wiring, so INP_q is INP to them
    ports, devices, nets = tisnet.load(alloc.allocate(read("tis_small.spice")))
    bases = [d for d in devices if d.kind == "npn" and d.path.startswith("xdut.xq0.")]
    assert sorted(nets.find(d.terms["b"]) == nets.find("inp") for d in bases) == [False, True]
    assert all(nets.same(d.terms["e"], "xdut.vcm") for d in bases)


def test_the_hand_sum_of_capacitance_on_inp():
    out = alloc.allocate(read("tis_small.spice"))
    on_inp = sum(float(v) for _, (a, b, v) in elements(out, "calloc_").items() if "INP" in (a, b))
    assert on_inp == pytest.approx(10e-15 + 1e-15 + 0.5e-15)


def _drop_block_end(text):
    head, tail = text.rsplit(".ends", 1)
    return head + tail


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".subckt tis_q0", ".subckt tis_qx"), "no .subckt tis_q0"),
    (lambda t: t.replace("xq2p VDD xp OUTP", "xq2p VDD xq OUTP").replace("xrcp VDD xp", "xrcp VDD xq")
     .replace("xq0 xp xn", "xq0 xq xn"), "no net xp"),
    (lambda t: t.replace("xqb CN INN VCM VSS", "xqb CN INP VCM VSS"), "no unit"),
    (_drop_block_end, "no .subckt tis"),
    # xp named only as a parameter of a line, never as a node
    (lambda t: t.replace("xq2p VDD xp OUTP", "xq2p VDD xq OUTP").replace("xrcp VDD xp VSS rppd w=8u l=2.9u b=0",
     "xrcp VDD xq VSS rppd w=8u l=2.9u b=0 xp=1").replace("xq0 xp xn", "xq0 xq xn"), "no net xp"),
])
def test_a_netlist_that_lacks_a_budgeted_net_fails(edit, message):
    with pytest.raises(alloc.AllocError, match=message):
        alloc.allocate(edit(read("tis_small.spice")))


def test_the_command_fails_on_a_missing_file_and_bad_arguments(tmp_path):
    script = os.path.join(ROOT, "benches", "alloc.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "alloc:" in r.stderr
    assert not (tmp_path / "out.spice").exists()
    r = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert r.returncode == 2
