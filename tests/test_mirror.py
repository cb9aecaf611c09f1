"""clump mirror: refused input, the drawn W ratio and centroids, dummies on the ring's net, and the pins."""

import os
from fractions import Fraction

import klayout.db as db
import pytest
from layout_cases import clump, region, units

from clump import tech
from clump.pattern import ParamError, Pattern, ratio_pattern
from clump.primitives.mirror import MAX_UNITS, Mirror


SIZES = [
    dict(dev="sg13_lv_nmos", ratio="1:4", centroid=True),
    dict(dev="sg13_lv_pmos", ratio="1:2"),
    dict(dev="sg13_hv_nmos", ratio="2:2", centroid=True),
    dict(dev="sg13_lv_nmos", ratio="1:8:4", centroid=True),
    dict(dev="sg13_hv_pmos", ratio="1:3", w=0.9, l=0.4, ng=3, dummies=2),
    dict(dev="sg13_lv_nmos", ratio="2:2", centroid=True, w=0.15, l=0.13, ng=1, dummies=2),
    dict(dev="sg13_lv_nmos", ratio="1:160:8", centroid=True),
]
IDS = [f"{s['dev']} {s['ratio']}{' cc' if s.get('centroid') else ''}" for s in SIZES]


def placed(**kwargs):
    layout = db.Layout()
    layout.create_cell("top")
    mirror = Mirror(**kwargs)
    return layout, mirror, mirror.place(layout, at=(0, 0))


# refused input

@pytest.mark.parametrize("change, param", [
    (["--ratio", "1:0"], "--ratio"),
    (["--ratio", "4"], "--ratio"),
    (["--ratio", "a:b"], "--ratio"),
    (["--dev", "nokit"], "--dev"),
    (["--ratio", f"1:{MAX_UNITS}"], "--ratio"),                  # one unit more than a mirror holds
    (["--ratio", "1:3", "--centroid"], "--ratio"),               # two odd counts
    (["--dev", "sg13_lv_pmos", "--ring", "ptap"], "--ring"),
    (["--ring", "ntap"], "--ring"),
    (["--nets", "DA=S"], "--nets"),
])
def test_refused_with_one_line_and_no_file(tmp_path, change, param):
    r = clump(["mirror", "--dev", "sg13_lv_nmos", "--ratio", "1:4", "--centroid"] + change
              + ["-o", str(tmp_path / "out" / "m.gds")], tmp_path)
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 2, r.stderr
    assert len(lines) == 1 and lines[0].startswith(f"clump mirror: {param}:"), r.stderr
    assert os.listdir(tmp_path) == []


def test_unit_count_limit_is_checked_before_the_pattern():
    with pytest.raises(ParamError) as err:
        Mirror(ratio="1:1000000000", centroid=True)
    assert err.value.param == "--ratio" and str(MAX_UNITS) in err.value.message


def test_readme_command_writes_gds_and_spice(tmp_path):
    r = clump(["mirror", "--dev", "sg13_lv_nmos", "--ratio", "1:4", "--centroid"], tmp_path)
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(tmp_path / "build")) == ["mirror_sg13_lv_nmos_1x4_cc_w2_l0p5_ng2_d1_ptap.gds",
                                                      "mirror_sg13_lv_nmos_1x4_cc_w2_l0p5_ng2_d1_ptap.spice"]


# the drawing

@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_drawn_w_ratio_equals_the_ratio(size):
    layout, mirror, p = placed(**size)
    gates = region(layout, p.cell, tech.GATPOLY) & region(layout, p.cell, tech.ACTIV)
    width = {}
    for letter, inst in units(p.cell):
        inside = gates & db.Region(inst.bbox())
        width[letter] = width.get(letter, 0) + sum(g.bbox().height() for g in inside.each())
    counts = [int(c) for c in size["ratio"].split(":")]
    letters = mirror.devices
    unit_w = round(size.get("w", 2.0) * 1000)
    assert width[letters[0]] == counts[0] * unit_w
    for letter, count in zip(letters, counts):
        assert Fraction(width[letter], width[letters[0]]) == Fraction(count, counts[0]), letter


@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_drawn_centroids_equal_the_patterns(size):
    layout, mirror, p = placed(**size)
    pitch_x, pitch_y = mirror.pitch_nm
    every = units(p.cell)
    cx = Fraction(sum(i.bbox().center().x for _, i in every), len(every))
    cy = Fraction(sum(i.bbox().center().y for _, i in every), len(every))
    expected = mirror.pattern.centroids()
    for letter in mirror.devices:
        mine = [i.bbox().center() for c, i in every if c == letter]
        x = Fraction(sum(q.x for q in mine), len(mine)) - cx
        y = Fraction(sum(q.y for q in mine), len(mine)) - cy
        assert (x / pitch_x, y / pitch_y) == expected[letter], letter
    if size.get("centroid"):
        declared = Pattern(ratio_pattern([int(c) for c in size["ratio"].split(":")]))
        assert all(c == (0, 0) for c in expected.values())
        assert all(c == (0, 0) for c in declared.centroids().values())


@pytest.mark.parametrize("size", SIZES, ids=IDS)
def test_dummies_are_on_the_rings_net_and_units_are_not(size):
    layout, mirror, p = placed(**size)
    metal1 = region(layout, p.cell, tech.METAL1)
    _, pin = p.pins[mirror.bulk]
    bulk = metal1.interacting(db.Region(pin))
    unit = mirror.unit
    n = size.get("dummies", 1)
    columns = len(mirror.pattern.rows[0])
    dummies = [i for c, i in units(p.cell) if c == "D"]
    expected = 2 * n * len(mirror.pattern.rows)
    if size.get("centroid"):
        expected += 2 * n * (columns - 2 * n)
    expected += mirror.declared.count("D")          # a prime count's grid has dummies of its own
    assert len(dummies) == expected
    for letter, inst in units(p.cell):
        pieces = [b.transformed(inst.trans) for b in unit.strips + unit.terminals["G"]]
        on_bulk = [not (bulk & db.Region(b)).is_empty() for b in pieces]
        assert all(on_bulk) if letter == "D" else not any(on_bulk), (letter, inst.trans)


@pytest.mark.parametrize("size", SIZES[:4], ids=IDS[:4])
def test_every_unit_has_the_same_cuts(size):
    _, mirror, _ = placed(**size)
    counts = {cuts for per_unit in mirror.vias.values() for cuts in per_unit}
    assert len(counts) == 1
    assert sorted(mirror.vias) == mirror.devices


def test_pmos_well_is_one_plate_with_the_ring():
    layout, mirror, p = placed(dev="sg13_lv_pmos", ratio="1:2", centroid=False)
    wells = region(layout, p.cell, tech.NWELL)
    assert wells.count() == 1
    assert set(p.pins) == {"G", "S", "DA", "DB", "VDD"}


def test_one_row_without_centroid():
    _, mirror, _ = placed(ratio="1:160:8")
    assert len(mirror.pattern.rows) == 1 and mirror.pattern.count("B") == 160


def test_place_and_spice():
    layout = db.Layout()
    top = layout.create_cell("top")
    m = Mirror(dev="sg13_lv_nmos", ratio="1:160:8", centroid=True, w=10, l=0.5, ng=1,
               nets="DA=DR,DB=VCM,DC=VREF,G=VG", cell_name="tail")
    p = m.place(layout, at=(10, 5))
    assert p.instance.trans.disp == db.Vector(10000, 5000)
    assert [i.cell_index for i in top.each_inst()] == [p.cell.cell_index()]
    assert set(p.pins) == {"VG", "S", "DR", "VCM", "VREF", "VSS"}
    assert all(metal == "metal3" for name, (metal, _) in p.pins.items() if name != "VSS")
    text = m.spice()
    assert ".subckt tail VG S DR VCM VREF VSS" in text
    lines = text.splitlines()
    assert sum(1 for s in lines if s.startswith("XMA")) == 1 and sum(1 for s in lines if s.startswith("XMB")) == 160
    assert "XMA1 DR VG S VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=1" in lines
