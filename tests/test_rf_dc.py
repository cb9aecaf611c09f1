"""benches/rf_dc.py: R_F of each side from a netlist, against a hand calculation, and its judge."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import rf_dc  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_simulation_equals_the_hand_calculation():
    # hand: 4 x (260 Ohm/sq x 0.85/4 + 2 x 35 Ohm um / 4 um) = 291.0 Ohm; the model's w + 6 nm and its
    # temperature and voltage terms at 27 C, 1 mA are within 0.5% of it
    v = rf_dc.measure(os.path.join(CASES, "rf_ideal.spice"))
    h = rf_dc.hand(4, 4.0, 0.85)
    assert h == pytest.approx(291.0, abs=0.05)
    for side in "PN":
        assert v[side] == pytest.approx(h, rel=0.005)


def test_a_missing_segment_is_caught_on_its_side():
    v = rf_dc.measure(os.path.join(CASES, "rf_missing_segment.spice"))
    assert v["N"] == pytest.approx(0.75 * v["P"], rel=0.01)
    faults = rf_dc.judge(v, target=rf_dc.hand(4, 4.0, 0.85), tol_pct=2, match_pct=0.1)
    assert any(f.startswith("side N") for f in faults)


def test_crossed_chains_read_open():
    # a chain from OUTP that ends on INN is no R_F of side P
    v = rf_dc.measure(os.path.join(CASES, "rf_crossed.spice"))
    assert v["P"] > 1e6 and v["N"] > 1e6
    assert rf_dc.judge(v, target=300.0, tol_pct=2, match_pct=0.1)


@pytest.mark.parametrize("p, n, bad", [(300.0, 309.03, "N"), (309.03, 300.0, "P"), (300.0, 290.97, "N"),
                                       (290.97, 300.0, "P")])
def test_judge_just_past_the_limit_names_the_worse_side_either_order(p, n, bad):
    faults = rf_dc.judge({"P": p, "N": n}, target=300.0, tol_pct=3, match_pct=10)
    assert len(faults) == 1 and faults[0].startswith(f"side {bad}")


@pytest.mark.parametrize("p, n", [(300.0, 308.97), (308.97, 300.0), (291.03, 300.0)])
def test_judge_just_inside_the_limit(p, n):
    assert rf_dc.judge({"P": p, "N": n}, target=300.0, tol_pct=3, match_pct=10) == []


@pytest.mark.parametrize("p, n", [(300.0, 300.61), (300.61, 300.0)])
def test_mismatch_just_past_its_limit(p, n):
    faults = rf_dc.judge({"P": p, "N": n}, target=300.0, tol_pct=3, match_pct=0.2)
    assert faults == [f"sides differ by {rf_dc.mismatch_pct({'P': p, 'N': n}):.3f}% (limit 0.2%)"]
    assert rf_dc.judge({"P": 300.0, "N": 300.59}, target=300.0, tol_pct=3, match_pct=0.2) == []


def test_missing_netlist_fails():
    with pytest.raises(rf_dc.MeasureError):
        rf_dc.measure(os.path.join(CASES, "no_such_netlist.spice"))


def test_garbled_netlist_fails():
    with pytest.raises(rf_dc.MeasureError):
        rf_dc.measure(os.path.join(CASES, "rf_garbled.spice"))
