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
