"""Shared by the TIS bench tests: the netlist cases of tests/cases and a tisrun.Setup on one of them."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import tisrun  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def setup(tmp_path, text=None, name="tis_small.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* a corner header that no test here simulates\n.temp 27\n")
    netlist = tmp_path / name
    netlist.write_text(read(name) if text is None else text)
    return tisrun.Setup(str(header), str(netlist), str(tmp_path), 2.5)
