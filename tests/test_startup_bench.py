"""benches/startup.py: the ramp and PD currents it accepts, the MOS on the inputs by their nets, and its
figures from transient vectors, the worst over INP and INN and over devices in either order. No ngspice
run here."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import startup  # noqa: E402
import tisnet  # noqa: E402
import tisrun  # noqa: E402
import tis_cases  # noqa: E402
from tis_cases import read, setup  # noqa: E402

CASES = os.path.join(HERE, "cases")
CORE = "@q.xdut.xptat.xq1.qnpn13g2[ic]"





def tran(series, core=(38e-6, 40e-6)):
    """(names, rows) as tisrun.read_raw gives them, from {net: [V]} and the core's collector current."""
    n = len(core)
    names = ["time"] + [f"v({net})" for net in series] + [f"i({CORE})"]
    rows = [[1e-6 * k] + [v[k] for v in series.values()] + [core[k]] for k in range(n)]
    return names, rows


def nmos(path, d, g, s, b="0"):
    return tisnet.Device(path, "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": b}, {})


M1P = nmos("xdut.xm1.xmp", "inp", "xdut.gp", "0")
SWN = nmos("xdut.xrf.xtn", "outn", "0", "inn")
BASE = {"vdd": [0.0, 1.0, 2.5], "outp": [0.0, 1.0, 1.3001], "outn": [0.0, 1.0, 1.3], "xdut.gp": [0.2, 0.5, 0.6]}


# --- ramp and PD currents -----------------------------------------------------------------------------------

@pytest.mark.parametrize("value, seconds", [("10n", 10e-9), ("10u", 10e-6), (" 10u ", 10e-6)])
def test_ramp_of_10_ns_and_10_us(monkeypatch, value, seconds):
    monkeypatch.setenv("SIGNOFF_RAMP", value)
    assert startup.ramp_time() == seconds


@pytest.mark.parametrize("value", ["1u", "10", "", None])
def test_other_or_no_ramp_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_RAMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RAMP", value)
    with pytest.raises(startup.FigureError, match="SIGNOFF_RAMP"):
        startup.ramp_time()


def run_main(monkeypatch, capsys, tmp_path, **env):
    for name in ("SIGNOFF_RAMP", "SIGNOFF_IPDP", "SIGNOFF_IPDN", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    code = startup.main()
    return code, capsys.readouterr().err


@pytest.mark.parametrize("ramp", [None, "1u"])
def test_bench_without_a_known_ramp_exits_1(monkeypatch, capsys, tmp_path, ramp):
    code, err = run_main(monkeypatch, capsys, tmp_path, **({} if ramp is None else {"SIGNOFF_RAMP": ramp}))
    assert code == 1 and "SIGNOFF_RAMP" in err


@pytest.mark.parametrize("name, value", [("SIGNOFF_IPDP", "1m"), ("SIGNOFF_IPDN", "2.1m"), ("SIGNOFF_IPDP", "2x")])
def test_bench_at_a_pd_current_other_than_2_ma_exits_1(monkeypatch, capsys, tmp_path, name, value):
    code, err = run_main(monkeypatch, capsys, tmp_path, SIGNOFF_RAMP="10n", **{name: value})
    assert code == 1 and name in err


def test_bench_at_2_ma_passes_the_pd_check(monkeypatch, capsys, tmp_path):
    # it goes on to the run and stops there: no header
    code, err = run_main(monkeypatch, capsys, tmp_path, SIGNOFF_RAMP="10n", SIGNOFF_IPDP="2m", SIGNOFF_IPDN="2e-3")
    assert code == 1 and "SIGNOFF_IPD" not in err and "header" in err


# --- MOS on the inputs by their nets ------------------------------------------------------------------------

def test_input_mos_are_m1_and_the_trim_switches(tmp_path):
    s = setup(tmp_path)
    assert sorted(d.path for d in startup.input_mos(s.devices, s.nets)) == [
        "xdut.xm1.xmn", "xdut.xm1.xmp", "xdut.xrf.xtn", "xdut.xrf.xtp"]


def test_input_mos_include_those_on_an_input_piece(tmp_path):
    s = setup(tmp_path, name="tis_small_flat.spice")
    assert sorted(d.path for d in startup.input_mos(s.devices, s.nets)) == [
        "xdut.x17", "xdut.x21", "xdut.x22", "xdut.x23"]


def test_netlist_without_a_mos_on_the_inputs_fails(tmp_path):
    text = read("tis_small.spice")
    for old, new in (("xmp INP", "xmp nx"), ("xmn INN", "xmn nx"), ("xtp OUTP RFT0 INP", "xtp OUTP RFT0 nx"),
                     ("xtn OUTN RFT0 INN", "xtn OUTN RFT0 nx")):
        assert old in text
        text = text.replace(old, new)
    s = setup(tmp_path, text)
    with pytest.raises(startup.FigureError):
        startup.input_mos(s.devices, s.nets)


# --- figures from the transient -----------------------------------------------------------------------------

def test_ptat_current_and_offset_are_read_at_the_end():
    names, rows = tran(dict(BASE, inp=[0.0, 0.8, 0.9], inn=[0.0, 0.8, 0.9]), core=(1e-6, 30e-6, 40e-6))
    f, _ = startup.figures(names, rows, CORE, [M1P])
    assert f["ptat_ua"] == pytest.approx(40.0) and f["offset_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("swap", [False, True])
def test_vin_max_and_over_vdd_are_the_greatest_over_inp_and_inn_either_way(swap):
    a, b = [0.7, 1.2, 1.0], [0.5, 1.5, 1.1]   # over VDD: 0.7 V and 0.5 V; highest: 1.2 V and 1.5 V
    names, rows = tran(dict(BASE, inp=b if swap else a, inn=a if swap else b), core=(0, 0, 40e-6))
    f, _ = startup.figures(names, rows, CORE, [M1P])
    assert f["vin_max_v"] == pytest.approx(1.5) and f["vin_over_vdd_v"] == pytest.approx(0.7)


@pytest.mark.parametrize("flip", [False, True])
def test_inmos_margin_is_the_least_over_devices_either_order(flip):
    # M1: VDB peaks at 1.2 V (400 mV to 1.6 V); the switch: VSB peaks at 1.5 V (100 mV)
    names, rows = tran(dict(BASE, inp=[0.7, 1.2, 1.0], inn=[0.5, 1.5, 1.1]), core=(0, 0, 40e-6))
    f, notes = startup.figures(names, rows, CORE, [SWN, M1P] if flip else [M1P, SWN])
    assert f["inmos_margin_mv"] == pytest.approx(100.0) and "xdut.xrf.xtn VSB" in notes[0]


@pytest.mark.parametrize("peak, margin_mv", [(1.6001, -0.1), (1.5999, 0.1)])
def test_inmos_margin_just_past_and_inside_the_card_limit(peak, margin_mv):
    names, rows = tran(dict(BASE, inp=[0.7, peak, 1.0], inn=[0.5, 0.6, 0.6]), core=(0, 0, 40e-6))
    f, _ = startup.figures(names, rows, CORE, [M1P])
    assert f["inmos_margin_mv"] == pytest.approx(margin_mv, abs=1e-6)


def test_two_time_points_are_enough():
    names, rows = tran({"vdd": [0, 2.5], "inp": [0, 1], "inn": [0, 1], "outp": [0, 1], "outn": [0, 1],
                        "xdut.gp": [0, 0.5]}, core=(0, 40e-6))
    assert startup.figures(names, rows, CORE, [M1P])[0]["ptat_ua"] == pytest.approx(40.0)


def test_one_time_point_fails():
    names, rows = tran({"vdd": [2.5], "inp": [1], "inn": [1], "outp": [1], "outn": [1], "xdut.gp": [0.5]},
                       core=(40e-6,))
    with pytest.raises(startup.FigureError):
        startup.figures(names, rows, CORE, [M1P])


@pytest.mark.parametrize("drop", ["v(inn)", "v(vdd)", "v(xdut.gp)", f"i({CORE})"])
def test_transient_without_a_vector_fails(drop):
    names, rows = tran(dict(BASE, inp=[0.7, 1.2, 1.0], inn=[0.5, 1.5, 1.1]), core=(0, 0, 40e-6))
    names[names.index(drop)] = "v(other)"
    with pytest.raises(startup.FigureError):
        startup.figures(names, rows, CORE, [M1P])


# --- the fixed list of integration settings ---------------------------------------------------------------

def fake_transients(s, monkeypatch, outcomes):
    """Setup.run replaced: the k-th run fails (None) or writes startup.raw ending at the k-th time; returns
    the decks it was given."""
    def answer(end):
        with open(os.path.join(s.workdir, "startup.raw"), "w") as f:
            f.write("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    f"Variables:\n\t0\ttime\ttime\n\t1\tv(inp)\tvoltage\nValues:\n0\t0\n\t0\n1\t{end!r}\n\t1\n")
        return ""
    return tis_cases.fake_runs(s, monkeypatch, outcomes, answer)


STOP_10N = 10e-9 + startup.TAIL


def test_transient_takes_gear_at_default_tolerances_first(tmp_path, monkeypatch):
    s = setup(tmp_path)
    decks = fake_transients(s, monkeypatch, [STOP_10N])
    _, _, used = startup.transient(s, 10e-9, "@q.xdut.xptat.xq1.qnpn13g2[ic]", {"inp"})
    assert used == "option method=gear" and len(decks) == 1 and "reltol" not in decks[0]


@pytest.mark.parametrize("first", [None, STOP_10N / 2])
def test_transient_that_stops_short_goes_on_to_the_tighter_tolerance(tmp_path, monkeypatch, first):
    s = setup(tmp_path)
    decks = fake_transients(s, monkeypatch, [first, STOP_10N])
    _, _, used = startup.transient(s, 10e-9, "@q.xdut.xptat.xq1.qnpn13g2[ic]", {"inp"})
    assert used == "option method=gear reltol=1e-4" and "reltol=1e-4" in decks[1]


def test_transient_failing_with_every_setting_fails(tmp_path, monkeypatch):
    s = setup(tmp_path)
    fake_transients(s, monkeypatch, [None, STOP_10N / 2])
    with pytest.raises(startup.FigureError, match="every integration setting"):
        startup.transient(s, 10e-9, "@q.xdut.xptat.xq1.qnpn13g2[ic]", {"inp"})
