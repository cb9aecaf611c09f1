"""clump check on drawn groups: clean cells pass, and each planted fault (made in the test on a copy of the
drawing) fails with its line."""

import io
import os
import sys

import klayout.db as db
import pytest

from clump import audit, gds, route, tech
from clump.cli import build_parser
from clump.primitives.base import PROP_GROUP, PROP_PATTERN
from clump.primitives.cap import Cap
from clump.primitives.mirror import Mirror
from clump.primitives.pair import Pair
from clump.primitives.res import Res
from layout_cases import ROOT, clump

sys.path.insert(0, os.path.join(ROOT, "layout"))
import tis_cd1  # noqa: E402
import tis_rf  # noqa: E402


def draw(prim, layout=None, at=(0, 0), parent=None):
    layout = layout or db.Layout()
    placed = prim.place(layout, at=at, parent=parent)
    return layout, placed


def check(layout, tmp_path, name="cell.gds"):
    path = str(tmp_path / name)
    gds.write_gds(layout, path)
    out, err = io.StringIO(), io.StringIO()
    status = audit.main(path, out, err)
    return status, out.getvalue().splitlines(), err.getvalue()


def units(cell):
    return [inst for inst in cell.each_inst() if inst.property(PROP_GROUP) is not None]


def cut(layout, cell, ld, box):
    shapes = cell.shapes(layout.layer(*ld))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def ring_box(layout, cell):
    return db.Region(cell.shapes(layout.layer(*tech.ACTIV))).bbox()


def shift(cell, letter, dx):
    for inst in units(cell):
        if inst.property(PROP_GROUP) == letter:
            inst.trans = db.Trans(inst.trans.disp.x + dx, inst.trans.disp.y)


def redeclare(cell, pattern, letters=None):
    ordered = sorted(units(cell), key=lambda inst: inst.trans.disp.x)
    for k, inst in enumerate(ordered):
        inst.set_property(PROP_PATTERN, pattern)
        if letters:
            inst.set_property(PROP_GROUP, letters[k])


# clean cells

TIS_Q0 = ("pair --dev npn13G2 --units 4 --pattern ABBA --dummies 1 --ring ptap --nx 4 --ic 5.5 --cell tis_q0 "
          "--nets CA=CP,CB=CN,BA=INP,BB=INN,E=VCM")
TIS_RF = ("res --dev rppd --segments 8 --pattern AAAADBBBB --dummies 2 --ring ptap --w 4.0 --l 0.96 --room 6 "
          "--cell tis_rf --nets A1=INP,A2=OUTP,B1=OUTN,B2=INN")


@pytest.mark.parametrize("make", [
    lambda: Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"),
    lambda: Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=0, ring="none"),
    lambda: Res(dev="rppd", segments=6, pattern="ABBAAB", dummies=2),
    lambda: Mirror(dev="sg13_lv_nmos", ratio="1:4", centroid=True),
    lambda: Mirror(dev="sg13_lv_pmos", ratio="1:2", centroid=False, dummies=2),
    lambda: Cap(dev="cap_cmim", array="2x2", shield="metal1"),
    lambda: Cap(dev="cap_cmim", array="2x2", shield="metal2", dummies=1),
], ids=["pair", "pair-no-ring", "res-ABBAAB", "mirror-cc", "mirror-pmos-ntap", "cap", "cap-dummies"])
def test_clean_primitive_passes(make, tmp_path):
    layout, _ = draw(make())
    status, lines, _ = check(layout, tmp_path)
    assert status == 0, lines
    assert lines == [f"clump check: {tmp_path / 'cell.gds'}: 1 group clean"]


@pytest.mark.parametrize("command", [TIS_Q0, TIS_RF], ids=["tis_q0", "tis_rf"])
def test_clean_tis_cells_pass(command, tmp_path):
    out = tmp_path / "cell.gds"
    made = clump(command.split() + ["-o", str(out)], tmp_path)
    assert made.returncode == 0, made.stderr
    checked = clump(["check", str(out)], tmp_path)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "1 group clean" in checked.stdout


def test_clean_tis_cd1_passes(tmp_path):
    layout = db.Layout()
    tis_cd1.draw(layout)
    status, lines, _ = check(layout, tmp_path)
    assert status == 0, lines


def test_clean_tis_rf_with_its_trim_switches_passes(tmp_path):
    # the generator's own cell, switches and all, as make check reads it
    layout = db.Layout()
    tis_rf.draw(layout)
    status, lines, _ = check(layout, tmp_path)
    assert status == 0, lines
    assert lines == [f"clump check: {tmp_path / 'cell.gds'}: 1 group clean"]


# rings

def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    box = ring_box(layout, placed.cell)
    mid = box.center().x
    cut(layout, placed.cell, tech.ACTIV, db.Box(mid, box.top - 1000, mid + tech.GRID, box.top + 1000))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("ptap ring Activ open" in line and "a gap of 0.005 um" in line for line in lines), lines


def test_ring_whose_metal1_strap_alone_is_cut_fails(tmp_path):
    layout, placed = draw(Res(dev="rppd", segments=6, pattern="ABBAAB", dummies=2))
    box = ring_box(layout, placed.cell)
    mid = box.center().x
    cut(layout, placed.cell, tech.METAL1, db.Box(mid - 500, box.top - 1000, mid + 500, box.top + 1000))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("ptap ring Metal1 strap open" in line and "over 1.000 um" in line for line in lines), lines
    assert not any("Activ open" in line for line in lines)


def test_ring_of_a_mirror_with_a_side_cut_fails(tmp_path):
    # the mirror's tie strips cross the ring's hole; a cut on a side between two of them still opens it
    layout, placed = draw(Mirror(dev="sg13_lv_nmos", ratio="1:4", centroid=True))
    box = ring_box(layout, placed.cell)
    y = box.center().y + 2000
    cut(layout, placed.cell, tech.ACTIV, db.Box(box.left - 1000, y, box.left + 1000, y + 500))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("ptap ring Activ open" in line and "a gap of 0.500 um" in line for line in lines), lines


def test_ring_without_its_implant_fails(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    box = ring_box(layout, placed.cell)
    cut(layout, placed.cell, tech.PSD, db.Box(box.left - 1000, box.bottom - 1000, box.left + 2000, box.top + 1000))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("ptap ring Activ without pSD" in line for line in lines), lines


# centroids

def test_abba_with_one_collector_on_the_other_net_fails(tmp_path):
    pair = Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap")
    layout, placed = draw(pair)
    cell = placed.cell
    ca, cb = placed.pins["CA"][1], placed.pins["CB"][1]
    last_a = max((inst for inst in units(cell) if inst.property(PROP_GROUP) == "A"), key=lambda i: i.trans.disp.x)
    cx = last_a.trans.disp.x + tech.snap(pair.unit.terminals["C"][1].center().x)

    # the stub leaves CA's track for CB's
    vias = cell.shapes(layout.layer(*tech.VIA2))
    for shape in list(vias.each()):
        if db.Box(cx - 600, ca.bottom, cx + 600, ca.top).contains(shape.bbox().center()):
            vias.erase(shape)
    route.box(layout, cell, tech.METAL2, db.Box(cx - 500, ca.bottom, cx + 500, cb.top))
    route.via_array(layout, cell, tech.VIA2, db.Box(cx - 500, cb.bottom, cx + 500, cb.top))

    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("unit A at" in line and "wired to no device" in line for line in lines), lines
    assert any(line.startswith(f"{cell.name}: centroid of A at") for line in lines), lines


def test_abbaab_declared_passes_with_its_third_of_a_pitch(tmp_path):
    res = Res(dev="rppd", segments=12, pattern="ABBAAB", dummies=1)
    assert res.pattern.offset() != 0
    layout, _ = draw(res)
    status, lines, _ = check(layout, tmp_path)
    assert status == 0, lines


def test_abbaab_drawn_but_declared_abba_fails(tmp_path):
    # 12 segments: drawn ABBAABABBAAB, declared as ABBA repeated, ABBAABBAABBA
    layout, placed = draw(Res(dev="rppd", segments=12, pattern="ABBAAB", dummies=1))
    declared = "D" + "ABBA" * 3 + "D"
    redeclare(placed.cell, declared, declared)
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any(": centroid of A at" in line for line in lines), lines
    assert any(": centroid of B at" in line for line in lines), lines


def test_abbaab_drawn_but_declared_abba_of_other_length_fails(tmp_path):
    layout, placed = draw(Res(dev="rppd", segments=6, pattern="ABBAAB", dummies=2))
    redeclare(placed.cell, "DDABBADD")
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("holds 10 units" in line and "declares 8" in line for line in lines), lines


@pytest.mark.parametrize("dx, fails", [(5, False), (10, True)])
def test_centroid_limit_is_one_grid_step(dx, fails, tmp_path):
    # both A units moved by dx: A's centroid comes off the fitted grid by 2 dx / 3, B's by dx / 3
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    shift(placed.cell, "A", dx)
    status, lines, _ = check(layout, tmp_path)
    assert status == (1 if fails else 0), lines
    if fails:
        assert [line for line in lines if "centroid" in line][0].endswith("off by 0.007 um in x and 0.000 um in y")


@pytest.mark.parametrize("first", ["small", "large"])
def test_the_worse_of_two_groups_is_reported_in_either_order(first, tmp_path):
    # Each pair is drawn in a layout of its own, since a second Pair in one layout does not find the kit
    # PCell's pins, and the two are read into one layout under a top cell.
    shifts = {"small": 30, "large": 90}
    order = [first] + [k for k in shifts if k != first]
    layout = db.Layout()
    for name in order:
        part, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap",
                                 cell_name=f"pair_{name}"))
        shift(placed.cell, "A", shifts[name])
        gds.write_gds(part, str(tmp_path / f"{name}.gds"))
        layout.read(str(tmp_path / f"{name}.gds"))
    top = layout.create_cell("top")
    for row, name in enumerate(order):
        top.insert(db.CellInstArray(layout.cell(f"pair_{name}").cell_index(), db.Trans(0, 40000 * row)))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    centroids = [line for line in lines if ": centroid of " in line]
    assert centroids[0].startswith("pair_large: centroid of A"), lines
    assert "off by 0.060 um" in centroids[0]
    assert lines[-1].endswith("worst centroid error 0.060 um in pair_large"), lines


# dummies

def test_missing_dummy_fails(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    left = min(units(placed.cell), key=lambda inst: inst.trans.disp.x)
    assert left.property(PROP_GROUP) == "D"
    left.delete()
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("dummy missing at the left end of row 1 at (0.000, 0.000) um" in line for line in lines), lines
    assert not any("centroid" in line for line in lines), lines


def test_dummy_with_a_floating_terminal_fails(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    cell = placed.cell
    left = min(units(cell), key=lambda inst: inst.trans.disp.x)
    # the Via1 that ties the left dummy's emitter strap to the ring
    vias = cell.shapes(layout.layer(*tech.VIA1))
    for shape in list(vias.each()):
        b = shape.bbox()
        if b.right < left.bbox().left and abs(b.center().y) < 600:
            vias.erase(shape)
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("dummy at (0.000, 0.000) um: terminal E floats" in line for line in lines), lines


def test_dummy_inside_a_res_pattern_untied_fails(tmp_path):
    res = Res(dev="rppd", segments=8, pattern="AAAADBBBB", dummies=1)
    layout, placed = draw(res)
    cell = placed.cell
    middle = sorted(units(cell), key=lambda inst: inst.trans.disp.x)[5]
    assert middle.property(PROP_GROUP) == "D"
    # its top head's tie up to the ring, cut above the segment
    head = res.segment.terminals["P"].moved(middle.trans.disp.x, 0)
    top = middle.bbox().top
    cut(layout, cell, tech.METAL1, db.Box(head.left, top, head.right, ring_box(layout, cell).top - 400))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("dummy at" in line and "terminal P floats" in line for line in lines), lines


# shields

def test_cap_shield_in_two_pieces_fails(tmp_path):
    layout, placed = draw(Cap(dev="cap_cmim", array="2x2", shield="metal1"))
    cell = placed.cell
    plates = sorted(units(cell), key=lambda inst: inst.trans.disp.y)
    # the spine joins the row strips at the left; cut it between the rows
    y = (plates[0].bbox().top + plates[-1].bbox().bottom) // 2
    cut(layout, cell, tech.METAL1, db.Box(cell.bbox().left - 1000, y - 500, plates[0].bbox().left, y + 500))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("shield plate on metal1 is 2 pieces" in line for line in lines), lines


def test_pair_shield_track_missing_fails(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    cell = placed.cell
    ba = placed.pins["BA"][1]
    bb = placed.pins["BB"][1]
    cut(layout, cell, tech.METAL3, db.Box(cell.bbox().left, ba.top + 1, cell.bbox().right, bb.bottom - 1))
    status, lines, _ = check(layout, tmp_path)
    assert status == 1
    assert any("shield track on metal3 missing" in line for line in lines), lines


# input that can't be audited

def test_truncated_gds_is_unreadable(tmp_path):
    layout, _ = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    whole = tmp_path / "whole.gds"
    gds.write_gds(layout, str(whole))
    half = tmp_path / "half.gds"
    half.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    result = clump(["check", str(half)], tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"clump check: {half}: cannot read it: Unexpected end-of-file")
    assert len(result.stderr.splitlines()) == 1


def test_gds_without_clump_properties_is_unreadable(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(*tech.ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "plain.gds"
    gds.write_gds(layout, str(path))
    result = clump(["check", str(path)], tmp_path)
    assert result.returncode == 2
    assert result.stderr == f"clump check: {path}: no clump group in it (no instance carries the group property 1); " \
                            "nothing to audit\n"


@pytest.mark.parametrize("content", [b"", b"not a layout\n"], ids=["empty", "text"])
def test_file_that_is_not_gds_is_unreadable(content, tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    status, lines, err = check_path(path)
    assert status == 2 and lines == []
    assert "not a GDS file" in err


def test_missing_file_is_unreadable(tmp_path):
    status, _, err = check_path(tmp_path / "none.gds")
    assert status == 2 and "no such file" in err


def test_garbled_declaration_is_unreadable(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    redeclare(placed.cell, "DAB?AD")
    status, lines, err = check(layout, tmp_path)
    assert status == 2 and lines == []
    assert "declared pattern 'DAB?AD' does not parse" in err


def test_units_that_disagree_on_the_declaration_are_unreadable(tmp_path):
    layout, placed = draw(Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"))
    units(placed.cell)[0].set_property(PROP_PATTERN, "DBAABD")
    status, _, err = check(layout, tmp_path)
    assert status == 2 and "2 different declarations" in err


def test_check_takes_one_gds():
    assert build_parser().parse_args(["check", "x.gds"]).gds == "x.gds"


def check_path(path):
    out, err = io.StringIO(), io.StringIO()
    status = audit.main(str(path), out, err)
    return status, out.getvalue().splitlines(), err.getvalue()
