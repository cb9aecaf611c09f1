"""layout/tis_m1.py: each side's drains are its inner strips, joined on Metal2 to its own pin."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import tis_m1  # noqa: E402

from clump import tech  # noqa: E402
from clump.devices.mos import Mos  # noqa: E402


def drawn():
    layout = db.Layout()
    top = tis_m1.draw(layout)
    pins = {}
    for metal in ("metal1", "metal2"):
        for s in top.shapes(layout.layer(*tech.METALS[metal]["pin"])).each():
            if s.is_text():
                pins[s.text.string] = metal
    return layout, top, pins


def region(layout, top, ld):
    return db.Region(top.begin_shapes_rec(layout.layer(*ld)))


def test_pins():
    _, _, pins = drawn()
    assert pins == {"INP": "metal2", "INN": "metal2", "GP": "metal1", "GN": "metal1", "VSS": "metal1"}


def test_drains_on_metal2_reach_only_their_own_side():
    layout, top, _ = drawn()
    m2 = region(layout, top, tech.METAL2).merged()
    assert m2.count() == 2                          # one piece a side
    left, right = sorted(m2.each(), key=lambda p: p.bbox().left)
    assert left.bbox().right < right.bbox().left
    mos = Mos(tis_m1.DEV, tis_m1.W, tis_m1.L, tis_m1.NG)
    via1 = region(layout, top, tech.VIA1)
    for piece in (left, right):
        cuts = via1 & db.Region(piece)
        # every cut under a side's Metal2 lands on one of that side's two drain strips, a column each
        columns = {c.bbox().center().x for c in cuts.each()}
        assert len(columns) == mos.ng // 2 and cuts.count() > 10


def test_sources_and_dummies_reach_the_ring():
    layout, top, _ = drawn()
    m1 = region(layout, top, tech.METAL1).merged()
    ring_and_sources = max(m1.each(), key=lambda p: p.area())
    # the ring's strap, every source strip and every dummy terminal are one Metal1 net: 2 x 3 sources,
    # 2 x 2 dummy strips and 2 dummy gates join it; the drains (4) and gate pads (2) stay apart
    assert m1.count() == 1 + 4 + 2
    assert ring_and_sources.bbox() == m1.bbox()
