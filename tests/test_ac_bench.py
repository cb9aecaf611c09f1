"""benches/ac.py: Zt at 1 GHz, bandwidth, peaking and the high-pass corner of synthetic curves whose answers
are known by hand, the 3 dB limits, and its rawfile reader. No ngspice run here."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import ac  # noqa: E402

CASES = os.path.join(HERE, "cases")


def freqs():
    """The bench's sweep: 40 points a decade from 10 kHz, up to 300 GHz."""
    out = []
    while 1e4 * 10 ** (len(out) / 40) <= 300e9:
        out.append(1e4 * 10 ** (len(out) / 40))
    return out


def curve(db):
    return [(f, db(f)) for f in freqs()]


# |Zt|^2 = Z0^2 (fz^2 + f^2) / (fl^2 + f^2) / (1 + (f/fp)^2): the IDCC's zero/pole pair at 10 kHz and
# 1 MHz, one pole at 10 GHz
Z0, FZ, FL, FP = 1000.0, 10e3, 1e6, 10e9


def one_pole(f):
    return 10 * math.log10(Z0 ** 2 * (FZ ** 2 + f ** 2) / (FL ** 2 + f ** 2) / (1 + (f / FP) ** 2))


def one_pole_corners():
    """(bw, hpf) in Hz: with x = f^2 the -3 dB level is the quadratic
    T x^2 / fp^2 + (T (1 + fl^2/fp^2) - 1) x + T fl^2 - fz^2 = 0, T = 10^-0.3 |Zt(1 GHz)|^2 / Z0^2."""
    t = 10 ** -0.3 * 10 ** (one_pole(1e9) / 10) / Z0 ** 2
    a, b, c = t / FP ** 2, t * (1 + FL ** 2 / FP ** 2) - 1, t * FL ** 2 - FZ ** 2
    big = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(big), math.sqrt(c / (a * big))


def steps(low_db, high_db):
    """A curve of 60 dBOhm with a smooth shelf low_db deep below 1 MHz and one high_db deep above 10 GHz."""
    return curve(lambda f: 60.0 - low_db / (1 + (f / 1e6) ** 2) - high_db / (1 + (1e10 / f) ** 4))


def test_sweep_is_the_bench_sweep():
    f = freqs()
    assert len(f) == 300 and f[0] == 1e4 and f[-1] < 300e9 < f[-1] * 10 ** (1 / 40)


def test_one_pole_curve_gives_its_hand_calculated_corners():
    bw, hpf = one_pole_corners()
    assert bw == pytest.approx(10.076e9, rel=1e-3) and hpf == pytest.approx(0.9924e6, rel=1e-3)
    fig = ac.figures(curve(one_pole))
    assert fig["bw_ghz"] == pytest.approx(bw / 1e9, rel=0.005)
    assert fig["hpf_mhz"] == pytest.approx(hpf / 1e6, rel=0.005)
    assert fig["zt_1g_dbohm"] == pytest.approx(one_pole(1e9), abs=1e-6)


def test_monotone_curve_has_no_peaking():
    assert ac.figures(curve(one_pole))["peaking_db"] == 0.0


def test_a_1_5_db_peak_above_1_ghz_gives_peaking_1_5_db():
    # a 1.5 dB bump at 10 GHz (0.15 decade wide) on a flat band, then a fourth-order fall at 40 GHz
    fig = ac.figures(curve(lambda f: one_pole(f) - 10 * math.log10(1 / (1 + (f / FP) ** 2))
                           + 1.5 * math.exp(-((math.log10(f) - 10) / 0.15) ** 2)
                           - 10 * math.log10(1 + (f / 40e9) ** 8)))
    assert fig["peaking_db"] == pytest.approx(1.5, abs=0.05)


def test_bandwidth_is_the_last_fall_through_3_db():
    # a dip to -4 dB at 5 GHz that recovers, then the fall at 40 GHz: the band ends at the last fall
    fig = ac.figures(curve(lambda f: 60.0 - 6.0 / (1 + (f / 1e6) ** 2) - 10 * math.log10(1 + (f / 40e9) ** 2)
                           - 4.0 * math.exp(-((math.log10(f) - math.log10(5e9)) / 0.05) ** 2)))
    assert fig["bw_ghz"] > 30


def test_fall_of_3_01_db_above_1_ghz_gives_a_bandwidth():
    assert 10 < ac.figures(steps(3.01, 3.01))["bw_ghz"] < 300


def test_fall_of_2_99_db_above_1_ghz_fails():
    with pytest.raises(ac.FigureError, match="above 1 GHz"):
        ac.figures(steps(3.01, 2.99))


def test_shelf_of_3_01_db_below_1_ghz_gives_a_high_pass_corner():
    assert 0.01 < ac.figures(steps(3.01, 3.01))["hpf_mhz"] < 1


def test_shelf_of_2_99_db_below_1_ghz_fails():
    with pytest.raises(ac.FigureError, match="below 1 GHz"):
        ac.figures(steps(2.99, 3.01))


def test_curve_with_no_fall_above_1_ghz_fails():
    with pytest.raises(ac.FigureError):
        ac.figures(curve(lambda f: one_pole(f) + 10 * math.log10(1 + (f / FP) ** 2)))


def test_frequencies_not_rising_fail():
    c = curve(one_pole)
    c[100], c[101] = c[101], c[100]
    with pytest.raises(ac.FigureError, match="rise"):
        ac.figures(c)


def test_repeated_frequency_fails():
    c = curve(one_pole)
    c[101] = (c[100][0], c[101][1])
    with pytest.raises(ac.FigureError, match="rise"):
        ac.figures(c)


def test_sweep_that_does_not_span_1_ghz_fails():
    with pytest.raises(ac.FigureError, match="1 GHz"):
        ac.figures([p for p in curve(one_pole) if p[0] > 1.01e9])


# --- the rawfile --------------------------------------------------------------------------------------------

def test_read_ac_gives_frequency_and_zt_in_dbohm():
    c = ac.read_ac(os.path.join(CASES, "raw_ac.ascii"))
    assert [f for f, _ in c] == [1e8, 1e9, 1e10]
    assert [d for _, d in c] == pytest.approx([20 * math.log10(500), 60.0, 40.0])


@pytest.mark.parametrize("case", ["no_such.ascii", "raw_ac_garbled.ascii", "raw_ac_short.ascii",
                                  "raw_dc.ascii", "tis_small.spice"])
def test_read_ac_of_a_missing_or_garbled_rawfile_fails(case):
    with pytest.raises(ac.FigureError):
        ac.read_ac(os.path.join(CASES, case))
