"""clump.devices.cmim: refused sizes name their flag, and the plates, enclosures and Vmim array hold the rules."""

import klayout.db as db
import pytest

from clump import tech
from clump.devices.cmim import VIA_SPACE, Cmim
from clump.pattern import ParamError

SIZES = [(1.14, 1.145), (1.145, 1.14), (1.2, 1.2), (2.5, 2.5), (26, 26), (36, 36), (1.14, 40), (20.005, 2.345)]


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def drawn(w, l):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cap = Cmim(w, l)
    return layout, cap.draw(layout), cap


@pytest.mark.parametrize("w, l, param", [
    (1.135, 2.0, "--w"),                  # under MIM.a
    (2.0, 1.135, "--l"),
    (0.0, 2.0, "--w"),
    (-2.0, 2.0, "--w"),
    (1000.005, 1.2, "--w"),               # over the kit's 1 mm
    (1.2, 1000.005, "--l"),
    (1.1401, 2.0, "--w"),                 # off the 5 nm grid
    (2.0, 36.001, "--l"),
    (float("nan"), 2.0, "--w"),
    (2.0, float("nan"), "--l"),
    (float("inf"), 2.0, "--w"),
    ("1.2", 1.2, "--w"),
    (1.2, None, "--l"),
    (True, 1.2, "--w"),
    (1.14, 1.14, "--l"),                  # 1.2996 um², under MIM.f
    (75.0, 75.005, "--l"),                # over MIM.g
    (1000.0, 5.63, "--l"),
])
def test_refused_sizes_name_the_flag(w, l, param):
    with pytest.raises(ParamError) as err:
        Cmim(w, l)
    assert err.value.param == param


def test_area_refusal_gives_the_range_of_l():
    with pytest.raises(ParamError, match="give l from 1.145 to 1000 um"):
        Cmim(1.14, 1.14)
    with pytest.raises(ParamError, match="give l from 1.14 to 75 um"):
        Cmim(75, 76)


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (75, 75), (1000, 5.625), (1.14, 1000)])
def test_edges_of_the_range_are_taken(w, l):
    cap = Cmim(w, l)
    assert (cap.w_nm, cap.l_nm) == (round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("w, l", SIZES)
def test_plate_is_w_by_l_on_its_metal5(w, l):
    layout, cell, cap = drawn(w, l)
    mim = region(layout, cell, tech.MIM)
    assert mim.count() == 1 and mim.bbox() == cap.plate
    assert (cap.plate.width(), cap.plate.height()) == (round(w * 1000), round(l * 1000))
    metal5 = region(layout, cell, tech.METAL5)
    assert metal5.count() == 1 and metal5.bbox() == cap.plate.enlarged(tech.MIM_ENC_M5, tech.MIM_ENC_M5)
    assert cap.terminals["bottom"] == metal5.bbox() == cap.footprint == cell.bbox()
    assert cap.footprint.p1 == db.Point(0, 0)
    assert cap.spice_params() == f"w={w:g}u l={l:g}u"


@pytest.mark.parametrize("w, l", SIZES)
def test_vmim_array_inside_the_plate(w, l):
    layout, cell, cap = drawn(w, l)
    mim, vmim = region(layout, cell, tech.MIM), region(layout, cell, tech.VMIM)
    vias = cap.vias
    assert vmim.count() == len(vias) and (db.Region(vias) ^ vmim).is_empty()
    assert all(b.width() == b.height() == tech.TV1_W for b in vias)
    assert (vmim - mim).is_empty()
    assert mim.enclosing_check(vmim, tech.MIM_ENC_VIA).is_empty()
    assert vmim.space_check(tech.TV1_S).is_empty()
    # as many columns and rows as fit: one more would break MIM.d
    columns, rows = len({b.left for b in vias}), len({b.bottom for b in vias})
    assert columns * rows == len(vias)
    for count, side in ((columns, cap.w_nm), (rows, cap.l_nm)):
        assert (count + 1) * (tech.TV1_W + VIA_SPACE) - VIA_SPACE + 2 * tech.MIM_ENC_VIA > side


@pytest.mark.parametrize("w, l", SIZES)
def test_top_plate_covers_the_vias(w, l):
    layout, cell, cap = drawn(w, l)
    top = region(layout, cell, tech.TOPMETAL1)
    assert top.count() == 1 and top.bbox() == cap.terminals["top"]
    assert top.enclosing_check(region(layout, cell, tech.VMIM), tech.TV1_ENC_TM1).is_empty()
    assert top.width_check(tech.TM1_W).is_empty()
    assert (top - region(layout, cell, tech.METAL5)).is_empty()


def test_least_plate_has_its_top_plate_widened():
    cap = Cmim(1.14, 1.145)
    top = cap.terminals["top"]
    assert top.width() == top.height() == tech.TM1_W
    assert len(cap.vias) == 1 and top.center() == cap.vias[0].center()


def test_same_size_gives_one_cell():
    layout = db.Layout()
    first = Cmim(36, 36).draw(layout)
    second = Cmim(36.0, 36.0).draw(layout)
    assert first.cell_index() == second.cell_index() and first.name == "cap_cmim_w36_l36"
    assert layout.cells() == 1


def test_other_database_unit_is_refused():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        Cmim(1.2, 1.2).draw(layout)
