"""analysis/: the paper's equations in sympy, the ideal circuit against them in ngspice (with the planted
cases that must miss their bounds), and the readers of ngspice's output and of signoff's results."""

import cmath
import math
import os
import sys

import pytest
import sympy as sp

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ac  # noqa: E402
import compare  # noqa: E402
import eq1  # noqa: E402
import tis_equations as eq  # noqa: E402
import tis_op  # noqa: E402
import tis_cases  # noqa: E402

CASES = os.path.join(HERE, "cases")

# the design review's case for R7 (Rs 30 Ohm, Cpd 38 fF, Lbw 150 pH, C_pi 60 fF), A and tau of a TIS near
# the paper's bandwidth
REVIEW = compare.Parameters(A=7.0, tau=3e-12, R_F=300.0, C_pi=60e-15, C_pd=38e-15, R_s=30.0, L_bw=150e-12)


def zero(expression):
    return sp.simplify(sp.together(expression)) == 0


# the equations

def test_eq7_is_eq3_with_eq4_and_eq5():
    assert zero(eq.asymptotic(eq.H_inf_zbw0, eq.T_zbw0) - eq.H_zbw0)


def test_eq9_and_eq12_are_the_pd_and_input_networks():
    assert zero(eq.pd_network - (1 + eq.s * eq.R_s * eq.C_pd + eq.s**2 * eq.L_bw * eq.C_pd))
    assert zero(eq.loop_network - (1 + eq.s * eq.R_s * eq.C_eq + eq.s**2 * eq.L_bw * eq.C_eq))


def test_eq8_is_exact_and_eq10_drops_exactly_the_reviewed_term():
    """H(T=inf) of (8) is exact; the exact loop differs from (10) by s (R_s + s L_bw)(C_pd - C_eq) in the
    denominator of (1 + s C_T R_F)(1 + s C_eq Z_bw) (design review R7)."""
    exact = (1 / eq.T_exact).subs(eq.DERIVED)
    paper = (1 / eq.T).subs(eq.DERIVED)
    assert zero(exact - paper - ((1 + eq.s * eq.tau) * eq.dropped / eq.loop_numerator).subs(eq.DERIVED))
    assert zero((eq.H / eq.H_exact - 1 - eq.relative_dropped).subs(eq.DERIVED))


def test_eq8_to_eq12_become_eq7_without_the_bondwire():
    full = eq.H.subs(eq.DERIVED)
    full = full.subs({eq.pd_network: 1 + eq.s * eq.R_s * eq.C_pd + eq.s**2 * eq.L_bw * eq.C_pd})
    simple = sp.simplify(full).subs({eq.L_bw: 0, eq.R_s: 0})
    assert zero(simple - eq.H_zbw0.subs(eq.DERIVED))


def test_eq1_is_the_current_through_rf_by_hand():
    # tt, the dc bench's dark point: VDD 2.5 V, 0.3313 V on R_c1, Vbe 0.8448 and 0.8355 V, Vcm 0.3953 V
    values = {eq.V_DD: 2.5, eq.R_c1: 102.86, eq.I_b1: 2 * 0.3313 / 102.86, eq.I_b0: 0.0, eq.V_be_Q2: 0.8448,
              eq.V_cm: 0.3953, eq.V_be_Q0: 0.8355, eq.R_F: 318.86}
    hand = (2.5 - 0.3313 - 0.8448 - 0.3953 - 0.8355) / 318.86
    assert float(eq.I_D_M1.subs(values)) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(291.9e-6, rel=1e-3)
    by_drop = eq.I_D_M1_by_drop.subs({eq.V_c1: 0.3313, **values})
    assert float(by_drop) == pytest.approx(hand, rel=1e-9)
    # an Ib0 into the RC1 node lifts the output and so I_D,M1
    assert float(eq.I_D_M1.subs({**values, eq.I_b0: 1e-3})) > hand


def test_bound_by_hand_at_one_frequency():
    """r = |(1 + s tau) s Z (C_pd - C_eq) / ((1 + s tau)(1 + s C_T R_F)(1 + s C_eq Z) + A (1 + s C_pd Z))|,
    written out in complex arithmetic at 50 GHz."""
    p, s = REVIEW, 2j * math.pi * 50e9
    c_t, c_eq = p.C_pd + p.C_pi, p.C_pd * p.C_pi / (p.C_pd + p.C_pi)
    z = p.R_s + s * p.L_bw
    d = (1 + s * p.tau) * (1 + s * c_t * p.R_F) * (1 + s * c_eq * z)
    r = abs((1 + s * p.tau) * s * z * (p.C_pd - c_eq) / (d + p.A * (1 + s * p.C_pd * z)))
    assert compare.bound_db(p, [50e9])[0] == pytest.approx(-20 * math.log10(1 - r), rel=1e-9)


# the ideal circuit

def hand_zbw0(p, f):
    """The L_bw = 0 circuit by its node equation: I = v (1/Z_C) + (v - vout)/R_F, vout = -A v/(1 + s tau)."""
    s = 2j * math.pi * f
    a = p.A / (1 + s * p.tau)
    v = 1 / (s * (p.C_pi + p.C_pd) + (1 + a) / p.R_F)
    return -a * v


def test_ideal_circuit_by_hand_at_two_points(tmp_path):
    freqs, zt = compare.run_ideal(REVIEW, True, str(tmp_path))
    for f in (1e9, 30e9):
        k = min(range(len(freqs)), key=lambda k: abs(freqs[k] - f))
        assert abs(zt[k] - hand_zbw0(REVIEW, freqs[k])) < 1e-9 * abs(zt[k])
    # the amplifier inverts: Zt is negative at 1 GHz, as the paper's H is read in magnitude
    k = min(range(len(freqs)), key=lambda k: abs(freqs[k] - 1e9))
    assert zt[k].real < 0


def test_ideal_circuit_holds_eq7_and_eq8_to_eq12(tmp_path):
    result = compare.ideal_comparisons(REVIEW, str(tmp_path))
    assert result["eq7"]["met"] and result["eq7"]["max_diff_db"] < 1e-6
    second = result["eq8_12"]
    assert second["met"]
    # design review R7: about 0.4 dB below the -3 dB frequency for a bound of about 1 dB
    assert 0.3 < second["max_diff_db"] < second["bound_db"] < 1.0


def test_planted_a_doubled_misses_both_bounds(tmp_path):
    result = compare.ideal_comparisons(REVIEW, str(tmp_path), eq.H_zbw0.subs(eq.A, 2 * eq.A),
                                       eq.H.subs(eq.A, 2 * eq.A))
    assert not result["eq7"]["met"]
    assert not result["eq8_12"]["met"]


def test_planted_c_pd_in_place_of_c_eq_in_eq12_misses_its_bound(tmp_path):
    result = compare.ideal_comparisons(REVIEW, str(tmp_path), None, eq.H.subs(eq.C_eq, eq.C_pd))
    assert result["eq7"]["met"]
    assert not result["eq8_12"]["met"]
    assert result["eq8_12"]["max_diff_db"] > 3 * result["eq8_12"]["bound_db"]


def test_planted_l_bw_swapped_with_c_pd_in_q0_of_eq9_misses_its_bound(tmp_path):
    q_0 = sp.sqrt(eq.C_pd / eq.L_bw) / eq.R_s
    pd_network = 1 + eq.s / (eq.omega_n0 * q_0) + (eq.s / eq.omega_n0)**2
    swapped = eq.asymptotic(eq.H_inf_zbw0 / pd_network, eq.T_zbw0 * pd_network / eq.loop_network)
    result = compare.ideal_comparisons(REVIEW, str(tmp_path), None, swapped)
    assert not result["eq8_12"]["met"]


def test_a_point_just_outside_the_bound_misses(tmp_path):
    freqs, zt = compare.run_ideal(REVIEW, True, str(tmp_path))
    worse = 10 ** ((compare.BOUND_ZBW0_DB + compare.ROUNDING_DB + 1e-3) / 20)
    better = 10 ** ((compare.BOUND_ZBW0_DB - 1e-3) / 20)
    for factor, met in ((worse, False), (better, True), (1 / worse, False), (1 / better, True)):
        k = 100  # 100 MHz, inside the band
        shifted = list(zt)
        shifted[k] = shifted[k] * factor
        assert compare.compare((freqs, shifted), eq.H_zbw0, REVIEW, compare.BOUND_ZBW0_DB)["met"] is met


def test_bandwidth_is_the_ac_bench_definition():
    """A pole at 10 GHz with peaking near 7 GHz and a high-pass corner at 100 MHz, 20 points a decade."""
    freqs = [1e7 * 10 ** (k / 20) for k in range(81)]
    levels = [60 + 10 * math.log10(f**2 / (f**2 + 1e16)) - 10 * math.log10(1 + (f / 10e9) ** 2)
              + 2 * math.exp(-((math.log10(f) - math.log10(7e9)) / 0.1) ** 2) for f in freqs]
    bench = ac.figures(list(zip(freqs, levels)))
    assert compare.bandwidth(freqs, levels) / 1e9 == pytest.approx(bench["bw_ghz"], rel=1e-12)
    assert compare.at_1ghz(freqs, levels) == pytest.approx(bench["zt_1g_dbohm"], rel=1e-12)
    with pytest.raises(compare.CompareError, match="does not fall 3 dB"):
        compare.bandwidth(freqs[:61], [60.0] * 61)


# ngspice's output, missing or garbled

def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no rawfile"):
        compare.read_curve(str(tmp_path / "ideal.raw"))


@pytest.mark.parametrize("name", ["raw_ac_garbled.ascii", "raw_ac_short.ascii", "raw_noise.ascii"])
def test_garbled_rawfile_fails(name):
    with pytest.raises(compare.CompareError):
        compare.read_curve(os.path.join(CASES, name))


def test_nan_in_a_rawfile_fails(tmp_path):
    with open(os.path.join(CASES, "raw_ac.ascii")) as f:
        text = f.read()
    path = tmp_path / "nan.raw"
    path.write_text(text.replace("6.000000000000000e+02,8.000000000000000e+02", "nan,8.000000000000000e+02"))
    with pytest.raises(compare.CompareError, match="not a finite number"):
        compare.read_curve(str(path))


def test_ngspice_error_fails(tmp_path):
    deck = compare.deck(REVIEW, False, "ideal.raw").replace("xtis pd out ideal_tis", "xtis pd out no_such_cell")
    with pytest.raises(compare.CompareError):
        compare.run_ngspice(deck, str(tmp_path))


def test_op_print_missing_or_garbled_fails():
    wanted = {("x", "gm"): "@q.xdut.xq0.xqa1.qnpn13g2[gm]"}
    good = "@q.xdut.xq0.xqa1.qnpn13g2[gm] = 5.293657e-02\n"
    assert tis_op.parse_printed(good, wanted)[("x", "gm")] == pytest.approx(0.05293657)
    with pytest.raises(tis_op.OpError, match="printed no"):
        tis_op.parse_printed("", wanted)
    with pytest.raises(tis_op.OpError, match="not a number"):
        tis_op.parse_printed(good.replace("5.293657e-02", "5.29x"), wanted)
    with pytest.raises(tis_op.OpError, match="nan"):
        tis_op.parse_printed(good.replace("5.293657e-02", "nan"), wanted)


# the half circuit by its nets

def test_half_circuit_of_the_design_netlist(tmp_path):
    setup = tis_cases.setup(tmp_path, name="tis_design.spice")
    parts = tis_op.half_circuit(setup.devices, setup.nets)
    assert len(parts["q0"]) >= 1 and len(parts["q1"]) >= 1 and len(parts["q2"]) == 1
    assert len(parts["rf"]) == 4 and len(parts["rc1"]) == 1 and len(parts["m1"]) == 1
    assert setup.nets.same(parts["rf"][0].terms["1"], "outp") or setup.nets.same(parts["rf"][0].terms["2"], "outp")
    other = tis_op.half_circuit(setup.devices, setup.nets, "inn", "outn")
    assert {d.path for d in other["q0"]}.isdisjoint(d.path for d in parts["q0"])


def test_half_circuit_without_a_cascode_or_with_rf_cut_fails(tmp_path):
    text = tis_cases.read("tis_design.spice")
    lines = text.splitlines()
    q1 = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower().startswith("xq")
          and "cp" in line.lower().split()[3:4]]
    assert q1, "the case has a cascode with its emitter on cp"
    no_cascode = "\n".join(line for k, line in enumerate(lines) if k not in q1)
    setup = tis_cases.setup(tmp_path, no_cascode, "tis_design.spice")
    with pytest.raises(tis_op.OpError, match="cascode"):
        tis_op.half_circuit(setup.devices, setup.nets)
    cut = text.replace("xra3 rfp2 rfp3 VSS rppd", "xra3 rfp2 rfcut VSS rppd")
    assert cut != text
    setup = tis_cases.setup(tmp_path, cut, "tis_design.spice")
    with pytest.raises(tis_op.OpError, match="R_F: 0 rppd segments"):
        tis_op.half_circuit(setup.devices, setup.nets)


def test_spice_numbers_and_the_fixture():
    assert tis_op.spice_number("38f") == pytest.approx(38e-15)
    assert tis_op.spice_number("150p") == pytest.approx(150e-12)
    assert tis_op.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(tis_op.OpError):
        tis_op.spice_number("x38")
    fix = tis_op.fixture()
    assert fix == {"C_pd": pytest.approx(38e-15), "R_s": pytest.approx(30.0), "L_bw": pytest.approx(150e-12),
                   "C_esd": pytest.approx(50e-15), "C_load": pytest.approx(50e-15)}


# equation (1) against the bench

def side(current):
    return {"I_eq1": current}


@pytest.mark.parametrize("inp, inn", [(300e-6, 310e-6), (310e-6, 300e-6)])
def test_eq1_pairs_the_smaller_side_with_idm1_min_in_both_orders(inp, inn):
    result = eq1.judge({"inp": side(inp), "inn": side(inn)}, 290e-6, 305e-6, "tt")
    smaller = "inp" if inp < inn else "inn"
    assert result["sides"][smaller]["I_D_M1"] == 290e-6
    assert result["sides"][smaller]["difference"] == pytest.approx(10e-6)
    assert result["met"]


@pytest.mark.parametrize("relative, met", [(0.0999, True), (0.1001, False), (-0.0001, False), (1.0, False),
                                           (-1.5, False)])
def test_eq1_bound_just_inside_and_outside(relative, met):
    bench = 200e-6
    current = bench * (1 + relative)
    assert eq1.judge({"inp": side(current), "inn": side(current)}, bench, bench, "tt")["met"] is met


@pytest.mark.parametrize("raw, message", [(None, "no rawfile"), ("raw_dc_garbled.ascii", "garbled"),
                                          ("raw_dc_short.ascii", "5 values for 2 points"),
                                          ("raw_dc.ascii", "stage 1 stopped after 2 of 21")])
def test_eq1_bench_op_missing_or_garbled(tmp_path, raw, message):
    folder = tmp_path / "spec" / "dc" / "tt_ipdn_0_ipdp_0"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=2.5\n")
    (folder / "cells.spice").write_text(tis_cases.read("tis_design.spice"))
    if raw:
        (folder / "stage1.raw").write_text(tis_cases.read(raw))
    with pytest.raises(eq1.Eq1Error, match=message):
        eq1.from_bench(str(tmp_path), "tt", str(tmp_path / "work"))


def test_eq1_bench_currents_missing_or_garbled(tmp_path):
    with pytest.raises(eq1.Eq1Error, match="no .*values.csv"):
        eq1.bench_currents(str(tmp_path), "tt")
    (tmp_path / "spec").mkdir()
    values = tmp_path / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\nidm1_min,tt ipdn=0 ipdp=0,287.592,uA,schematic\n"
                      "idm1_max,tt ipdn=0 ipdp=0,287.6,uA,schematic\n")
    assert eq1.bench_currents(str(tmp_path), "tt") == (287.592, 287.6)
    with pytest.raises(eq1.Eq1Error, match="no idm1_min"):
        eq1.bench_currents(str(tmp_path), "slow_hot")
    values.write_text(values.read_text().replace("287.6,", "28x.6,"))
    with pytest.raises(eq1.Eq1Error, match="28x"):
        eq1.bench_currents(str(tmp_path), "tt")


# the one dependency that analysis/ adds

def test_sympy_is_pinned_by_range_and_installed_by_ci():
    import re
    import tomllib
    with open(os.path.join(ROOT, "pyproject.toml"), "rb") as f:
        dependencies = tomllib.load(f)["project"]["dependencies"]
    sympy = [d for d in dependencies if re.match(r"sympy\b", d)]
    assert len(sympy) == 1 and re.fullmatch(r"sympy>=[0-9.]+,<[0-9.]+", sympy[0].replace(" ", ""))
    with open(os.path.join(ROOT, ".ci", "run")) as f:
        assert 'pip install -q -e ".[test]"' in f.read()
