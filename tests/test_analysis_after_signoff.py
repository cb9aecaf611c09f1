"""analysis/ on the run that `signoff run` has just made (build/signoff/tis): equation (1) against the dc
bench's I_D,M1 at every corner, and A, tau and C_pi of our own op run against hand calculations at tt.

Our op run repeats no bench: it prints device parameters at the ac bench's operating point, which the
benches do not save. R_F at each corner is its segments run alone."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUN = os.path.join(ROOT, "build", "signoff", "tis")
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import compare  # noqa: E402
import eq1  # noqa: E402
import study  # noqa: E402
import tis_op  # noqa: E402

pytestmark = pytest.mark.signoff

VT_27 = 8.617333e-5 * 300.15
# the kit's npn13G2 at hbt_typ ("clump: TIS design", section "Q0 pair"): per unit of Nx = 4 and Nx = 2
CJE_NX4, CJC_NX4, CJEP_NX4 = 8.418e-15, 1.53e-15, 3.56e-15
CJC_NX2, CJEP_NX2, CJCP_NX2 = 1.53e-15 / 2, 3.56e-15 / 2, 4.56e-15 * 0.5 ** 0.8
TF = 0.208e-12
RE_NX4, RE_NX2 = 7.13, 14.26
RPPD_SEGMENT_OHM = 260 * 0.96 / 4.006 + 2 * 35 / 4.0   # w 4 um, l 0.96 um at 27 C


def require_run():
    path = os.path.join(RUN, "report.json")
    if not os.path.isfile(path):
        pytest.fail(f"no {path}: run `signoff run signoff/tis.toml` first")


@pytest.fixture(scope="module")
def tt_op(tmp_path_factory):
    require_run()
    return study.op_at(RUN, "tt", str(tmp_path_factory.mktemp("analysis")))


@pytest.mark.parametrize("corner", study.corners())
def test_eq1_against_the_dc_bench(corner, tmp_path):
    require_run()
    result = eq1.from_bench(RUN, corner, str(tmp_path))
    for side, terms in result["sides"].items():
        print(f"{corner} {side}: (1) {terms['I_eq1'] * 1e6:.2f} uA, bench {terms['I_D_M1'] * 1e6:.2f} uA")
    assert result["met"], f"(1) outside 0 to {eq1.RELATIVE_BOUND:.0%} of I_D,M1: {result['worst']:+.2%}"


def test_own_op_is_the_bench_op_and_splits_the_difference(tt_op, tmp_path):
    """Our op lands on the dc bench's node voltages, and (1) less Q0's base current is M1's current."""
    parts, values, _ = tt_op
    point = eq1.last_point(eq1.bench_folder(RUN, "tt"))
    for net in ("vdd_dut", "inp", "outp", parts["x"], parts["vcm"]):
        assert values[(net, "v")] == pytest.approx(eq1.volts(point, net), abs=1e-5)
    result = eq1.from_bench(RUN, "tt", str(tmp_path))["sides"]["inp"]
    own = tis_op.eq1_terms(parts, values)
    assert own["R_F"] == pytest.approx(result["R_F"], rel=1e-4)
    assert own["R_F"] == pytest.approx(4 * RPPD_SEGMENT_OHM, rel=0.01)
    assert result["I_eq1"] - own["I_B_Q0"] - own["I_trim"] == pytest.approx(result["I_D_M1"], abs=0.05e-6)


def test_gain_against_zt_1g(tt_op):
    """R_F A / (A + 1) against the ac bench at 1 GHz: A doubled is +0.6 dB, halved -1.0 dB, inverted +1.4 dB."""
    parts, values, temp = tt_op
    ss = tis_op.small_signal(parts, values, temp, tis_op.fixture())
    bench = study.bench_figures(compare.read_curve(os.path.join(RUN, "spec", "ac", "tt", "ac.raw")))
    model = 20 * math.log10(ss["R_F"] * ss["A"] / (ss["A"] + 1))
    assert model == pytest.approx(bench["zt_1g_dbohm"], abs=0.2)


def test_capacitances_against_the_model_card(tt_op):
    """Q0's B-E (gm tf and the depletion at zero bias), Q0's B-C (zero bias) and its Miller gain, and tau of
    R_C1 with Q1's and Q2's junctions at zero bias, each within 30 %: a factor of 2 falls outside."""
    parts, values, temp = tt_op
    ss = tis_op.small_signal(parts, values, temp, tis_op.fixture())
    ic0 = sum(values[(d.path, "ic")] for d in parts["q0"])
    ic1 = sum(values[(d.path, "ic")] for d in parts["q1"])
    units0, units1 = len(parts["q0"]), len(parts["q1"])
    assert units0 == 2 and units1 == 2 and len(parts["q2"]) == 1
    assert ss["C_be_Q0"] == pytest.approx(ic0 / VT_27 * TF + units0 * CJE_NX4, rel=0.3)
    miller = 1 + ic0 / VT_27 / (1 + ic0 / VT_27 * RE_NX4 / units0) * (VT_27 / ic1 + RE_NX2 / units1)
    assert ss["miller_Q0"] == pytest.approx(miller, rel=0.2)
    assert ss["C_bc_Q0_miller"] == pytest.approx(units0 * (CJC_NX4 + CJEP_NX4) * miller, rel=0.3)
    hand_x = units1 * (CJC_NX2 + CJEP_NX2 + CJCP_NX2) + CJC_NX2 + CJEP_NX2
    assert ss["tau"] == pytest.approx(ss["R_c1"] * hand_x, rel=0.3)
    assert ss["C_esd"] == pytest.approx(50e-15)


def test_study_at_tt_and_slow_hot(tmp_path):
    """(7) to (12) with the op's A, tau and C_pi: within 0.5 dB of the ac bench at 1 GHz. The bandwidth is a
    study, reported in "clump: TIS design" and held to no bound here."""
    require_run()
    fixture = tis_op.fixture()
    for corner in study.STUDY_CORNERS:
        op = study.op_at(RUN, corner, str(tmp_path))
        result = study.tis_study(RUN, corner, op, fixture)
        for row in result["forms"]:
            print(f"{corner} {row['form']}: {row['diff_1g_db']:+.3f} dB at 1 GHz, {row['diff_at_bw_db']:+.3f} dB "
                  f"at the bench's f_3dB, {row['bw_ghz']:.2f} GHz ({row['diff_bw_pct']:+.1f} %)")
            assert abs(row["diff_1g_db"]) < 0.5
