"""clump cap: refused input, the shield, the units' routing and centroids, dummies and the subcircuit."""

import os
from fractions import Fraction

import klayout.db as db
import pytest
from layout_cases import clump, region, units

from clump import tech
from clump.pattern import ParamError, Pattern
from clump.primitives.cap import SHIELD_ENC, Cap

README = ["cap", "--dev", "cap_cmim", "--array", "2x2", "--shield", "metal1"]

SIZES = [
    dict(array="2x2", shield="metal1"),
    dict(array="3x3", ratio="1:8", dummies=1, shield="metal2"),
    dict(array="2x4", ratio="1:3", shield="metal4"),
    dict(array="2x3", ratio="1:1:1", dummies=2, shield="metal3", w=2.0, l=3.0),
    dict(array="4x4", ratio="1:1:1:1", shield="metal1", w=8.0, l=4.0),
    dict(array="1x4", shield="none"),
]
IDS = [f"{s['array']} {s.get('ratio', '1:1')} {s['shield']} d{s.get('dummies', 0)}" for s in SIZES]


def placed(**kwargs):
    layout = db.Layout()
    layout.create_cell("top")
    cap = Cap(**kwargs)
    return layout, cap, cap.place(layout, at=(0, 0))


def plate(layout, inst):
    """A unit's bottom plate as drawn: its Metal5 in the cell's coordinates."""
    return db.Region(inst.cell.begin_shapes_rec(layout.layer(*tech.METAL5))).transformed(inst.trans)


def shield_faults(layout, cell, metal):
    """What keeps the drawn shield on `metal` from lying under every unit in one piece."""
    shield = region(layout, cell, tech.METALS[metal]["layer"])
    faults = []
    if shield.count() != 1:
        faults.append(f"the shield is in {shield.count()} pieces")
    for letter, inst in units(cell):
        if not (plate(layout, inst) - shield).is_empty():
            faults.append(f"unit {letter} at {inst.trans.disp} sticks out past the shield")
    return faults


# refused input

@pytest.mark.parametrize("change, param", [
    (["--array", "0x2"], "--array"),
    (["--array", "2x"], "--array"),
    (["--shield", "metal9"], "--shield"),
    (["--dev", "nokit"], "--dev"),
    (["--shield", "metal5"], "--shield"),                        # Metal5 holds the bottom plates
    (["--shield", "topmetal1"], "--shield"),
    (["--array", "20x20"], "--array"),                           # 400 units
    (["--array", "1x1"], "--array"),
    (["--ratio", "1:2"], "--array"),                             # 4 units are not a multiple of 3
    (["--ratio", "1:3"], "--ratio"),                             # two odd counts have no common centroid
    (["--ratio", "1"], "--ratio"),
    (["--shield", "none", "--dummies", "1"], "--dummies"),       # dummies are tied to the shield
    (["--shield-net", "AT"], "--shield-net"),
    (["--shield-net", "V-SS"], "--shield-net"),
    (["--l", "30"], "--l"),                                      # the shield strip would need slits
    (["--nets", "AT=BT"], "--nets"),
])
def test_refused_with_one_line_and_no_file(tmp_path, change, param):
    r = clump(README + change + ["-o", str(tmp_path / "out" / "c.gds")], tmp_path)
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2, r.stderr
    assert len(lines) == 1 and lines[0].startswith(f"clump cap: {param}:"), r.stderr
    assert os.listdir(tmp_path) == []


def test_readme_command_writes_gds_and_spice(tmp_path):
    r = clump(README, tmp_path)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(tmp_path / "build")) == ["cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_VSS.gds",
                                                      "cap_cap_cmim_2x2_1x1_w5_l5_d0_metal1_VSS.spice"]


def test_a_long_unit_is_refused_only_with_a_shield():
    with pytest.raises(ParamError) as err:
        Cap(l=30.0, shield="metal1")
    assert err.value.param == "--l" and "Slt.c" in err.value.message
    Cap(l=30.0, shield="none")


# the shield

@pytest.mark.parametrize("size", [s for s in SIZES if s["shield"] != "none"],
                         ids=[i for s, i in zip(SIZES, IDS) if s["shield"] != "none"])
def test_shield_lies_under_every_unit_in_one_piece(size):
    layout, cap, p = placed(**size)
    assert shield_faults(layout, p.cell, cap.shield) == []


def test_shield_check_finds_a_unit_moved_past_it():
    layout, cap, p = placed(**SIZES[0])
    moved = layout.dup()
    cell = moved.cell(cap.cell_name)
    rightmost = max((inst for _, inst in units(cell)), key=lambda i: i.trans.disp.x)
    rightmost.transform(db.Trans(SHIELD_ENC + 500, 0))
    faults = shield_faults(moved, cell, cap.shield)
    assert len(faults) == 1 and "sticks out" in faults[0]


def test_shield_check_finds_a_shield_in_two_pieces():
    layout, cap, p = placed(**SIZES[0])
    cut = layout.dup()
    cell = cut.cell(cap.cell_name)
    shapes = cell.shapes(cut.layer(*tech.METAL1))
    spine = max(shapes.each(), key=lambda s: s.box.height())
    shapes.erase(spine)
    assert any("pieces" in f for f in shield_faults(cut, cell, cap.shield))


def test_no_shield_draws_nothing_below_metal5():
    layout, cap, p = placed(**SIZES[-1])
    for metal in ("metal1", "metal2", "metal3", "metal4"):
        assert region(layout, p.cell, tech.METALS[metal]["layer"]).is_empty()
    assert set(p.pins) == {"AT", "AB", "BT", "BB"}


# routing and placement

@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_every_unit_has_the_same_metals_and_cuts(size):
    """Each unit's top plate and stub are one TopMetal1 piece and its bottom plate and stub one Metal5
    piece; the TopVia2 on the first and the TopVia1 on the second are counted from the drawn shapes."""
    layout, cap, p = placed(**size)
    tm1 = region(layout, p.cell, tech.TOPMETAL1)
    m5 = region(layout, p.cell, tech.METAL5)
    tv1 = region(layout, p.cell, tech.TOPVIA1)
    tv2 = region(layout, p.cell, tech.TOPVIA2)
    counts = set()
    for letter, inst in units(p.cell):
        if letter == "D":
            continue
        box = db.Region(inst.bbox())
        top = tm1.interacting(box)
        bottom = m5.interacting(box)
        assert top.count() == 1 and bottom.count() == 1
        counts.add((tv2.interacting(top).count(), tv1.interacting(bottom).count()))
    assert len(counts) == 1 and min(counts.pop()) >= 1
    assert len({cuts for per_unit in cap.vias.values() for cuts in per_unit}) == 1
    assert sorted(cap.vias) == cap.devices


@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_drawn_centroids_equal_the_patterns(size):
    layout, cap, p = placed(**size)
    pitch_x, pitch_y = cap.pitch_nm
    every = units(p.cell)
    cx = Fraction(sum(i.bbox().center().x for _, i in every), len(every))
    cy = Fraction(sum(i.bbox().center().y for _, i in every), len(every))
    expected = cap.pattern.centroids()
    for letter in cap.devices:
        mine = [i.bbox().center() for c, i in every if c == letter]
        x = Fraction(sum(q.x for q in mine), len(mine)) - cx
        y = Fraction(sum(q.y for q in mine), len(mine)) - cy
        assert (x / pitch_x, y / pitch_y) == expected[letter] == (0, 0), letter
    assert Pattern(cap.declared).is_centred()


@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_unit_counts_follow_the_ratio(size):
    _, cap, p = placed(**size)
    found = {}
    for letter, _ in units(p.cell):
        found[letter] = found.get(letter, 0) + 1
    rows, cols = (int(v) for v in size["array"].split("x"))
    ratio = [int(v) for v in size.get("ratio", "1:1").split(":")]
    scale = rows * cols // sum(ratio)
    assert [found[d] for d in cap.devices] == [r * scale for r in ratio]
    n = size.get("dummies", 0)
    assert found.get("D", 0) == (rows + 2 * n) * (cols + 2 * n) - rows * cols


@pytest.mark.parametrize("size", [s for s in SIZES if s.get("dummies")],
                         ids=[i for s, i in zip(SIZES, IDS) if s.get("dummies")])
def test_dummies_are_tied_down_to_the_shield_and_units_are_not(size):
    """A dummy's plates meet through TopVia1 and its Metal5 has a via stack down to the shield; a unit's
    plates meet nothing but its own tracks."""
    layout, cap, p = placed(**size)
    tm1 = region(layout, p.cell, tech.TOPMETAL1)
    m5 = region(layout, p.cell, tech.METAL5)
    tv1 = region(layout, p.cell, tech.TOPVIA1)
    via4 = region(layout, p.cell, tech.VIA4)
    for letter, inst in units(p.cell):
        box = db.Region(inst.bbox())
        top, bottom = tm1.interacting(box), m5.interacting(box)
        shorted = tv1 & top & bottom
        down = via4 & bottom
        if letter == "D":
            assert not shorted.is_empty() and not down.is_empty(), inst.trans
        else:
            assert shorted.is_empty() and down.is_empty(), (letter, inst.trans)


def test_place_and_spice():
    layout = db.Layout()
    top = layout.create_cell("top")
    cap = Cap(array="3x3", ratio="1:8", dummies=1, shield="metal2", shield_net="GND",
              nets="AT=REF,BT=OUT", cell_name="cref")
    p = cap.place(layout, at=(10, 5))
    assert p.instance.trans.disp == db.Vector(10000, 5000)
    assert [i.cell_index for i in top.each_inst()] == [p.cell.cell_index()]
    assert {n: m for n, (m, _) in p.pins.items()} == {"REF": "topmetal1", "OUT": "topmetal1", "AB": "metal5",
                                                       "BB": "metal5", "GND": "metal2"}
    text = cap.spice()
    lines = text.splitlines()
    assert ".subckt cref REF AB OUT BB GND" in lines
    assert sum(1 for s in lines if s.startswith("XCA")) == 1 and sum(1 for s in lines if s.startswith("XCB")) == 8
    assert sum(1 for s in lines if s.startswith("XCD")) == 16
    assert f"XCA1 REF AB cap_cmim {cap.unit.spice_params()} m=1" in lines
    assert f"XCD1 GND GND cap_cmim {cap.unit.spice_params()} m=1" in lines


@pytest.mark.parametrize("w, shield, dummies", [(25.455, "none", 0), (1.145, "metal2", 1)])
def test_every_shape_is_on_the_grid_for_a_plate_of_odd_grid_steps(w, shield, dummies):
    layout = db.Layout()
    layout.create_cell("top")
    placed = Cap(array="2x2", ratio="1:1", w=w, l=w, shield=shield, dummies=dummies).place(layout)
    off = []
    for index in layout.layer_indexes():
        for shape in placed.cell.begin_shapes_rec(index).each():
            if shape.shape().is_box() or shape.shape().is_polygon():
                poly = shape.shape().polygon.transformed(shape.trans())
                off += [p for p in poly.each_point_hull() if p.x % tech.GRID or p.y % tech.GRID]
    assert off == []
