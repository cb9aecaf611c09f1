"""benches/tran_settle.py: residual and settling of synthetic waveforms whose answers are known by hand, the
band, drift and row limits, the worst over phases and edges in either order, its PD current sources in the
fixture, its comment lines, and its rawfile reader. No ngspice run here."""

import math
import os
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tisrun  # noqa: E402
import tran_settle  # noqa: E402

CASES = os.path.join(HERE, "cases")

# A schedule of three phases over 5 us with a 50 ns output step (101 points), for the synthetic waveforms
PHASES = (("dark", 0.0, 0.0, 0.0), ("lit", 1e-6, 1e-3, 0.0), ("off", 3e-6, 0.0, 0.0))
STOP = 5e-6
STEP = 50e-9
BAND = 5e-3


def hand_wave(dark=0.5e-3, lit_end=-2e-3, lit_jump=100e-3, lit_tau=0.2e-6, off_end=3e-3, off_jump=-60e-3,
              off_tau=0.1e-6):
    """(times, v(outp) - v(outn)) of the synthetic case: a constant until 1 us, then
    lit_end + lit_jump exp(-(t - 1 us) / lit_tau) until 3 us, then off_end + off_jump exp(-(t - 3 us) / off_tau)
    (every value in V). tran_hand.ascii holds the defaults, with v(outn) = 1.3 V."""
    times, vd = [], []
    for k in range(101):
        t = k * STEP
        if t <= 1e-6 + 1e-15:
            v = dark
        elif t <= 3e-6 + 1e-15:
            v = lit_end + lit_jump * math.exp(-(t - 1e-6) / lit_tau)
        else:
            v = off_end + off_jump * math.exp(-(t - 3e-6) / off_tau)
        times.append(t)
        vd.append(v)
    return times, vd


def figs(times, vd, band=BAND):
    return tran_settle.figures(times, vd, PHASES, STOP, STEP, band)


def notes_of(f, lines):
    """The comment lines and figures of figs() as tran_settle.read_notes reads them from a command.log."""
    return tran_settle.read_notes("\n".join(lines + [f"{k} = {f[k]!r}" for k in tran_settle.ORDER]), PHASES)


# --- hand numbers -------------------------------------------------------------------------------------------

def test_case_file_is_the_hand_wave():
    times, vd, rows = tran_settle.read_tran(os.path.join(CASES, "tran_hand.ascii"))
    t2, v2 = hand_wave()
    assert times == pytest.approx(t2, abs=1e-15) and vd == pytest.approx(v2, abs=1e-12)
    assert all(r[2] == 1.3 for r in rows)


def test_residual_and_settling_of_the_hand_wave():
    f, lines = figs(*hand_wave())
    n = notes_of(f, lines)
    # each phase's value at its end: 0.5 mV; -2 + 100 exp(-10) = -1.99546 mV; 3 - 60 exp(-20) = 3.0 mV
    assert n["phase", "dark"]["residual_mv"] == pytest.approx(0.5, abs=1e-9)
    assert n["phase", "lit"]["residual_mv"] == pytest.approx(-1.99546, abs=1e-5)
    assert n["phase", "off"]["residual_mv"] == pytest.approx(3.0, abs=1e-6)
    assert f["residual_mv"] == pytest.approx(3.0, abs=1e-6)
    # lit: |100 exp(-x) - 0.00454| falls through 5 mV between the points at 0.55 and 0.60 us after the edge
    # (6.38825 and 4.97417 mV): 0.55 + 0.05 * 1.38825 / 1.41408 = 0.59909 us; the exponential itself
    # crosses at 0.2 ln(100 / 5.00454) = 0.59897 us
    assert n["edge", "lit"]["settle_us"] == pytest.approx(0.59909, abs=2e-5)
    assert n["edge", "lit"]["excursion_mv"] == pytest.approx(100 * math.exp(-0.25) - 100 * math.exp(-10), abs=1e-4)
    # off: -60 exp(-x) through -5 mV between 0.20 and 0.25 us (-8.1201 and -4.9251 mV):
    # 0.20 + 0.05 * 3.1201 / 3.1950 = 0.24883 us; the exponential: 0.1 ln 12 = 0.24849 us
    assert n["edge", "off"]["settle_us"] == pytest.approx(0.24883, abs=2e-5)
    assert n["edge", "off"]["excursion_mv"] == pytest.approx(-60 * math.exp(-0.5), abs=1e-4)
    assert f["settle_us"] == pytest.approx(0.59909, abs=2e-5)


def test_settling_follows_tau_ln_of_error_over_band():
    # 300 mV decaying with tau 0.2 us: 0.2 ln(300 / 5) = 0.8189 us; the 50 ns points and linear
    # interpolation move it by under 0.5%
    f, lines = figs(*hand_wave(lit_jump=300e-3, lit_tau=0.2e-6))
    assert notes_of(f, lines)["edge", "lit"]["settle_us"] == pytest.approx(0.2 * math.log(300 / 5), rel=5e-3)


# --- limits: the row, the band, the drift ---------------------------------------------------------------------

def residual_row():
    with open(os.path.join(ROOT, "signoff", "tis.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["name"] == "residual"]
    assert len(rows) == 1
    return rows[0]


@pytest.mark.parametrize("end_mv, inside", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_residual_just_inside_and_just_past_the_5_mv_row(end_mv, inside):
    row = residual_row()
    assert row["figure"] == "tran_settle.residual_mv" and (row["min"], row["max"]) == (-5, 5)
    f, _ = figs(*hand_wave(off_end=end_mv * 1e-3))
    assert f["residual_mv"] == pytest.approx(end_mv, abs=1e-6)
    assert (row["min"] <= f["residual_mv"] <= row["max"]) == inside


def bump(error_mv):
    """The hand wave with one point, 2.0 us (1 us after the lit edge), error_mv off the lit phase's end."""
    times, vd = hand_wave()
    k = times.index(min(times, key=lambda t: abs(t - 2e-6)))
    vd[k] = vd[60] + error_mv * 1e-3
    return times, vd, k


def test_a_point_just_inside_the_band_leaves_the_settling():
    times, vd, _ = bump(4.99)
    assert figs(times, vd)[0]["settle_us"] == pytest.approx(0.59909, abs=2e-5)


def test_a_point_just_outside_the_band_moves_the_settling_to_it():
    times, vd, k = bump(5.01)
    # the error falls from 5.01 mV at 1.00 us after the edge to about 0 at 1.05 us (-0.00454 + 100 exp(-5.25)
    # = 0.5201 mV): through 5 mV at 1.00 + 0.05 * 0.01 / (5.01 - 0.5201) = 1.000111 us
    after = vd[k + 1] - vd[60]
    hand = 1.0 + 0.05 * (5.01 - 5.0) / (5.01 - 1e3 * after)
    assert figs(times, vd)[0]["settle_us"] == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(1.000111, abs=1e-6)


@pytest.mark.parametrize("drift_mv, ok", [(0.49, True), (0.51, False)])
def test_drift_in_a_phases_last_quarter_just_inside_and_past_a_tenth_of_the_band(drift_mv, ok):
    # the lit phase's last quarter is 2.5 to 3 us; one point at 2.6 us departs drift_mv from its end
    times, vd = hand_wave()
    k = times.index(min(times, key=lambda t: abs(t - 2.6e-6)))
    vd[k] = vd[60] + drift_mv * 1e-3
    if ok:
        f, lines = figs(times, vd)
        assert notes_of(f, lines)["phase", "lit"]["drift_mv"] == pytest.approx(drift_mv, abs=1e-6)
    else:
        with pytest.raises(tran_settle.FigureError, match="lit moves"):
            figs(times, vd)


# --- the worst, in either order ---------------------------------------------------------------------------------

@pytest.mark.parametrize("dark, off_end, worst", [(-3.5e-3, 3e-3, -3.5), (3e-3, -3.5e-3, -3.5),
                                                    (3.5e-3, -3e-3, 3.5), (-3e-3, 3.5e-3, 3.5)])
def test_residual_is_the_signed_end_value_of_largest_magnitude_in_either_order(dark, off_end, worst):
    f, lines = figs(*hand_wave(dark=dark, off_end=off_end))
    assert f["residual_mv"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("lit_tau, off_tau, worst", [(0.2e-6, 0.1e-6, "lit"), (0.1e-6, 0.2e-6, "off")])
def test_settling_is_the_longest_edge_in_either_order(lit_tau, off_tau, worst):
    f, lines = figs(*hand_wave(lit_tau=lit_tau, off_tau=off_tau))
    n = notes_of(f, lines)
    assert f["settle_us"] == pytest.approx(n["edge", worst]["settle_us"], rel=1e-5)
    assert f["settle_us"] > n["edge", ({"lit", "off"} - {worst}).pop()]["settle_us"]
    assert lines[-1].endswith(f"settle_us from the edge into {worst}")


def test_an_edge_that_stays_inside_the_band_settles_in_0():
    f, lines = figs(*hand_wave(lit_jump=4e-3, off_jump=-4.9e-3))
    n = notes_of(f, lines)
    assert n["edge", "lit"]["settle_us"] == 0.0 and n["edge", "off"]["settle_us"] == 0.0


# --- short, missing, garbled ------------------------------------------------------------------------------------

def test_a_transient_that_stops_early_fails():
    times, vd = hand_wave()
    with pytest.raises(tran_settle.FigureError, match="stopped at"):
        figs(times[:-1], vd[:-1])


def test_a_gap_of_more_than_1_5_steps_fails():
    times, vd = hand_wave()
    del times[40:42], vd[40:42]
    with pytest.raises(tran_settle.FigureError, match="gap"):
        figs(times, vd)


def test_a_phase_end_that_is_not_reached_fails():
    # the schedule's last phase starts after the run's end
    times, vd = hand_wave()
    with pytest.raises(tran_settle.FigureError, match="phases"):
        tran_settle.figures(times, vd, PHASES + (("late", 6e-6, 0.0, 0.0),), STOP, STEP, BAND)


@pytest.mark.parametrize("cut", ["start", "order", "one"])
def test_times_not_from_0_or_not_rising_or_a_single_point_fail(cut):
    times, vd = hand_wave()
    if cut == "start":
        times, vd = times[1:], vd[1:]
    elif cut == "order":
        times[10], times[11] = times[11], times[10]
    else:
        times, vd = times[:1], vd[:1]
    with pytest.raises(tran_settle.FigureError):
        figs(times, vd)


@pytest.mark.parametrize("case", ["no_such.ascii", "tran_garbled.ascii", "tran_short.ascii", "tran_nan.ascii",
                                  "tran_vectors.ascii", "raw_dc.ascii", "tis_small.spice"])
def test_read_tran_of_a_missing_garbled_or_short_rawfile_fails(case):
    with pytest.raises(tran_settle.FigureError):
        tran_settle.read_tran(os.path.join(CASES, case))


# --- the fixture's PD sources -------------------------------------------------------------------------------------

def test_pwl_has_100_ps_edges_at_each_phase_start():
    assert tran_settle.pwl(PHASES, 2) == "pwl(0 0 1e-06 0 1.0001e-06 0.001 3e-06 0.001 3.0001e-06 0)"
    assert tran_settle.pwl(tran_settle.PHASES, 3) == ("pwl(0 0 2e-06 0 2.0001e-06 0.0005 2.2e-05 0.0005 "
                                                       "2.20001e-05 0 3.2e-05 0 3.20001e-05 0 6.2e-05 0 6.20001e-05 0)")


def test_fixture_copy_adds_one_source_into_each_pd_node_before_its_end():
    with open(tisrun.FIXTURE) as f:
        base = f.read()
    text = tran_settle.fixture_text(base)
    lines = text.splitlines()
    added = [l for l in lines if l.startswith("itran_")]
    assert [l.split()[:3] for l in added] == [["itran_pdp", "0", "pdp"], ["itran_pdn", "0", "pdn"]]
    assert lines.index(added[-1]) + 1 == lines.index(".ends fixture")
    # everything else is the fixture unchanged
    assert [l for l in lines if l not in added][2:] == base.splitlines()


@pytest.mark.parametrize("broken", ["no_ends", "no_pdp", "two_ends"])
def test_fixture_without_its_end_or_pd_node_fails(broken):
    with open(tisrun.FIXTURE) as f:
        base = f.read()
    text = {"no_ends": base.replace(".ends fixture", ""),
            "no_pdp": base.replace("fpd 0 pdp", "fpd 0 pdq"),
            "two_ends": base + ".ends fixture\n"}[broken]
    with pytest.raises(tran_settle.FigureError):
        tran_settle.fixture_text(text)


def test_setup_includes_the_fixture_that_the_bench_names(tmp_path):
    from tis_cases import setup
    s = setup(tmp_path)
    assert f".include {tisrun.FIXTURE}" in s.circuit("t")
    s.fixture = str(tmp_path / "fixture_tran.sp")
    assert f".include {tmp_path / 'fixture_tran.sp'}" in s.circuit("t")
    assert tisrun.FIXTURE not in s.circuit("t")


# --- its comment lines --------------------------------------------------------------------------------------------

def full_output():
    """The bench's output on the hand wave stretched to its own schedule (80 us, 10 ns)."""
    times = [k * tran_settle.STEP for k in range(tran_settle.POINTS + 1)]
    vd = [1e-3 * math.exp(-t / 1e-6) if t > 2e-6 else 0.0 for t in times]
    f, notes = tran_settle.figures(times, vd)
    return "\n".join(notes + [f"{k} = {f[k]:.6g}" for k in tran_settle.ORDER])


def test_read_notes_gives_every_phase_edge_and_figure():
    n = tran_settle.read_notes(full_output())
    assert {k for k in n if k[0] == "phase"} == {("phase", p[0]) for p in tran_settle.PHASES}
    assert {k for k in n if k[0] == "edge"} == {("edge", p[0]) for p in tran_settle.PHASES[1:]}
    assert n["phase", "step_2m"]["ipdp_ma"] == 2.0 and n["phase", "pulse"]["ipdn_ma"] == 0.5
    assert n["figure", "settle_us"] == 0.0


@pytest.mark.parametrize("change", ["garble", "drop", "twice", "figure"])
def test_read_notes_of_a_garbled_or_short_output_fails(change):
    text = full_output()
    lines = text.splitlines()
    edge = next(k for k, l in enumerate(lines) if l.startswith("* edge"))
    if change == "garble":
        lines[edge] = lines[edge].replace("settle_us = ", "settle_us = x")
    elif change == "drop":
        del lines[edge]
    elif change == "twice":
        lines.append(lines[0])
    else:
        lines = [l for l in lines if not l.startswith("residual_mv")]
    with pytest.raises(tran_settle.FigureError):
        tran_settle.read_notes("\n".join(lines))


# --- the command --------------------------------------------------------------------------------------------------

def run_main(monkeypatch, capsys, tmp_path, **env):
    for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    code = tran_settle.main()
    return code, capsys.readouterr()


@pytest.mark.parametrize("name, value", [("SIGNOFF_IPDP", "2m"), ("SIGNOFF_IPDN", "1u"), ("SIGNOFF_IPDP", "2x")])
def test_bench_at_a_pd_current_set_by_a_row_exits_1(monkeypatch, capsys, tmp_path, name, value):
    code, out = run_main(monkeypatch, capsys, tmp_path, SIGNOFF_VDD="2.5", **{name: value})
    assert code == 1 and name in out.err and out.out == ""


def test_bench_without_its_environment_exits_1(monkeypatch, capsys, tmp_path):
    code, out = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and "SIGNOFF_VDD" in out.err and out.out == ""
