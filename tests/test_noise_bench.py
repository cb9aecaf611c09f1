"""benches/noise.py: the band integral and the M1 share of synthetic densities whose answers are known by
hand, a case just past each limit (noise 4.0 uArms, m1_noise 5 %), the largest contributors in either
order, the guards (contributions that miss the total, sources that miss their device, negative or missing
ones), M1 found by its nets, and the noise rawfile's reader. No ngspice run here: the end-to-end cases stop
before the first simulation."""

import math
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
import tisrun  # noqa: E402
from tis_cases import read, setup  # noqa: E402

CASES = os.path.join(HERE, "cases")
F = noise.sweep()
BAND = 25e9 - 10e6          # Hz: the band of both rows
M1P = "onoise_n.xdut.xm1.xmp.nsg13_hv_nmos"
M1N = "onoise_n.xdut.xm1.xmn.nsg13_hv_nmos"
M1 = {"inp": [M1P], "inn": [M1N]}


def synthetic(devices, onoise=None, inoise=None):
    """A Noise on the bench's sweep: devices {vector name: density(f) in V^2/Hz}, each with one source of
    its own density; the total is their sum unless onoise gives it; the input density inoise(f) in A^2/Hz
    (1e-22 unless given)."""
    dev = {n: [d(f) for f in F] for n, d in devices.items()}
    src = {n: [(n + "_thermal", list(v))] for n, v in dev.items()}
    total = [sum(v[k] for v in dev.values()) for k in range(len(F))]
    if onoise is not None:
        total = [onoise(f) for f in F]
    return noise.Noise(list(F), total, [(inoise or (lambda f: 1e-22))(f) for f in F], dev, src)


def const(value):
    return lambda f: value


# --- the sweep and the band integral ------------------------------------------------------------------------

def test_sweep_is_300_points_at_88_a_decade_from_10_mhz():
    assert len(F) == 300 and F[0] == 10e6
    assert F[1] / F[0] == pytest.approx(10 ** (1 / 88), rel=1e-12)
    # the last point is 24.988 GHz: 25 GHz lies less than one step above it
    assert F[-1] == pytest.approx(24.9878e9, rel=1e-5) and F[-1] < 25e9 < F[-1] * 10 ** (1 / 88)


def test_control_runs_the_noise_of_the_output_pair_from_the_fixtures_pd():
    lines = noise.control()
    assert "set sqrnoise" in lines
    assert "noise v(outp,outn) i.xfix.ipd dec 88 10000000.0 25000000000.0 1" in lines


def test_the_input_source_is_the_lit_pds_current_source_in_instance_xfix(tmp_path):
    # ngspice names an element ipd of subcircuit instance xfix i.xfix.ipd: the fixture holds ipd with AC 1
    # on the lit side, and the bench's circuit places the fixture as xfix
    with open(noise.tisrun.FIXTURE) as f:
        fixture = f.read()
    assert re.search(r"^\.subckt fixture .*^ipd 0 pdp dc 0 ac 1$.*^\.ends fixture", fixture, re.M | re.S)
    assert re.search(r"^xfix inp inn outp outn vdd fixture$", setup(tmp_path).circuit("t"), re.M)


def test_integral_of_a_flat_density_is_density_times_the_band():
    assert noise.integrate(F, [3e-18] * len(F)) == pytest.approx(3e-18 * BAND, rel=1e-12)


def test_integral_of_a_density_rising_with_f_by_hand():
    # s = a f: the trapezoids are exact to the last point; above it, up to 25 GHz, the last point's density
    a = 1e-27
    hand = a / 2 * (F[-1] ** 2 - F[0] ** 2) + a * F[-1] * (25e9 - F[-1])
    assert noise.integrate(F, [a * f for f in F]) == pytest.approx(hand, rel=1e-9)
    # and within 0.01 % of the exact a/2 (25 GHz^2 - 10 MHz^2): the band ends at 25 GHz, not at 24.988 GHz
    assert noise.integrate(F, [a * f for f in F]) == pytest.approx(a / 2 * (25e9 ** 2 - 1e14), rel=1e-4)
    assert noise.integrate(F, [a * f for f in F], f_stop=F[-1]) < a / 2 * (25e9 ** 2 - 1e14) * (1 - 5e-4)


def test_integral_to_below_the_last_point_fails():
    with pytest.raises(noise.FigureError, match="below the last point"):
        noise.integrate(F, [1.0] * len(F), f_stop=20e9)


# --- the figures by hand ------------------------------------------------------------------------------------

def test_in_rms_of_a_flat_input_density_by_hand():
    # (20 pA/rtHz)^2 over 24.99 GHz: 20e-12 * sqrt(24.99e9) = 3.16165 uArms
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)}, inoise=const(20e-12 ** 2))
    assert noise.figures(n, M1)[0]["in_rms_ua"] == pytest.approx(3.16165, rel=1e-5)


@pytest.mark.parametrize("target, past", [(4.001, True), (3.999, False)])
def test_in_rms_just_past_4_uarms_is_printed_above_the_limit(target, past, capsys):
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)}, inoise=const((target * 1e-6) ** 2 / BAND))
    f, notes = noise.figures(n, M1)
    tisrun.print_figures(f, noise.ORDER, notes)
    printed = float(re.search(r"^in_rms_ua = (\S+)$", capsys.readouterr().out, re.M)[1])
    assert printed == pytest.approx(target, abs=1e-6) and (printed > 4.0) == past


@pytest.mark.parametrize("share, past", [(5.01, True), (4.99, False)])
def test_m1_share_just_past_5_pct_is_printed_above_the_limit(share, past, capsys):
    # M1's two sides unequal (0.4 and 0.6 of M1), the rest in one device, all flat
    m1 = share / 100
    n = synthetic({M1P: const(0.4 * m1 * 1e-17), M1N: const(0.6 * m1 * 1e-17),
                   "onoise_q.xdut.xq0.xqa.qnpn13g2": const((1 - m1) * 1e-17)})
    f, notes = noise.figures(n, M1)
    tisrun.print_figures(f, noise.ORDER, notes)
    printed = float(re.search(r"^m1_share_pct = (\S+)$", capsys.readouterr().out, re.M)[1])
    assert printed == pytest.approx(share, abs=1e-6) and (printed > 5.0) == past


def test_m1_share_of_a_flat_m1_and_a_rising_rest_by_hand():
    # M1 flat at c on each side, the rest a f: share = 2 c B / (2 c B + a/2 (25 GHz^2 - 10 MHz^2)), within the
    # 0.01 % that the trapezoids and the band's end give for a f (above)
    c, a = 1e-18, 1e-27
    n = synthetic({M1P: const(c), M1N: const(c), "onoise_r.xfix.rsp": lambda f: a * f})
    hand = 100 * 2 * c * BAND / (2 * c * BAND + a / 2 * (25e9 ** 2 - 1e14))
    assert hand == pytest.approx(13.8, abs=0.1)
    assert noise.figures(n, M1)[0]["m1_share_pct"] == pytest.approx(hand, rel=1e-4)


def test_m1_share_sums_the_pieces_that_extraction_splits_m1_into():
    pieces = {"inp": [M1P, "onoise_n.xdut.x17.nsg13_hv_nmos"], "inn": [M1N]}
    n = synthetic({M1P: const(1e-18), "onoise_n.xdut.x17.nsg13_hv_nmos": const(2e-18), M1N: const(3e-18),
                   "onoise_r.xfix.rsp": const(4e-18)})
    f, notes = noise.figures(n, pieces)
    assert f["m1_share_pct"] == pytest.approx(60.0, rel=1e-9)
    assert [l for l in notes if "M1 piece" in l] == [
        "* M1 piece on INP: n.xdut.xm1.xmp.nsg13_hv_nmos 10 %", "* M1 piece on INP: n.xdut.x17.nsg13_hv_nmos 20 %",
        "* M1 piece on INN: n.xdut.xm1.xmn.nsg13_hv_nmos 30 %"]


@pytest.mark.parametrize("flip", [False, True])
def test_largest_contributors_are_the_three_largest_either_order(flip):
    devices = [(M1P, 1e-18), ("onoise_q.xdut.xq0.xqa.qnpn13g2", 4e-18), (M1N, 2e-18),
               ("onoise_n.xdut.xrf.xra.nr1", 3e-18), ("onoise_r.xfix.rsp", 0.5e-18)]
    if flip:
        devices.reverse()
    f, notes = noise.figures(synthetic({n: const(v) for n, v in devices}), M1)
    top = [l for l in notes if l.startswith("* contributor")]
    assert top == ["* contributor 1: q.xdut.xq0.xqa.qnpn13g2 38.1 %", "* contributor 2: n.xdut.xrf.xra.nr1 28.6 %",
                   "* contributor 3: n.xdut.xm1.xmn.nsg13_hv_nmos 19 %"]


# --- the guards ---------------------------------------------------------------------------------------------

def test_contributions_that_miss_the_total_by_2_pct_fail():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)}, onoise=const(2.04e-18))
    with pytest.raises(noise.FigureError, match="not counted"):
        noise.figures(n, M1)


def test_contributions_within_0_5_pct_of_the_total_pass():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)}, onoise=const(2.01e-18))
    assert noise.figures(n, M1)[0]["m1_share_pct"] == pytest.approx(100 / 1.005, rel=1e-9)


def test_contributions_that_miss_the_total_at_one_point_fail():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)}, onoise=lambda f: 3e-18 if f == F[150] else 2e-18)
    with pytest.raises(noise.FigureError, match="not counted"):
        noise.figures(n, M1)


def test_sources_that_miss_their_device_fail():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)})
    n.sources[M1P] = [(M1P + "_idid", [0.98e-18] * len(F))]
    with pytest.raises(noise.FigureError, match="sources of n.xdut.xm1.xmp"):
        noise.figures(n, M1)


def test_negative_contribution_fails():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18), "onoise_r.xfix.rsp": const(-1e-19)})
    with pytest.raises(noise.FigureError, match="negative"):
        noise.figures(n, M1)


def test_m1_piece_without_a_contribution_fails():
    n = synthetic({M1P: const(1e-18), "onoise_r.xfix.rsp": const(1e-18)})
    with pytest.raises(noise.FigureError, match="xmn"):
        noise.figures(n, M1)


def test_sweep_of_299_points_fails():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)})
    for v in (n.f, n.onoise, n.inoise, n.devices[M1P], n.devices[M1N], n.sources[M1P][0][1], n.sources[M1N][0][1]):
        del v[-1]
    with pytest.raises(noise.FigureError, match="299 points"):
        noise.figures(n, M1)


def test_sweep_at_another_spacing_fails():
    n = synthetic({M1P: const(1e-18), M1N: const(1e-18)})
    n.f = [10e6 * 10 ** (k / 80) for k in range(300)]
    with pytest.raises(noise.FigureError, match="point 1 "):
        noise.figures(n, M1)


# --- M1 by its nets (design review R1) ----------------------------------------------------------------------

def test_m1_vectors_are_the_psp_instances_of_the_nmos_sinks(tmp_path):
    s = setup(tmp_path)
    assert noise.m1_vectors(s.devices, s.nets) == {"inp": [M1P], "inn": [M1N]}


def test_m1_vectors_of_a_flat_renumbered_netlist_are_its_pieces(tmp_path):
    s = setup(tmp_path, name="tis_small_flat.spice")
    assert noise.m1_vectors(s.devices, s.nets)["inp"] == ["onoise_n.xdut.x17.nsg13_hv_nmos"]


def test_netlist_without_m1_fails(tmp_path):
    text = read("tis_small.spice")
    line = "xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n"
    assert line in text
    s = setup(tmp_path, text.replace(line, ""))
    with pytest.raises(noise.FigureError, match="INP"):
        noise.m1_vectors(s.devices, s.nets)


# --- the noise rawfile --------------------------------------------------------------------------------------

def test_read_noise_splits_devices_and_their_sources_with_both_flicker_sources():
    n = noise.read_noise(os.path.join(CASES, "raw_noise.ascii"))
    assert n.f == [1e7, 1e8, 1e9]
    assert n.onoise == [1e-17, 8e-18, 8e-18] and n.inoise == [1e-22, 2e-22, 3e-22]
    assert n.devices == {M1P: [6e-18, 4e-18, 3e-18], "onoise_r.xfix.rsp": [4e-18, 4e-18, 5e-18]}
    assert [s for s, _ in n.sources[M1P]] == [M1P + "_flicker", M1P + "_flicker", M1P + "_idid"]
    assert [v[0] for _, v in n.sources[M1P]] == [1e-18, 2e-18, 3e-18]
    assert noise.check_sums(n) == pytest.approx(0.0, abs=1e-12)


def test_read_noise_of_three_points_fails_the_figures():
    n = noise.read_noise(os.path.join(CASES, "raw_noise.ascii"))
    with pytest.raises(noise.FigureError, match="3 points"):
        noise.figures(n, {"inp": [M1P], "inn": [M1P]})


@pytest.mark.parametrize("case", ["no_such.ascii", "raw_noise_garbled.ascii", "raw_noise_short.ascii",
                                  "raw_noise_no_total.ascii", "raw_ac.ascii", "raw_dc.ascii", "tis_small.spice"])
def test_read_noise_of_a_missing_or_garbled_rawfile_fails(case):
    with pytest.raises(noise.FigureError):
        noise.read_noise(os.path.join(CASES, case))


def test_noise_output_with_a_value_that_is_no_number_fails():
    names = ["frequency", "inoise_spectrum", M1P, M1P + "_idid", "onoise_spectrum"]
    rows = [[1e7, 1e-22, 1e-18, 1e-18, 1e-18], [1e8, 1e-22, float("nan"), float("nan"), 1e-18]]
    with pytest.raises(noise.FigureError, match="not a number"):
        noise.split(names, rows)


def test_device_without_a_source_fails():
    names = ["frequency", "inoise_spectrum", M1P, "onoise_r.xfix.rsp", "onoise_r.xfix.rsp_thermal",
             "onoise_spectrum"]
    rows = [[1e7, 1e-22, 1e-18, 1e-18, 1e-18, 2e-18], [1e8, 1e-22, 1e-18, 1e-18, 1e-18, 2e-18]]
    with pytest.raises(noise.FigureError, match="no noise source"):
        noise.split(names, rows)


# --- the bench end to end, up to its first simulation -------------------------------------------------------

def run_noise(tmp_path, netlist_text, **env_extra):
    netlist = tmp_path / "tis.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* a corner header that no test here simulates\n.temp 27\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="2.5", **env_extra)
    for name in ("SIGNOFF_IPDP", "SIGNOFF_IPDN"):
        env.pop(name, None)
    return subprocess.run([sys.executable, "benches/noise.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def test_noise_bench_on_the_design_without_m1_exits_1_before_any_simulation(tmp_path):
    text = read("tis_design.spice")
    for line in ("xmp INP GP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n",
                 "xmn INN GN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8\n"):
        assert line in text
        text = text.replace(line, "")
    r = run_noise(tmp_path, text)
    assert r.returncode == 1 and "M1" in r.stderr and r.stdout == ""
    assert not list(tmp_path.glob("*.sp"))


def test_noise_bench_on_a_garbled_netlist_exits_1(tmp_path):
    r = run_noise(tmp_path, read("tis_garbled.spice"))
    assert r.returncode == 1 and r.stderr.startswith("noise:") and r.stdout == ""
