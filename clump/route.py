"""Straps, via stacks and pins, drawn the same way for every matched device."""

import klayout.db as db

from . import tech

VIA_PITCH = tech.VIA_W + tech.VIA_S                    # 410 nm
STRAP_W = {"metal1": 300, "metal2": 300, "metal3": 300, "metal4": 300, "metal5": 300}


def layer(layout, ld):
    return layout.layer(*ld)


def metal_index(name):
    if name not in tech.METALS:
        raise ValueError(f"unknown metal {name!r}; one of {', '.join(tech.METAL_ORDER)}")
    return tech.METAL_ORDER.index(name)


def box(layout, cell, ld, b):
    cell.shapes(layer(layout, ld)).insert(b)
    return b


def via_array(layout, cell, cut, b, enc_x=None, enc_y=None):
    """Fill box b with cuts of layer `cut` (Via1 to Via4) at their pitch. The metals above and below must
    cover b; the cuts keep the endcap enclosure (V1.c1, 5.19) on every side unless a smaller side
    enclosure (V1.c) is given for one axis, the other axis keeping the endcap. Returns the number of cuts;
    raises ValueError when none fits."""
    ex = tech.VIA_ENC_END if enc_x is None else enc_x
    ey = tech.VIA_ENC_END if enc_y is None else enc_y
    nx = (b.width() - 2 * ex + tech.VIA_S) // VIA_PITCH
    ny = (b.height() - 2 * ey + tech.VIA_S) // VIA_PITCH
    if nx < 1 or ny < 1:
        raise ValueError(f"no via fits in {b.width()} x {b.height()} nm")
    x0 = tech.snap(b.left + (b.width() - (nx * VIA_PITCH - tech.VIA_S)) // 2)
    y0 = tech.snap(b.bottom + (b.height() - (ny * VIA_PITCH - tech.VIA_S)) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
            box(layout, cell, cut, db.Box(x, y, x + tech.VIA_W, y + tech.VIA_W))
    return nx * ny


def via_stack(layout, cell, b, lower, upper):
    """Metal on every level from `lower` to `upper` over box b, with via arrays between. Returns the cut
    count of each level, so that matched devices can be held to the same count."""
    lo, hi = metal_index(lower), metal_index(upper)
    counts = []
    for i in range(lo, hi + 1):
        box(layout, cell, tech.METALS[tech.METAL_ORDER[i]]["layer"], b)
        if i > lo:
            counts.append(via_array(layout, cell, tech.METALS[tech.METAL_ORDER[i]]["via_below"], b))
    return counts


def strap(layout, cell, metal, x0, y0, x1, y1, width=None):
    """A straight strap on `metal` from (x0, y0) to (x1, y1), horizontal or vertical, squared off width/2
    beyond both ends."""
    w = width or STRAP_W[metal]
    h = w // 2
    if y0 == y1:
        b = db.Box(min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif x0 == x1:
        b = db.Box(x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("a strap runs horizontally or vertically")
    return box(layout, cell, tech.METALS[metal]["layer"], b)


def pin(layout, cell, metal, b, name):
    """A pin: the pin-purpose shape over b and the net's name as text on the pin and text purposes, where
    Magic and the kit's LVS deck read port names."""
    m = tech.METALS[metal]
    box(layout, cell, m["pin"], b)
    c = b.center()
    for ld in (m["pin"], m["text"]):
        cell.shapes(layer(layout, ld)).insert(db.Text(name, db.Trans(c.x, c.y)))
    return b
