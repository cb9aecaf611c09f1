"""Each kind of figure that signoff does not re-simulate, from the run that `signoff run` has just made,
against a hand calculation at tt ("clump: TIS design", section "Figures against hand calculations"). The tolerances
catch a factor of 2, a swapped sense or a wrong device; they do not hold the model to the hand formula.

Reads build/signoff/tis/spec/{dc,ac}/tt/command.log and the dc run's stage1.raw. The PTAT current at tt and
125 C is the one figure simulated here: signoff's corners have no tt at 125 C, so this file runs the dc
bench once there, on the netlist that signoff used."""

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "tis")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tisrun  # noqa: E402

pytestmark = pytest.mark.signoff

K_Q = 8.617333e-5          # Boltzmann over electron charge, V/K
RPPD_SHEET = 260.0         # the kit's rppd: Ohm/sq, width bias 6 nm, heads 35 Ohm um each
RPPD_DW_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0
RPPD_TC1, RPPD_TC2, RPPD_TC1_HEAD = 170e-6, 0.4e-6, -950e-6
VBIC_RE_NX1 = 7.13 * 4     # the kit's npn13G2 emitter resistance, re = 7.13 Ohm * (4 / Nx), at hbt_typ


def rppd_ohm(w_um, l_um, temp_c=27.0):
    dt = temp_c - 27.0
    body = RPPD_SHEET * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt)
    heads = 2 * RPPD_HEAD_OHM_UM / w_um * (1 + RPPD_TC1_HEAD * dt)
    return body + heads


def vt(temp_c):
    return K_Q * (temp_c + 273.15)


# "clump: TIS design", section "The TIS at schematic level": R_PTAT, RC1, R_F segments, and the bias in PTAT units
R_PTAT = (2.0, 10.64)
RC1 = (8.0, 2.9)
RF_SEGMENT = (4.0, 0.96)
UNITS = {"tail": 160, "Vref sink": 8, "tail replica": 1, "tail gate diode": 1.15, "VN2 reference": 1,
         "trim amplifier": 0.25, "PTAT core": 2, "Q2 sinks": 2 * 16, "Q1 base bias": 4, "IDCC amplifier": 10 * 0.0375}
VBE_Q2_1MA_TT = 0.873      # "clump: TIS design", section "Q0 pair": one emitter (Nx=1) at 1.0 mA, VCE 1.4 V, tt
Q2_NX = 2


def figures(bench, corner="tt"):
    path = os.path.join(RUN, "spec", bench, corner, "command.log")
    if not os.path.isfile(path):
        pytest.fail(f"no {path}: run `signoff run signoff/tis.toml` first")
    with open(path) as f:
        out = dict(re.findall(r"^(\w+) = (\S+)$", f.read(), re.M))
    return {k: float(v) for k, v in out.items()}


def test_ptat_at_tt_against_vt_ln8_over_rptat():
    hand = vt(27) * math.log(8) / rppd_ohm(*R_PTAT)
    sim = figures("dc")["ptat_ua"] * 1e-6
    assert hand == pytest.approx(38.04e-6, rel=1e-3)
    # the core's Delta-Vbe carries its base currents and emitter resistance: +5 % ("clump: TIS design")
    assert sim == pytest.approx(hand, rel=0.08)


def test_ptat_at_125c_against_vt_ln8_over_rptat(tmp_path):
    header = os.path.join(RUN, "spec", "dc", "tt", "header.spice")
    netlist = os.path.join(RUN, "spec", "dc", "tt", "cells.spice")
    for p in (header, netlist):
        if not os.path.isfile(p):
            pytest.fail(f"no {p}: run `signoff run signoff/tis.toml` first")
    with open(header) as f:
        text = f.read()
    assert re.search(r"^\.temp 27\b", text, re.M), "the tt header sets no .temp 27"
    hot = tmp_path / "header_tt_125c.spice"
    hot.write_text(re.sub(r"^\.temp 27\b.*$", ".temp 125", text, flags=re.M))
    env = dict(os.environ, SIGNOFF_HEADER=str(hot), SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="2.5")
    env.pop("SIGNOFF_IPDP", None)
    env.pop("SIGNOFF_IPDN", None)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dc.py")], env=env, capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    sim_hot = float(re.search(r"^ptat_ua = (\S+)$", r.stdout, re.M).group(1)) * 1e-6
    hand_hot = vt(125) * math.log(8) / rppd_ohm(*R_PTAT, temp_c=125)
    assert hand_hot == pytest.approx(49.58e-6, rel=1e-3)
    assert sim_hot == pytest.approx(hand_hot, rel=0.08)
    # the temperature law alone: PTAT over the resistor's own coefficients
    sim_cold = figures("dc")["ptat_ua"] * 1e-6
    hand_cold = vt(27) * math.log(8) / rppd_ohm(*R_PTAT)
    assert sim_hot / sim_cold == pytest.approx(hand_hot / hand_cold, rel=0.02)


def test_idd_against_the_sum_of_the_bias_currents():
    f = figures("dc")
    unit = f["ptat_ua"] * 1e-6
    hand = sum(UNITS.values()) * unit + 2 * f["idm1_min_ua"] * 1e-6
    assert sum(UNITS.values()) == pytest.approx(209.775)
    # the Q2 sinks sit at VDS 1.3 V against their reference's 0.9 V, and the npn base currents add
    assert f["idd_ma"] * 1e-3 == pytest.approx(hand, rel=0.06)


def test_vce_max_is_q2_and_equals_its_node_voltages_and_the_hand_sum():
    f = figures("dc")
    names, rows = tisrun.read_raw(os.path.join(RUN, "spec", "dc", "tt", "stage1.raw"))
    v = dict(zip(names, rows[-1]))
    q2 = v["v(vdd_dut)"] - min(v["v(outp)"], v["v(outn)"])
    assert f["vce_max_v"] == pytest.approx(q2, abs=1e-3)
    unit = f["ptat_ua"] * 1e-6
    v_rc1 = UNITS["tail"] / 2 * unit * rppd_ohm(*RC1)
    i_q2 = 16 * unit + f["idm1_min_ua"] * 1e-6
    vbe_q2 = VBE_Q2_1MA_TT - vt(27) * math.log(Q2_NX * 1e-3 / i_q2)
    assert f["vce_max_v"] == pytest.approx(v_rc1 + vbe_q2, rel=0.03)


def test_zt_1g_against_rf_a_over_a_plus_1():
    """R_F A/(A+1), A the loop's gain from INP to OUTP: the Q0 pair's gm degenerated by its emitter
    resistance into RC1, times the follower Q2 into R_F."""
    dc, ac = figures("dc"), figures("ac")
    unit = dc["ptat_ua"] * 1e-6
    rf = 4 * rppd_ohm(*RF_SEGMENT)
    ic_side = UNITS["tail"] / 2 * unit
    re_side = VBIC_RE_NX1 / 2 / 4          # two units of Nx = 4 a side
    a_cascode = rppd_ohm(*RC1) / (vt(27) / ic_side + re_side)
    i_q2 = 16 * unit + dc["idm1_min_ua"] * 1e-6
    r_out_q2 = vt(27) / i_q2 + VBIC_RE_NX1 / Q2_NX
    a = a_cascode * rf / (rf + r_out_q2)
    hand_db = 20 * math.log10(rf * a / (a + 1))
    assert hand_db == pytest.approx(49.04, abs=0.05)
    assert ac["zt_1g_dbohm"] == pytest.approx(hand_db, abs=1.0)
