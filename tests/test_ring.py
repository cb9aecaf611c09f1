"""Each primitive's ring, judged on the drawn shapes: one closed annulus of Activ enclosing every unit and
dummy, a closed Metal1 strap over it, and contacts along all four sides."""

import klayout.db as db
import pytest

from clump import tech
from clump.primitives.pair import Pair
from clump.primitives.res import Res
from clump.ring import Ring


def own(layout, cell, ld):
    """The cell's own shapes on a layer (not its units'), merged."""
    r = db.Region(cell.shapes(layout.layer(*ld)))
    r.merge()
    return r


def check_ring(layout, cell):
    act = own(layout, cell, tech.ACTIV)
    polys = list(act.each())
    assert len(polys) == 1, f"{len(polys)} pieces of Activ in the ring"
    ring = polys[0]
    assert ring.holes() == 1, "the ring's Activ is not one closed annulus"
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    units = [i for i in cell.each_inst()]
    assert units
    for inst in units:
        assert (db.Region(inst.bbox()) - hole).is_empty(), f"unit {inst} is not inside the ring"
    m1 = own(layout, cell, tech.METAL1) & db.Region(ring)
    m1.merge()
    strap = list(m1.each())
    assert len(strap) == 1 and strap[0].holes() == 1, "the Metal1 strap over the ring is not closed"
    cont = own(layout, cell, tech.CONT) & db.Region(ring)
    box = ring.bbox()
    for side in (db.Box(box.left, box.bottom, box.right, box.bottom + 400), db.Box(box.left, box.top - 400, box.right, box.top),
                 db.Box(box.left, box.bottom + 500, box.left + 400, box.top - 500),
                 db.Box(box.right - 400, box.bottom + 500, box.right, box.top - 500)):
        n = (cont & db.Region(side)).count()
        length = max(side.width(), side.height())
        assert n >= length // 1000, f"only {n} contacts along a side of {length} nm"
    return ring


@pytest.mark.parametrize("make", [
    lambda: Pair(dev="npn13G2", units=4, pattern="ABBA", dummies=1, ring="ptap"),
    lambda: Pair(dev="npn13G2", units=8, pattern="ABBA", dummies=2, ring="ptap"),
    lambda: Res(dev="rppd", segments=6, pattern="ABBAAB", dummies=2),
    lambda: Res(dev="rppd", segments=8, pattern="ABBABAAB", dummies=1, w=3.0, l=0.6),
])
def test_ring_is_one_closed_annulus_around_every_unit(make):
    layout = db.Layout()
    placed = make().place(layout)
    check_ring(layout, placed.cell)
    assert "VSS" in placed.pins


def test_a_gap_is_seen_by_this_test():
    # the geometric test itself: a ring with a cut fails it
    layout = db.Layout()
    placed = Pair().place(layout)
    cell = placed.cell
    act = own(layout, cell, tech.ACTIV)
    b = act.bbox()
    cut = db.Region(db.Box(b.center().x, b.bottom - 10, b.center().x + tech.GRID, b.bottom + 1000))
    cell.shapes(layout.layer(*tech.ACTIV)).clear()
    cell.shapes(layout.layer(*tech.ACTIV)).insert(act - cut)
    with pytest.raises(AssertionError):
        check_ring(layout, cell)


def test_bad_ring_kind():
    with pytest.raises(ValueError):
        Ring("nokit", db.Box(0, 0, 1000, 1000))
