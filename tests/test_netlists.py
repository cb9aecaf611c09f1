"""The netlists that xschem/netlists.mk writes from xschem/cells: pins, devices and wiring of the TIS cells."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = "xschem/netlists.mk"
sys.path.insert(0, str(ROOT / "benches"))
import rf_dc  # noqa: E402


def make(tmp, *args):
    """make on the fragment alone, under an empty HOME, as CI runs it."""
    home = tmp / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    return subprocess.run(["make", "-s", "-f", FRAGMENT, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("netlists")
    out = tmp / "out"
    run = make(tmp, "-j2", f"NETLIST_DIR={out}", "CELLS=tis_q0 tis_rf tis_rd1", "BLOCKS=")
    assert run.returncode == 0, run.stderr
    return {cell: (out / f"{cell}.spice").read_text() for cell in ("tis_q0", "tis_rf", "tis_rd1")}


def cards(text):
    """Non-comment lines, with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """(ports, {instance: (nodes, model, {param: value})}) of .subckt NAME."""
    lines = cards(text)
    head = lines[0].split()
    assert head[:2] == [".subckt", name], lines[0]
    assert lines[-1].split()[0].lower() == ".ends"
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        devices[words[0]] = (plain[:-1], plain[-1], params)
    return head[2:], devices


def chain(devices, start, end, pins):
    """The resistors met walking from START to END, each inner node on exactly two segments."""
    met, node = [], start
    while node != end:
        here = [name for name, (nodes, _, _) in devices.items() if node in nodes[:2] and name not in met]
        assert len(here) == 1, f"node {node} after {met}: {here}"
        met.append(here[0])
        a, b = devices[here[0]][0][:2]
        node = b if a == node else a
        assert node == end or node not in pins, f"{met} reaches pin {node}"
    return met


def test_plain_subckt_files(netlists):
    for cell, text in netlists.items():
        assert cards(text)[0].split()[:2] == [".subckt", cell]
        assert not re.search(r"(^|[\s=])/", text, re.M), f"{cell}: absolute path"
        assert not re.search(r"^\s*\.(include|inc|lib)\b", text, re.M | re.I), f"{cell}: includes models"


def test_q0_pair(netlists):
    pins, devices = subckt(netlists["tis_q0"], "tis_q0")
    assert pins == ["CP", "CN", "INP", "INN", "VCM", "VSS"]
    assert len(devices) == 6
    # "clump: TIS design", section "Winning back the noise margin": two units of Nx=4 a side, dummies the same
    assert all(model == "npn13G2" and params == {"Nx": "4"} for _, model, params in devices.values())
    want = {"XQA1": ["CP", "INP", "VCM", "VSS"], "XQA2": ["CP", "INP", "VCM", "VSS"],
            "XQB1": ["CN", "INN", "VCM", "VSS"], "XQB2": ["CN", "INN", "VCM", "VSS"],
            "XQD1": ["VSS"] * 4, "XQD2": ["VSS"] * 4}
    assert {name: nodes for name, (nodes, _, _) in devices.items()} == want


def test_rf_chains(netlists):
    pins, devices = subckt(netlists["tis_rf"], "tis_rf")
    assert pins == ["OUTP", "INP", "OUTN", "INN", "VSS", "RFT0", "RFT1", "RFT2", "RFT3", "RFT4"]
    segments = {name: d for name, d in devices.items() if d[1] == "rppd"}
    assert len(segments) == 13 and len(devices) == 23
    assert all(nodes[2] == "VSS" for nodes, _, _ in segments.values())
    # One size for every segment, dummies included: the matching and the one-edit resize rely on it.
    sizes = {tuple(sorted(params.items())) for _, _, params in segments.values()}
    assert len(sizes) == 1, sizes
    assert set(dict(next(iter(sizes)))) == {"w", "l", "b", "m"}
    assert chain(segments, "OUTP", "INP", pins) == ["XRA1", "XRA2", "XRA3", "XRA4"]
    assert chain(segments, "OUTN", "INN", pins) == ["XRB1", "XRB2", "XRB3", "XRB4"]
    assert all(segments[f"XRD{k}"][0] == ["VSS"] * 3 for k in range(1, 6))


def test_rf_trim_switches(netlists):
    """Five sg13_hv_nmos a side across R_F, binary widths, gates on RFT0..RFT4 ("clump: TIS design", section "The circuit")."""
    pins, devices = subckt(netlists["tis_rf"], "tis_rf")
    switches = {name: d for name, d in devices.items() if d[1] != "rppd"}
    assert len(switches) == 10
    assert all(model == "sg13_hv_nmos" for _, model, _ in switches.values())
    for side, out, inp in (("P", "OUTP", "INP"), ("N", "OUTN", "INN")):
        widths = []
        for k in range(5):
            nodes, _, params = switches[f"XT{side}{k}"]
            assert nodes == [out, f"RFT{k}", inp, "VSS"]
            assert params["l"] == "0.45u" and params["ng"] == ["1", "1", "1", "2", "4"][k]
            widths.append(float(params["w"].rstrip("u")))
        assert widths == [0.3 * 2 ** k for k in range(5)], widths


RD1_DECK = """RD1 of tis_rd1 at tt, 27 C: 10 mV across each resistor, its ends near the outputs' 1.3 V
.lib cornerRES.lib res_typ
.temp 27
.include tis_rd1.spice
voutp outp 0 1.3
vsp sp 0 1.29
voutn outn 0 1.3
vsn sn 0 1.29
xrd1 outp outn sp sn 0 tis_rd1
.control
set num_threads=1
op
let rp_ohm = 0.01/(-i(voutp))
let rn_ohm = 0.01/(-i(voutn))
print rp_ohm rn_ohm
.endc
.end
"""


def test_rd1_is_30_kohm_at_tt(netlists, tmp_path):
    """RP (OUTP to SP) and RN (OUTN to SN) by an ngspice operating point of tis_rd1's netlist at tt: the
    30 kOhm sense resistors of the IDCC ("clump: architecture", section 5), within 5 %. The kit's rhigh
    card narrows the body by 0.08 um in all and adds 160 Ohm at each head: 1360 Ohm/sq x l / 0.42 um +
    320 Ohm, 30.0 kOhm at l = 9.165 um."""
    pins, devices = subckt(netlists["tis_rd1"], "tis_rd1")
    assert pins == ["OUTP", "OUTN", "SP", "SN", "VSS"]
    assert {name: (nodes, model, params["w"]) for name, (nodes, model, params) in devices.items()} == {
        "XRP": (["OUTP", "SP", "VSS"], "rhigh", "0.5u"), "XRN": (["OUTN", "SN", "VSS"], "rhigh", "0.5u")}
    root = os.environ.get("PDK_ROOT")
    assert root and os.path.isdir(os.path.join(root, "ihp-sg13g2")), "PDK_ROOT does not hold ihp-sg13g2"
    shutil.copy(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "tis_rd1.spice").write_text(netlists["tis_rd1"])
    (tmp_path / "rd1.sp").write_text(RD1_DECK)
    out = rf_dc.spice(tmp_path, "rd1.sp", "tis_rd1")
    ohm = dict(re.findall(r"^(r[pn])_ohm\s*=\s*([-+0-9.eE]+)", out, re.M))
    assert set(ohm) == {"rp", "rn"}, out[-2000:]
    for name, value in ohm.items():
        assert float(value) == pytest.approx(30e3, rel=0.05), f"{name.upper()} {float(value):.0f} Ohm"


def test_missing_schematic_fails(tmp_path):
    out = tmp_path / "out"
    run = make(tmp_path, f"NETLIST_DIR={out}", "CELLS=tis_nothere")
    assert run.returncode != 0
    assert "xschem/cells/tis_nothere.sch is missing" in run.stderr
    assert not out.exists() or not any(out.iterdir())


def test_xschem_failure_leaves_no_netlist(tmp_path):
    """A schematic whose device symbol is not found: xschem fails, and the old netlist goes too."""
    cells, out = tmp_path / "cells", tmp_path / "out"
    cells.mkdir()
    out.mkdir()
    shutil.copy(ROOT / "xschem/cells/tis_q0.sym", cells / "broken.sym")
    text = (ROOT / "xschem/cells/tis_q0.sch").read_text().replace("npn13G2.sym", "npn13G2_none.sym")
    (cells / "broken.sch").write_text(text)
    (out / "broken.spice").write_text(".subckt broken\n.ends\n")
    os.utime(out / "broken.spice", (0, 0))  # older than its schematic, so make remakes it
    run = make(tmp_path, f"XSCHEM_CELL_DIR={cells}", f"NETLIST_DIR={out}", "CELLS=broken")
    assert run.returncode != 0
    assert "xschem failed" in run.stderr
    assert list(out.iterdir()) == []
