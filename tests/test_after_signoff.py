"""Tests that read what `signoff run signoff/tis.toml` has just made (build/signoff/tis/); `make ci` runs
them after it. None simulates again what signoff ran."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "tis")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rf_dc  # noqa: E402

pytestmark = pytest.mark.signoff

# "clump: TIS design", section "Winning back the noise margin": R_F 10 % longer, 330 Ohm a side at tt
# with the cell's own wiring
RF_TARGET_OHM = 330.0
RF_TOL_PCT = 2.0
RF_MATCH_PCT = 0.1


def require_run():
    """Fail, never skip, where signoff has not run: its report and netlists are this file's inputs."""
    path = os.path.join(RUN, "report.json")
    if not os.path.isfile(path):
        pytest.fail(f"no {path}: run `signoff run signoff/tis.toml` first")


def test_rf_of_the_extracted_cell():
    require_run()
    netlist = os.path.join(RUN, "netlists", "tis_rf.spice")
    values = rf_dc.measure(netlist)
    assert rf_dc.judge(values, RF_TARGET_OHM, RF_TOL_PCT, RF_MATCH_PCT) == []


def test_every_unmet_row_is_on_the_pending_list():
    require_run()
    import unmet
    rows = unmet.read_report(os.path.join(RUN, "report.json"))
    pending = unmet.read_pending(os.path.join(ROOT, "signoff", "pending"))
    assert unmet.judge(rows, pending) == []


# The trim code 11111 against the hand figure: the block's pins at tt, dark, code 11111 (the dc bench on the
# schematic, run tt_ipdp_0_rft_31 of `signoff sim signoff/tis.toml dc --corner tt --schematic`), each
# switch's on-resistance there from an op of that switch alone, in parallel with the extracted R_F at code
# 00000 at the same point. The smallest switch, TP0, carries about 0.9% of the current, so 0.6% catches
# its loss.
TRIM_OP = (1.231, 1.320)
TRIM_TOL_PCT = 0.6
SCHEMATIC = os.path.join(ROOT, "build", "netlists", "tis_rf.spice")


def trim_hand(netlist, text=None):
    if not os.path.isfile(SCHEMATIC):
        pytest.fail(f"no {SCHEMATIC}: run `make netlists` first")
    ohms = [rf_dc.switch_ohm(model, params, *TRIM_OP) for model, params in rf_dc.switches(SCHEMATIC).values()]
    return rf_dc.parallel(rf_dc.measure(netlist, 0, TRIM_OP, netlist_text=text)["P"], ohms)


def without_tp0(text):
    """The extracted netlist without side P's smallest switch: every MOS piece with its gate on RFT0 and an
    end on INP."""
    kept, dropped = [], 0
    for line in text.splitlines():
        tok = line.split()
        if (len(tok) > 5 and tok[0].lower().startswith("x") and tok[5].endswith("_nmos")
                and tok[2].upper().startswith("RFT0") and any(t.upper().startswith("INP") for t in (tok[1], tok[3]))):
            dropped += 1
            continue
        kept.append(line)
    assert dropped, "no piece of TP0 in the extracted netlist"
    return "\n".join(kept) + "\n"


def test_rf_at_the_full_trim_code():
    require_run()
    netlist = os.path.join(RUN, "netlists", "tis_rf.spice")
    values = rf_dc.measure(netlist, 31, TRIM_OP)
    assert rf_dc.trim_faults(values, trim_hand(netlist), TRIM_TOL_PCT) == []
    assert rf_dc.mismatch_pct(values) <= RF_MATCH_PCT


def test_rf_at_the_full_trim_code_without_tp0_fails():
    require_run()
    netlist = os.path.join(RUN, "netlists", "tis_rf.spice")
    with open(netlist) as f:
        planted = without_tp0(f.read())
    values = rf_dc.measure(netlist, 31, TRIM_OP, netlist_text=planted)
    faults = rf_dc.trim_faults(values, trim_hand(netlist, planted), TRIM_TOL_PCT)
    assert len(faults) == 1 and faults[0].startswith("side P"), faults
