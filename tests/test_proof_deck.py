"""Planted faults that the proof must catch, each through one run of the kit's LVS deck (marked deck)."""

import klayout.db as db
import pytest

from clump import proof, tech

pytestmark = pytest.mark.deck


def rows(kind, sizes):
    return [proof.Row(kind, k, w, l, ng, b, "case", "") for k, (w, l, ng, b) in enumerate(sizes, 1)]


def changed_copy(layout, row, change):
    """A copy of our own drawing of row, changed by change(layout, cell)."""
    cell = proof.draw_own(layout, row)
    copy = layout.create_cell(f"{cell.name}_planted")
    copy.copy_tree(cell)
    change(layout, copy)
    return copy


def narrower(layout, cell):
    for layer in (tech.GATPOLY, tech.POLYRES):
        shapes = cell.shapes(layout.layer(*layer))
        for shape in list(shapes.each()):
            box = shape.box
            shape.box = db.Box(box.left, box.bottom, box.right - tech.GRID, box.top)


def test_rppd_one_grid_step_short_in_w(tmp_path):
    table = rows("rppd", [(4, 0.96, 1, 0), (0.5, 0.5, 1, 0)])

    def draw(layout, row):
        if row.index == 1:
            return changed_copy(layout, row, narrower)
        return proof.draw_own(layout, row)

    outcome = proof.run("rppd", table, str(tmp_path), draw)
    assert outcome.code == 1
    assert outcome.differences == ["rppd row 1 (w=4 l=0.96 b=0, case): w own 3.995, kit 4"]


def one_finger_less(layout, cell):
    cell.flatten(True)
    poly = layout.layer(*tech.GATPOLY)
    gates = db.Region(cell.shapes(poly)) & db.Region(cell.shapes(layout.layer(*tech.ACTIV)))
    last = max(gates.each(), key=lambda gate: gate.bbox().left).bbox()
    kept = db.Region(cell.shapes(poly)) - db.Region(last)
    cell.shapes(poly).clear()
    cell.shapes(poly).insert(kept)


def test_mos_with_a_finger_missing(tmp_path):
    table = rows("sg13_hv_nmos", [(4.8, 0.45, 4, 0), (0.6, 0.45, 2, 0)])

    def draw(layout, row):
        if row.index == 1:
            return changed_copy(layout, row, one_finger_less)
        return proof.draw_own(layout, row)

    outcome = proof.run("sg13_hv_nmos", table, str(tmp_path), draw)
    assert outcome.code == 1
    head = "sg13_hv_nmos row 1 (w=4.8 l=0.45 ng=4, case)"
    assert outcome.differences == [f"{head}: ng own 3, kit 4", f"{head}: w own 3.6, kit 4.8"]


def plate_short(in_w, in_l):
    """A change that takes one grid step off the MIM plate in w, l or both, leaving Vmim and both metals."""
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*tech.MIM))
        for shape in list(shapes.each()):
            box = shape.box
            shape.box = db.Box(box.left, box.bottom, box.right - in_w * tech.GRID, box.top - in_l * tech.GRID)
    return change


def test_mim_plate_one_grid_step_short(tmp_path):
    table = rows("cap_cmim", [(1.2, 1.2, 1, 0), (36, 36, 1, 0), (1.14, 1.145, 1, 0)])
    changes = {1: plate_short(1, 0), 2: plate_short(0, 1)}

    def draw(layout, row):
        if row.index in changes:
            return changed_copy(layout, row, changes[row.index])
        return proof.draw_own(layout, row)

    outcome = proof.run("cap_cmim", table, str(tmp_path), draw)
    assert outcome.code == 1
    assert outcome.differences == ["cap_cmim row 1 (w=1.2 l=1.2, case): w own 1.195, kit 1.2",
                                   "cap_cmim row 2 (w=36 l=36, case): l own 35.995, kit 36"]
