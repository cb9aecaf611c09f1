"""tis_rf's capacitance to VSS at 10 GHz, tt: the extracted netlist that `signoff run signoff/tis.toml` writes
(build/signoff/tis/netlists/tis_rf.spice: Magic's "rc", rppd at postsim=1) against the kit's rppd model alone
on the schematic (build/netlists/tis_rf.spice, postsim=0), by benches/rf_cap.py (clump issue 9, item 5).
Two ngspice runs of one ac point each, under a second. A missing netlist fails, never skips."""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rf_cap  # noqa: E402

pytestmark = pytest.mark.signoff

SCHEMATIC = os.path.join(ROOT, "build", "netlists", "tis_rf.spice")
EXTRACTED = os.path.join(ROOT, "build", "signoff", "tis", "netlists", "tis_rf.spice")


def read(path, how):
    if not os.path.isfile(path):
        pytest.fail(f"no {path}: run {how} first")
    with open(path) as f:
        return f.read()


def test_extraction_plus_model_holds_the_model_alone_capacitance():
    read(SCHEMATIC, "`make netlists`")
    text = read(EXTRACTED, "`signoff run signoff/tis.toml`")
    # the comparison means what it says only on Magic's netlist with the kit's postsim=1 on every segment
    rppd = [line for line in text.splitlines() if re.match(r"x\S*\s.*\srppd\s", line, re.I)]
    assert len(rppd) == 13 and all(re.search(r"\bpostsim=1\b", line) for line in rppd)
    assert re.search(r"^C\S*\s", text, re.M), "no capacitor in the extracted netlist"

    n, w, l = rf_cap.segments_of(SCHEMATIC)
    alone = rf_cap.measure(SCHEMATIC, drop_switches=True)
    for side in "PN":
        assert alone[side]["vss"] == pytest.approx(rf_cap.hand(n, w, l), rel=0.01, abs=0)
    model = rf_cap.measure(SCHEMATIC)
    assert rf_cap.judge(model, rf_cap.measure(EXTRACTED)) == []


def test_the_sides_do_not_couple():
    """R_F's sides apart: the coupling between them within the allocation's 0.5 fF for OUTP to INN and OUTN
    to INP ("clump: TIS design", section "The layout allocation"); 10.6 fF when the sides interleaved."""
    text = read(EXTRACTED, "`signoff run signoff/tis.toml`")
    assert re.search(r"^C\S*\s", text, re.M), "no capacitor in the extracted netlist"
    extracted = rf_cap.measure(EXTRACTED)
    for side in "PN":
        coupling = extracted[side]["held"] - extracted[side]["vss"]
        assert -0.05e-15 <= coupling <= 0.5e-15, (side, coupling)
