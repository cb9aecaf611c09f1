"""clump.devices.mos: refused sizes name their flag, and the drawing holds W, L, ng and the strip order."""

import klayout.db as db
import pytest

from clump import tech
from clump.devices.mos import Mos
from clump.pattern import ParamError


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def drawn(*args):
    layout = db.Layout()
    layout.dbu = tech.DBU
    mos = Mos(*args)
    return layout, mos.draw(layout), mos


@pytest.mark.parametrize("args, param", [
    (("sg13_lv_nmos", 0.1, 0.13), "--w"),
    (("sg13_hv_nmos", 0.25, 0.45), "--w"),
    (("sg13_lv_pmos", 0.4, 0.13, 4), "--w"),        # 0.1 um fingers
    (("sg13_lv_nmos", 0.15, 0.12), "--l"),
    (("sg13_hv_nmos", 0.3, 0.4), "--l"),
    (("sg13_hv_pmos", 0.3, 0.35), "--l"),
    (("sg13_lv_nmos", 1.0, 0.13, 0), "--ng"),
    (("sg13_lv_nmos", 1.0, 0.13, 2.5), "--ng"),
    (("sg13_lv_nmos", float("nan"), 0.13), "--w"),
    (("sg13_lv_nmos", 1.0, float("inf")), "--l"),
    (("sg13_lv_nmos", 1.0, 0.1301), "--l"),          # off the 5 nm grid
    (("nokit", 1.0, 0.13), "--dev"),
])
def test_refused_sizes_name_the_flag(args, param):
    with pytest.raises(ParamError) as err:
        Mos(*args)
    assert err.value.param == param


@pytest.mark.parametrize("args", [
    ("sg13_lv_nmos", 0.15, 0.13, 1),
    ("sg13_lv_pmos", 0.6, 0.13, 4),
    ("sg13_hv_nmos", 24.0, 0.45, 4),
    ("sg13_hv_pmos", 0.9, 0.4, 3),
    ("sg13_lv_pmos", 19.2, 16.0, 1),
])
def test_gates_hold_w_and_l(args):
    layout, cell, mos = drawn(*args)
    dev, w, l, ng = args
    gates = (region(layout, cell, tech.GATPOLY) & region(layout, cell, tech.ACTIV)).merged()
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)
    assert len(boxes) == ng
    assert all(b.width() == round(l * 1000) for b in boxes)
    assert sum(b.height() for b in boxes) == round(w * 1000)
    assert boxes == mos.gates
    assert mos.spice_params() == f"w={w:g}u l={l:g}u ng={ng}"


@pytest.mark.parametrize("ng", [1, 2, 3, 4])
def test_strips_alternate_from_a_source(ng):
    layout, cell, mos = drawn("sg13_lv_nmos", 0.5 * ng, 0.13, ng)
    strips = mos.strips
    assert [b.left for b in strips] == sorted(b.left for b in strips)
    assert mos.terminals["S"] == strips[0::2] and mos.terminals["D"] == strips[1::2]
    assert len(mos.terminals["S"]) == ng // 2 + 1 and len(mos.terminals["D"]) == (ng + 1) // 2
    # each gate lies between the strips on either side of it
    for k, gate in enumerate(mos.gates):
        assert strips[k].right < gate.left and gate.right < strips[k + 1].left


@pytest.mark.parametrize("dev", ["sg13_lv_nmos", "sg13_hv_pmos"])
def test_terminals_on_contacted_metal1(dev):
    layout, cell, mos = drawn(dev, 1.2, 0.45, 2)
    metal1 = region(layout, cell, tech.METAL1)
    cont = region(layout, cell, tech.CONT)
    act, poly = region(layout, cell, tech.ACTIV), region(layout, cell, tech.GATPOLY)
    for name, boxes in mos.terminals.items():
        for b in boxes:
            assert (db.Region(b) - metal1).is_empty()
            under = cont & db.Region(b)
            assert not under.is_empty()
            assert ((under - poly) if name == "G" else (under - act)).is_empty()
    # the gate pad is above every finger, the only one
    assert len(mos.terminals["G"]) == 1
    assert all(mos.terminals["G"][0].bottom > g.top for g in mos.gates)


@pytest.mark.parametrize("dev, pmos, hv", [
    ("sg13_lv_nmos", False, False), ("sg13_lv_pmos", True, False),
    ("sg13_hv_nmos", False, True), ("sg13_hv_pmos", True, True),
])
def test_wells_implants_and_footprint(dev, pmos, hv):
    layout, cell, mos = drawn(dev, 2.0, 0.5, 2)
    act = region(layout, cell, tech.ACTIV)
    for pair, wanted in ((tech.NWELL, pmos), (tech.PSD, pmos), (tech.THICKGATEOX, hv)):
        layer = region(layout, cell, pair)
        assert (act - layer).is_empty() if wanted else layer.is_empty()
    assert cell.bbox() == mos.footprint and mos.footprint.p1 == db.Point(0, 0)
