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


# The trim code. The block's pins at tt, dark, code 11111 (the dc bench on the schematic, `signoff sim
# signoff/tis.toml dc --corner tt --schematic`, run tt_ipdp_0_rft_31): V(INP) 1.231 V, V(OUTP) 1.320 V.
OP = (1.231, 1.320)
TRIM = os.path.join(CASES, "rf_trim.spice")
NO_TP0 = os.path.join(CASES, "rf_trim_no_tp0.spice")
# The smallest switch carries 1.45% of the current at code 11111 on this schematic, so 0.6% catches its
# loss with room either side.
TRIM_TOL_PCT = 0.6


def hand_at_full_code(netlist):
    ohms = [rf_dc.switch_ohm(model, params, *OP) for model, params in rf_dc.switches(TRIM).values()]
    return rf_dc.parallel(rf_dc.measure(netlist, 0, OP)["P"], ohms)


def test_full_code_on_the_schematic_equals_the_hand_figure():
    v = rf_dc.measure(TRIM, 31, OP)
    hand = hand_at_full_code(TRIM)
    assert rf_dc.trim_faults(v, hand, 0.01) == []
    # and the code does something: about half of R_F at code 0
    assert 0.4 < v["P"] / rf_dc.measure(TRIM, 0, OP)["P"] < 0.8


def test_a_netlist_without_the_smallest_switch_fails_on_its_side():
    v = rf_dc.measure(NO_TP0, 31, OP)
    faults = rf_dc.trim_faults(v, hand_at_full_code(NO_TP0), TRIM_TOL_PCT)
    assert len(faults) == 1 and faults[0].startswith("side P")


def test_each_bit_turns_on_its_own_switch():
    full = rf_dc.measure(TRIM, 31, OP)["P"]
    assert rf_dc.measure(TRIM, 15, OP)["P"] > rf_dc.measure(TRIM, 30, OP)["P"] > full


def test_the_switch_table_of_a_schematic():
    table = rf_dc.switches(TRIM)
    assert [table[k][0] for k in range(5)] == ["sg13_hv_nmos"] * 5
    assert [table[k][1]["w"] for k in range(5)] == ["0.3u", "0.6u", "1.2u", "2.4u", "4.8u"]
    assert [table[k][1]["ng"] for k in range(5)] == ["1", "1", "1", "2", "4"]
    with pytest.raises(rf_dc.MeasureError, match="bit 0"):
        rf_dc.switches(NO_TP0)
    for case in ("rf_ideal.spice", "no_such_netlist.spice"):
        with pytest.raises(rf_dc.MeasureError):
            rf_dc.switches(os.path.join(CASES, case))


@pytest.mark.parametrize("code", [32, -1, True, 1.0, "31"])
def test_a_code_that_is_not_five_bits_fails(code):
    with pytest.raises(rf_dc.MeasureError):
        rf_dc.measure(TRIM, code, OP)


def test_a_code_on_a_cell_without_switches_fails():
    with pytest.raises(rf_dc.MeasureError, match="without RFT"):
        rf_dc.measure(os.path.join(CASES, "rf_ideal.spice"), 1, OP)


@pytest.mark.parametrize("ports", ["OUTP INP OUTN INN", "OUTP INP OUTN INN VSS RFT0", "INP OUTP OUTN INN VSS"])
def test_a_cell_with_other_ports_fails(ports):
    with pytest.raises(rf_dc.MeasureError, match="ports"):
        rf_dc.subckt_ports(f".subckt tis_rf {ports}\n.ends\n")
    with pytest.raises(rf_dc.MeasureError, match="no .subckt tis_rf"):
        rf_dc.subckt_ports(".subckt other OUTP INP OUTN INN VSS\n.ends\n")


def test_parallel_by_hand():
    assert rf_dc.parallel(330.0, []) == 330.0
    assert rf_dc.parallel(330.0, [330.0]) == pytest.approx(165.0)
    assert rf_dc.parallel(300.0, [600.0, 600.0]) == pytest.approx(150.0)


@pytest.mark.parametrize("p, n, bad", [(200.0, 201.21, "N"), (201.21, 200.0, "P"), (198.79, 200.0, "P")])
def test_trim_faults_just_past_the_limit_either_order(p, n, bad):
    faults = rf_dc.trim_faults({"P": p, "N": n}, 200.0, 0.6)
    assert len(faults) == 1 and faults[0].startswith(f"side {bad}")


def test_trim_faults_name_the_worse_side_first():
    assert rf_dc.trim_faults({"P": 203.0, "N": 190.0}, 200.0, 0.6)[0].startswith("side N")
    assert rf_dc.trim_faults({"P": 190.0, "N": 203.0}, 200.0, 0.6)[0].startswith("side P")
    assert rf_dc.trim_faults({"P": 201.19, "N": 198.81}, 200.0, 0.6) == []


def test_command_line(capsys):
    assert rf_dc.main(["rf_dc.py", TRIM, "31", "1.231", "1.320", TRIM]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["rf_p_ohm"]) == pytest.approx(float(out["rf_hand_ohm"]), rel=1e-4)
    assert set(out) >= {f"rsw_{k}_ohm" for k in range(5)}
    assert rf_dc.main(["rf_dc.py", TRIM, "31", "1.231", "1.320"]) == 2
    assert rf_dc.main(["rf_dc.py", TRIM, "x", "1.231", "1.320", TRIM]) == 2
    assert rf_dc.main(["rf_dc.py", TRIM, "31", "1.231", "1.320", os.path.join(CASES, "no_such.spice")]) == 1
    assert rf_dc.main(["rf_dc.py", NO_TP0, "31", "1.231", "1.320", NO_TP0]) == 1
