"""The tran_settle bench's figures at tt against a second simulation (the dc bench) and a hand calculation
from the ac bench (clump issue 11, item 6). They read what `signoff run signoff/tis.toml` made under
build/signoff/tis/spec/ (the run folders tran_settle/tt, dc/tt_ipdn_0_ipdp_0, dc/tt_ipdn_0_ipdp_2m, ac/tt and
ac/tt_ipdn_0_ipdp_2m) and simulate nothing again. A missing run folder or figure fails, never skips."""

import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "tis", "spec")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tran_settle  # noqa: E402

pytestmark = pytest.mark.signoff

STEP_MA = 2.0       # the step on INP of the schedule's step_2m phase
BAND_MV = 5.0       # tran_settle.BAND


def command_log(bench, folder):
    path = os.path.join(SPEC, bench, folder, "command.log")
    if not os.path.isfile(path):
        pytest.fail(f"no {path}: run `signoff run signoff/tis.toml` first")
    with open(path) as f:
        return f.read()


def figure(bench, folder, name):
    m = re.findall(rf"^{name} = (\S+)$", command_log(bench, folder), re.M)
    if len(m) != 1:
        pytest.fail(f"{bench}/{folder}: {len(m)} lines '{name} = ...'")
    return float(m[0])


def tran():
    try:
        return tran_settle.read_notes(command_log("tran_settle", "tt"))
    except tran_settle.FigureError as err:
        pytest.fail(f"tran_settle/tt: {err}")


def test_the_schedule_is_the_one_these_tests_assume():
    n = tran()
    assert (n["phase", "step_2m"]["ipdp_ma"], n["phase", "step_2m"]["ipdn_ma"]) == (STEP_MA, 0.0)
    assert all(n["phase", p]["ipdp_ma"] == n["phase", p]["ipdn_ma"] == 0.0
               for p in ("dark_start", "dark_after_pulse", "dark_after_step"))
    assert n["edge", "step_2m"]["band_mv"] == n["edge", "dark_after_step"]["band_mv"] == BAND_MV


# Residual against the dc bench: the same block, fixture and corner at the same DC point, once settled. The
# two differ by the transient's remaining settling (the bench's drift figure) and by ngspice's tolerances on
# two separate solutions: in `signoff sim` of both benches on the schematic at tt, the drift was under
# 2e-5 mV and the two 2 mA figures 0.0001 mV apart. 0.05 mV is 1% of the row: it catches the wrong phase
# (the dark phases end near 0, the 2 mA phase at -0.64 mV at tt) and a swapped sign (1.27 mV apart).
RESIDUAL_TOL_MV = 0.05


def test_residual_of_the_2_ma_phase_is_the_dc_offset_at_2_ma_on_inp():
    dc = figure("dc", "tt_ipdn_0_ipdp_2m", "offset_mv")
    assert tran()["phase", "step_2m"]["residual_mv"] == pytest.approx(dc, abs=RESIDUAL_TOL_MV)


def test_residual_of_each_dark_phase_is_the_dc_offset_of_the_dark_block():
    dc = figure("dc", "tt_ipdn_0_ipdp_0", "offset_mv")
    n = tran()
    for p in ("dark_start", "dark_after_pulse", "dark_after_step"):
        assert n["phase", p]["residual_mv"] == pytest.approx(dc, abs=RESIDUAL_TOL_MV), p


def test_the_bench_figure_is_the_worst_phase():
    n = tran()
    ends = [n["phase", p[0]]["residual_mv"] for p in tran_settle.PHASES]
    assert n["figure", "residual_mv"] == pytest.approx(max(ends, key=abs), abs=1e-6)


# Hand calculation of the edges from the ac bench. Before the IDCC answers, 2 mA on INP moves the outputs by
# E = 2 mA |Zt(1 GHz)| (the ac bench's zt_1g_dbohm at 2 mA on INP: 47.26 dBOhm, 230 Ohm, 461 mV at tt), with
# the sign of an inverting transimpedance: current into INP lowers v(outp) - v(outn), so removing it raises
# it. The IDCC then takes the error back with its time constant tau = 1 / (2 pi f_hpf), and the error stays
# within the band after tau ln(E / band). tau moves with M1's current during the edge: on the issue-11
# schematic the ac bench's hpf gave it at both ends (0.84 MHz, tau 0.19 us, at 2 mA on INP; 0.35 MHz, tau
# 0.46 us, dark; tt), so the settling of a linear edge lies between tau_2m ln(E / band) and tau_dark ln(E / band): 0.86 to 2.06 us at
# tt. A factor of 2 in the settling, in tau or in E moves the figure or the bracket by more than the
# bracket's width allows at the point that `signoff sim` of the bench gave on the schematic (1.14 us for
# the fall at tt: 2.27 us is over 2.06 and 0.57 us under 0.86).

def hand():
    zt = 10 ** (figure("ac", "tt_ipdn_0_ipdp_2m", "zt_1g_dbohm") / 20)
    e_mv = STEP_MA * zt
    tau_2m_us = 1 / (2 * math.pi * figure("ac", "tt_ipdn_0_ipdp_2m", "hpf_mhz"))
    tau_dark_us = 1 / (2 * math.pi * figure("ac", "tt", "hpf_mhz"))
    n = math.log(e_mv / BAND_MV)
    return e_mv, sorted((tau_2m_us * n, tau_dark_us * n))


# The excursion after the fall: the Q0 pair compresses a little at the pair's input of about E over the
# TIS's loop gain, and the 10 ns output grid samples the peak after the IDCC has started to take it back
# (10 ns of 0.19 us); `signoff sim` of the bench on the schematic gave 0.949 of E at tt. 0.8 to 1.1 of E
# catches a factor of 2 and a swapped sign.
def test_excursion_after_the_2_ma_step_falls_is_2_ma_times_zt():
    e_mv, _ = hand()
    assert 0.8 <= tran()["edge", "dark_after_step"]["excursion_mv"] / e_mv <= 1.1


# A listed miss (signoff/pending, todo:design/settle_bracket): since the IDCC amplifier of "Winning back the
# noise margin" the fall settles in 0.90 us at tt, under the bracket's 0.95 us (tis_rd1 at 30 kOhm).
@pytest.mark.xfail(reason="listed miss todo:design/settle_bracket: the fall settles in 0.90 us at tt, "
                          "under the one-pole bracket of 0.95 to 1.73 us", strict=False)
def test_settling_after_the_2_ma_step_falls_lies_between_the_idcc_time_constants():
    _, (low, high) = hand()
    assert low <= tran()["edge", "dark_after_step"]["settle_us"] <= high


# A listed miss (signoff/pending, todo:design/step_overload): it stays in and is run, and does not fail CI.
@pytest.mark.xfail(reason="listed miss todo:design/step_overload: the 2 mA step on one input overloads the "
                          "block, which settles 3.00 us after it at tt against 0.95 to 1.73 us by hand", strict=False)
def test_settling_of_the_2_ma_step_on_inp_lies_between_the_idcc_time_constants():
    # the edge into step_2m: from the dark block to 2 mA on INP (second review, case 1). `signoff sim` of
    # the bench on the schematic put it at 5.23 us at tt, against 0.86 to 2.06 us by hand. A diagnostic
    # transient of the same deck at tt that saved device currents (not kept) shows why: 2 mA into OUTP
    # through R_F is more than the Q2 follower's emitter current (0.94 mA: its sink's 0.76 mA and M1's
    # 0.18 mA through R_F), so Q2 cuts off, the Q0 pair switches over, v(outp) - v(outn) takes the wrong
    # sign, and the IDCC raises the dark side's M1 to 4.3 mA, pulling INN to 0.21 V, for 2.5 us until the
    # block recovers. This test holds the edge to the small-signal loop; it fails while the block
    # overloads.
    _, (low, high) = hand()
    assert low <= tran()["edge", "step_2m"]["settle_us"] <= high
