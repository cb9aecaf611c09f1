"""C_F and CD1 as `signoff run signoff/tis.toml` extracted them (build/signoff/tis/netlists) against the kit's
MIM capacitance per area and edge over the plates drawn in build/gds, by benches/cap_value.py. A missing
layout or netlist fails, never skips."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

pytestmark = pytest.mark.signoff

# cell, plus net, minus net
CAPACITORS = [("tis_cf", "INP", "OUTP"), ("tis_cf", "INN", "OUTN"), ("tis_cd1", "GP", "VDD"), ("tis_cd1", "GN", "VDD")]


@pytest.mark.parametrize("cell, plus, minus", CAPACITORS)
def test_extracted_capacitor_within_ten_percent_of_the_drawn_plates(cell, plus, minus):
    gds_path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    netlist = os.path.join(ROOT, "build", "signoff", "tis", "netlists", f"{cell}.spice")
    for path in (gds_path, netlist):
        if not os.path.isfile(path):
            pytest.fail(f"no {path}: run `make cells` and `signoff run signoff/tis.toml` first")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cap_value.py"), gds_path, cell, netlist,
                        plus, minus], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
