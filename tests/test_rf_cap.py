"""benches/rf_cap.py: the capacitance of a tis_rf side to VSS at 10 GHz against the kit's rppd expressions
by hand, on netlists written here (tests/cases/rf_*.spice), its rawfile reader and its judge. Each
simulation is one ngspice ac point at tt, well under a second.

Tolerance against the hand sums: 1%. The model's capacitance is fixed (no junction part), so the only
difference is Im(Y)/omega against C, within (omega R C)^2 < 0.1% at 10 GHz; one terminal's half left out
or counted twice (a factor of 2), the area taken in m^2 for um^2, or the perimeter left out (-32%) all
fall far outside."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import rf_cap  # noqa: E402

CASES = os.path.join(HERE, "cases")
IDEAL = os.path.join(CASES, "rf_ideal.spice")
POSTSIM = os.path.join(CASES, "rf_postsim.spice")
COUPLED = os.path.join(CASES, "rf_coupled.spice")
FF = 1e-15
TOL = 0.01


def near(value, expected, rel=TOL):
    """pytest.approx with no absolute floor: its default of 1e-12 would pass any two figures in fF."""
    return value == pytest.approx(expected, rel=rel, abs=0)


# By hand: a = (0.85 + 0.86) x 4 / 2 = 3.42 um^2, p = 0.85 + 0.86 + 4 = 5.71 um a terminal;
# 4 segments x 2 terminals x (90 aF/um^2 x 3.42 um^2 + 25 aF/um x 5.71 um) = 8 x 450.55 aF = 3.6044 fF.
# postsim=1: a = 3.42 - 4 x 1.0897 < 0, so 0; p = 5.71 - 4.6 = 1.11 um: 8 x 27.75 aF = 0.2220 fF.
HAND = 3.6044 * FF
HAND_POSTSIM = 0.2220 * FF


def test_hand_sums():
    assert near(rf_cap.hand(4, 4.0, 0.85), HAND, 1e-4)
    assert near(rf_cap.hand(4, 4.0, 0.85, postsim=1), HAND_POSTSIM, 1e-3)


def test_model_alone_equals_the_hand_sum_on_each_side():
    c = rf_cap.measure(IDEAL)
    for side in "PN":
        # no wiring: the other side, held or driven, makes no difference
        assert near(c[side]["vss"], HAND)
        assert near(c[side]["held"], HAND)
    assert not near(c["P"]["vss"], 2 * HAND)


def test_postsim_as_written_and_forced():
    assert near(rf_cap.measure(POSTSIM)["P"]["vss"], HAND_POSTSIM)
    assert near(rf_cap.measure(POSTSIM, postsim=0)["N"]["vss"], HAND)
    assert near(rf_cap.measure(IDEAL, postsim=1)["N"]["vss"], HAND_POSTSIM)


def test_a_netlist_whose_model_drops_the_area_with_nothing_in_its_place_is_caught():
    faults = rf_cap.judge(rf_cap.measure(IDEAL), rf_cap.measure(POSTSIM))
    assert len(faults) == 2 and all(" 0.06" in f for f in faults)


def test_coupling_to_the_other_side_and_a_floating_net():
    # rf_coupled: 10 fF from P's first link to N's; 2 fF from P's second link to VSS; a floating net on 1 fF
    # to P's third link and 1 fF to VSS (0.5 fF in series)
    c = rf_cap.measure(COUPLED)
    assert near(c["P"]["vss"], HAND + 2.5 * FF)
    assert near(c["P"]["held"], HAND + 12.5 * FF)
    assert near(c["N"]["vss"], HAND)
    assert near(c["N"]["held"], HAND + 10 * FF)
    d = rf_cap.measure(COUPLED, drop_floating=True)
    assert near(d["P"]["vss"], HAND + 2 * FF)
    assert near(d["N"]["held"], HAND + 10 * FF)


def sides(p, n, model=(3.6, 3.6)):
    """Figures of two runs as read_figures gives them, C to VSS in fF."""
    m = {s: {"vss": v * FF, "held": v * FF} for s, v in zip("PN", model)}
    e = {s: {"vss": v * FF, "held": v * FF} for s, v in zip("PN", (p, n))}
    return m, e


@pytest.mark.parametrize("p, n, bad", [(2.8797, 3.6, "P"), (3.6, 2.8797, "N")])
def test_judge_just_past_the_line(p, n, bad):
    faults = rf_cap.judge(*sides(p, n))
    assert len(faults) == 1 and faults[0].startswith(f"side {bad}:")


@pytest.mark.parametrize("p, n", [(2.8803, 3.6), (3.6, 2.8803), (2.8803, 2.8803)])
def test_judge_just_inside_the_line(p, n):
    assert rf_cap.judge(*sides(p, n)) == []


@pytest.mark.parametrize("p, n, first", [(1.0, 2.0, "P"), (2.0, 1.0, "N")])
def test_judge_names_the_least_ratio_first_either_order(p, n, first):
    faults = rf_cap.judge(*sides(p, n))
    assert len(faults) == 2 and faults[0].startswith(f"side {first}:")


def test_judge_compares_ratios_not_values():
    # side N's model is larger: 3.0 of 3.6 is past the line on P, 3.0 of 3.7 = 0.81 is not on N
    assert rf_cap.judge(*sides(2.0, 3.0, model=(3.6, 3.7)))[0].startswith("side P:")
    assert len(rf_cap.judge(*sides(2.0, 3.0, model=(3.6, 3.7)))) == 1


def test_raw_read_by_vector_name_and_sense():
    c = rf_cap.read_figures(os.path.join(CASES, "raw_rf_cap.ascii"))
    assert near(c["P"]["vss"], 3 * FF, 1e-9)
    assert near(c["P"]["held"], 5 * FF, 1e-9)
    assert near(c["N"]["vss"], 4 * FF, 1e-9)
    assert near(c["N"]["held"], 7 * FF, 1e-9)


def test_raw_at_another_frequency_fails():
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.read_figures(os.path.join(CASES, "raw_rf_cap.ascii"), freq_hz=5e9)


@pytest.mark.parametrize("case", ["no_such.ascii", "raw_ac_garbled.ascii", "raw_ac.ascii",
                                  "raw_rf_cap_no_vector.ascii", "rf_ideal.spice"])
def test_missing_or_garbled_raw_fails(case):
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.read_figures(os.path.join(CASES, case))


@pytest.mark.parametrize("kw", [{}, {"postsim": 0}, {"drop_floating": True}])
def test_missing_netlist_fails(kw):
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.measure(os.path.join(CASES, "no_such_netlist.spice"), **kw)


@pytest.mark.parametrize("kw", [{}, {"postsim": 0}])
def test_garbled_netlist_fails(kw):
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.measure(os.path.join(CASES, "rf_garbled.spice"), **kw)


def test_edits_that_find_nothing_to_edit_fail():
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.with_postsim("* no resistor\n.subckt tis_rf OUTP INP OUTN INN VSS\n.ends\n", 0)
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.measure(IDEAL, drop_floating=True)


def test_segments_of_a_schematic():
    assert rf_cap.segments_of(IDEAL) == (4, 4.0, 0.85)
    for case in ("rf_missing_segment.spice", "rf_garbled.spice", "no_such_netlist.spice"):
        with pytest.raises(rf_cap.MeasureError):
            rf_cap.segments_of(os.path.join(CASES, case))


def test_command_line(capsys):
    assert rf_cap.main(["rf_cap.py", IDEAL, COUPLED]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert near(float(out["c_hand_ff"]), 3.6044, 1e-4)
    assert near(float(out["c_extracted_p_coupling_ff"]), 10.0)
    assert near(float(out["ratio_p"]), (3.6044 + 2.5) / 3.6044)
    assert rf_cap.main(["rf_cap.py", IDEAL, os.path.join(CASES, "no_such_netlist.spice")]) == 1
    assert rf_cap.main(["rf_cap.py", IDEAL]) == 2


def hand_pin(segments=4, w_um=4.0, l_um=0.85, rsh=260.0, rz_ohm_um=35.0):
    """A pin driven with the far end of its side held sees each half segment's capacitance weighted by the
    square of the voltage where it sits. The model puts the halves at the ends of the body, behind each
    head's rz, so they sit rz/w in from every terminal along the chain."""
    head, body = rz_ohm_um / w_um, rsh * l_um / w_um
    total = segments * (body + 2 * head)
    weights = 0.0
    for k in range(segments):
        start = k * (body + 2 * head)
        for at in (start + head, start + head + body):
            weights += (1 - at / total) ** 2
    return weights * rf_cap.hand(segments, w_um, l_um) / (2 * segments)


# 2.697 of the 8 halves: 1.2152 fF (2.75 halves, 1.2390 fF, with the halves on the terminals)
HAND_PIN = hand_pin()
TRIM = os.path.join(CASES, "rf_trim.spice")


def test_pins_of_the_model_alone_equal_the_hand_sum():
    c = rf_cap.measure_pins(IDEAL)
    assert set(c) == {"INP", "OUTP", "INN", "OUTN"}
    for pin in c:
        assert near(c[pin], HAND_PIN)


def test_pins_see_the_coupling_to_the_other_side():
    # rf_coupled: 10 fF from P's first link (3/4 of the way from INP) to N's first link (1/4 from INN)
    c = rf_cap.measure_pins(COUPLED)
    assert c["OUTP"] > c["INP"] and c["INN"] > HAND_PIN
    assert not near(c["INP"], HAND_PIN)


def test_switches_add_at_every_pin_and_less_at_the_operating_point():
    plain = rf_cap.measure_pins(TRIM, drop_switches=True)
    at_zero = rf_cap.measure_pins(TRIM)
    at_op = rf_cap.measure_pins(TRIM, rf_cap.OPERATING_POINT)
    for pin in plain:
        assert at_zero[pin] > at_op[pin] > plain[pin]
    assert near(at_zero["INP"], at_zero["INN"], 1e-6) and near(at_op["OUTP"], at_op["OUTN"], 1e-6)


def test_model_without_its_switches_equals_the_rppd_hand_sum():
    c = rf_cap.measure(TRIM, drop_switches=True)
    for side in "PN":
        assert near(c[side]["vss"], rf_cap.hand(4, 4.0, 0.96))
    assert not near(rf_cap.measure(TRIM)["P"]["vss"], rf_cap.hand(4, 4.0, 0.96))
    with pytest.raises(rf_cap.MeasureError, match="no trim switch"):
        rf_cap.measure(IDEAL, drop_switches=True)


def test_pin_raw_read_fails_when_missing_garbled_or_short_of_a_pin():
    for case in ("no_such.ascii", "raw_ac_garbled.ascii", "raw_rf_cap.ascii", "rf_ideal.spice"):
        with pytest.raises(rf_cap.MeasureError):
            rf_cap.read_pins(os.path.join(CASES, case))
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.measure_pins(os.path.join(CASES, "no_such_netlist.spice"))
    with pytest.raises(rf_cap.MeasureError):
        rf_cap.measure_pins(os.path.join(CASES, "rf_garbled.spice"))
    with pytest.raises(rf_cap.MeasureError, match="no trim switch"):
        rf_cap.measure_pins(IDEAL, drop_switches=True)
