"""Pair's base shield and drawn centroids; Res with a dummy between the sides and room above them."""

from fractions import Fraction

import klayout.db as db
import pytest

from clump import tech
from clump.pattern import ParamError
from clump.primitives import pair as pair_module
from clump.primitives.base import PROP_GROUP
from clump.primitives.pair import Pair
from clump.primitives.res import Res
from clump.ring import M1_W as RING_M1_W


def placed(prim):
    layout = db.Layout()
    layout.create_cell("top")
    return layout, prim.place(layout)


def shapes(layout, cell, ld):
    return [s.bbox() for s in cell.shapes(layout.layer(*ld)).each()]


def drawn_centroids(prim, cell):
    xs = {}
    for inst in cell.each_inst():
        xs.setdefault(inst.property(PROP_GROUP), []).append(inst.trans.disp.x)
    every = [x for v in xs.values() for x in v]
    mid = Fraction(min(every) + max(every), 2)
    return {k: (sum(v) / Fraction(len(v)) - mid) / prim.pitch_nm for k, v in xs.items() if k != "D"}


@pytest.mark.parametrize("kwargs", [
    dict(units=4, pattern="ABBA", dummies=1, nx=4),                 # tis_q0
    dict(units=4, pattern="ABBA", dummies=1),                       # the README's pair
    dict(units=6, pattern="ABBAAB", dummies=2),
])
def test_drawn_centroids_equal_the_pattern(kwargs):
    prim = Pair(ring="ptap", **kwargs)
    _, p = placed(prim)
    want = {k: x for k, (x, _) in prim.pattern.centroids().items()}
    assert drawn_centroids(prim, p.cell) == want


def test_shield_between_the_base_tracks_reaches_the_ring():
    prim = Pair(units=4, pattern="ABBA", dummies=1, nx=4)
    layout, p = placed(prim)
    m3 = shapes(layout, p.cell, tech.METAL3)
    ba, bb = p.pins["BA"][1], p.pins["BB"][1]
    shield = [b for b in m3 if b.height() == pair_module.SHIELD_W]
    assert len(shield) == 1
    s = shield[0]
    inner, outer = sorted((ba, bb), key=lambda b: -b.top)
    assert inner.bottom - s.top == pair_module.SHIELD_GAP and s.bottom - outer.top == pair_module.SHIELD_GAP
    ring_m1 = [b for b in shapes(layout, p.cell, tech.METAL1) if b.contains(db.Point(s.left, s.center().y))]
    assert ring_m1, "the shield's left end is not over the ring's Metal1"
    for ld in (tech.VIA1, tech.VIA2):
        cuts = [b for b in shapes(layout, p.cell, ld) if s.bottom <= b.bottom and b.top <= s.top]
        assert any(b.right <= s.left + RING_M1_W for b in cuts) and any(b.left >= s.right - RING_M1_W for b in cuts)


def test_no_shield_without_a_ring():
    prim = Pair(units=2, pattern="AB", dummies=0, ring="none")
    layout, p = placed(prim)
    assert prim.shield == "none"
    assert p.pins["BA"][1].top - p.pins["BB"][1].top == -pair_module.TRACK_PITCH or \
        p.pins["BB"][1].top - p.pins["BA"][1].top == pair_module.TRACK_PITCH
    with pytest.raises(ParamError) as e:
        Pair(units=2, pattern="AB", dummies=0, ring="none", shield="vss")
    assert e.value.param == "--shield"


def test_pair_refuses_a_dummy_inside_its_pattern():
    with pytest.raises(ParamError) as e:
        Pair(units=4, pattern="ADBBDA")
    assert e.value.param == "--pattern"


def test_res_dummy_between_the_sides_is_tied_up_and_down():
    prim = Res(segments=8, pattern="AAAADBBBB", dummies=2, w=4.0, l=0.96, room=6,
               nets="A1=INP,A2=OUTP,B1=OUTN,B2=INN")
    layout, p = placed(prim)
    assert prim.spice().count("XRD") == 5
    middle = 2 + 4                                      # two end dummies, then A's four segments
    x0 = middle * prim.pitch_nm
    m1 = shapes(layout, p.cell, tech.METAL1)
    ring = p.cell.bbox()
    straps = [b for b in m1 if x0 <= b.left and b.right <= x0 + prim.pitch_nm]
    assert any(b.top >= ring.top - 1000 for b in straps) and any(b.bottom <= ring.bottom + 1000 for b in straps)


def test_res_room_above_the_pins():
    base = Res(segments=8, pattern="AAAADBBBB", dummies=2, w=4.0, l=0.96)
    roomy = Res(segments=8, pattern="AAAADBBBB", dummies=2, w=4.0, l=0.96, room=6)
    (layout_a, a), (layout_b, b) = placed(base), placed(roomy)
    assert b.cell.bbox().height() - a.cell.bbox().height() == 6000
    assert b.pins["A1"] == a.pins["A1"]


@pytest.mark.parametrize("room", [-0.005, 100.005, float("nan")])
def test_res_room_out_of_range(room):
    with pytest.raises(ParamError) as e:
        Res(segments=8, pattern="AAAADBBBB", dummies=2, w=4.0, l=0.96, room=room)
    assert e.value.param == "--room"
