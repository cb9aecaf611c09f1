"""The Python API: a primitive placed in a top cell at a place in um, returned with its pins."""

import os
import subprocess
import sys

import klayout.db as db

from clump.primitives.pair import Pair
from clump.primitives.res import Res


def test_pair_place_in_the_top_cell():
    layout = db.Layout()
    top = layout.create_cell("top")
    placed = Pair(dev="npn13G2", units=4, pattern="ABBA").place(layout, at=(10, 5))
    assert placed.instance is not None and placed.instance.cell_index == placed.cell.cell_index()
    assert placed.instance.trans.disp == db.Vector(10000, 5000)
    assert [i.cell_index for i in top.each_inst()] == [placed.cell.cell_index()]
    assert set(placed.pins) == {"CA", "CB", "BA", "BB", "E", "VSS"}
    # pins are in the parent's coordinates and lie on the drawn metal
    metal, box = placed.pins["CA"]
    assert metal == "metal3"
    own = placed.cell.bbox().transformed(placed.instance.trans)
    assert own.contains(box.center())


def test_res_spice_has_every_segment():
    r = Res(dev="rppd", segments=8, pattern="ABBABAAB", dummies=2, w=4.0, l=0.85,
            nets="A1=OUTP,A2=INP,B1=OUTN,B2=INN", cell_name="tis_rf")
    text = r.spice()
    assert ".subckt tis_rf OUTP INP OUTN INN VSS" in text
    assert sum(1 for line in text.splitlines() if line.startswith("XR")) == 12


def test_renamed_nets_must_be_known():
    import pytest
    from clump.pattern import ParamError
    with pytest.raises(ParamError) as e:
        Pair(nets="XX=Y")
    assert e.value.param == "--nets"
    with pytest.raises(ParamError):
        Pair(nets="CA=Q,CB=Q")


def test_pairs_of_different_nx_in_one_layout():
    # our own pins make 8/2 and 10/2 without a name, and the kit's PCell then makes its named layers beside
    # them: the second pair must still find its unit's terminals
    layout = db.Layout()
    layout.create_cell("top")
    first = Pair(units=4, pattern="ABBA", dummies=1, nx=4, cell_name="q_a").place(layout, at=(0, 0))
    second = Pair(units=4, pattern="ABBA", dummies=1, nx=2, cell_name="q_b").place(layout, at=(0, 100))
    third = Pair(units=4, pattern="ABBA", dummies=1, nx=4, cell_name="q_c").place(layout, at=(0, 200))
    assert set(first.pins) == set(second.pins) == set(third.pins)


def test_the_kit_library_loads_in_a_temp_folder_of_its_own(tmp_path):
    # the kit's loader writes its preprocessed modules to tempfile.gettempdir() under fixed names; a
    # finder placed ahead of the import records that folder while the kit loads
    record = tmp_path / "seen.txt"
    code = f"""
import importlib.abc, sys, tempfile
class Spy(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name == "sg13g2_pycell_lib":
            open({str(record)!r}, "w").write(tempfile.gettempdir())
        return None
sys.meta_path.insert(0, Spy())
from clump.devices.npn import load_library
load_library()
print(tempfile.gettempdir())
"""
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    seen = record.read_text()
    after = r.stdout.strip().splitlines()[-1]
    assert seen != after and "clump-kit-" in seen
    assert not os.path.exists(seen)
