"""Pair's pins at each device's own end, and its collector wiring and emitter strap sized for --ic."""

import klayout.db as db
import pytest

from clump import tech
from clump.pattern import ParamError
from clump.primitives import pair as pair_module
from clump.primitives.pair import Pair


def placed(**kwargs):
    prim = Pair(units=4, pattern="ABBA", dummies=1, ring="ptap", nx=4, **kwargs)
    layout = db.Layout()
    layout.create_cell("top")
    return prim, layout, prim.place(layout)


def metal3(layout, cell):
    return [s.bbox() for s in db.Region(cell.shapes(layout.layer(*tech.METAL3))).each()]


def test_each_device_brings_its_pins_out_at_its_own_end():
    prim, layout, p = placed()
    row = p.cell.bbox()
    left = {net for net in ("CA", "BA", "CB", "BB") if p.pins[net][1].center().x < row.center().x}
    assert left == {"CA", "BA"}
    tracks = metal3(layout, p.cell)
    for net in ("CA", "BA"):
        track = next(b for b in tracks if b.contains(p.pins[net][1].center()))
        assert p.pins[net][1].left == track.left
    for net in ("CB", "BB"):
        track = next(b for b in tracks if b.contains(p.pins[net][1].center()))
        assert p.pins[net][1].right == track.right
    strap = next(b for b in tracks if b.contains(p.pins["E"][1].center()))
    assert abs(p.pins["E"][1].center().x - strap.center().x) <= tech.GRID


def test_every_pin_at_the_left_end_on_request():
    prim, layout, p = placed(pins="left")
    tracks = metal3(layout, p.cell)
    for net in ("CA", "BA", "CB", "BB", "E"):
        track = next(b for b in tracks if b.contains(p.pins[net][1].center()))
        assert p.pins[net][1].left == track.left


def test_a_and_b_keep_equal_wiring():
    prim, _, _ = placed(ic=5.5)
    for term in ("C", "B", "E"):
        assert prim.vias[term + "A"] == prim.vias[term + "B"]


@pytest.mark.parametrize("ic, pins", [(5.5, "ends"), (5.5, "left"), (0.5, "ends"), (9.0, "ends")])
def test_widths_carry_their_current(ic, pins):
    prim, layout, p = placed(ic=ic, pins=pins)
    size = prim.size
    unit_ma = ic / 2
    assert size["track"] / 1000 * pair_module.J_METALN >= ic
    assert size["stub"] / 1000 * pair_module.J_METALN >= unit_ma
    assert size["pad"] / 1000 * pair_module.J_METAL1 >= unit_ma
    assert size["landing"] / 1000 * pair_module.J_METALN >= unit_ma
    strap_ma = ic if pins == "ends" else 2 * ic
    assert size["emitter"] / 1000 * pair_module.J_METALN >= strap_ma
    n1, n2 = prim.vias["CA"][0]
    assert n1 * pair_module.I_VIA >= unit_ma and n2 * pair_module.I_VIA >= unit_ma
    assert min(size["track"], size["stub"], size["pad"], size["emitter"]) >= pair_module.STUB_W


def test_small_current_keeps_the_least_widths():
    prim, _, _ = placed(ic=0.5)
    assert prim.size["track"] == pair_module.TRACK_W and prim.size["stub"] == pair_module.STUB_W
    assert prim.size["pad"] == pair_module.PAD_VIA_W and prim.size["emitter"] == pair_module.EMITTER_W
    assert prim.size["landing"] == pair_module.VIA_ROW


def test_one_grid_step_over_the_least_track():
    # 4 mA fills the least 2 um track exactly; a little more widens it by two grid steps, so that a track
    # centred on the grid keeps both edges on it
    assert Pair(ic=4.0).sizes()["track"] == pair_module.TRACK_W
    assert Pair(ic=4.01).sizes()["track"] == pair_module.TRACK_W + 2 * tech.GRID


@pytest.mark.parametrize("ic", [0.5, 2.75, 5.5, 7.3, 9.0])
def test_every_width_is_on_twice_the_grid(ic):
    assert all(v % (2 * tech.GRID) == 0 for k, v in Pair(ic=ic).sizes().items() if k != "pad_cuts")


@pytest.mark.parametrize("ic", [0, -1, 0.001, 51, True, "5"])
def test_current_out_of_range_is_refused(ic):
    with pytest.raises(ParamError) as e:
        Pair(ic=ic)
    assert e.value.param == "--ic"


def test_unknown_pin_placement_is_refused():
    with pytest.raises(ParamError) as e:
        Pair(pins="right")
    assert e.value.param == "--pins"
