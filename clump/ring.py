"""Guard rings: one closed annulus of Activ with its implant, contacts at pitch along its whole length, and a
closed Metal1 strap over it. A ptap ring is p+ Activ in the substrate (pSD); an ntap ring is n+ Activ in an
NWell annulus of its own, which ties the NWell of whatever it encloses only where that NWell meets it.
"""

import klayout.db as db

from . import tech

KINDS = ("ptap", "ntap")
ACT_W = tech.CNT_W + 2 * tech.CNT_ENC_ACT          # 300 nm: one row of contacts with the Activ enclosure
M1_W = tech.CNT_W + 2 * tech.CNT_ENC_M1            # 260 nm: contacts enclosed on both sides as endcaps
IMP_ENC = tech.PSD_ENC_ACT                          # implant enclosure of the tie's Activ
CNT_PITCH = tech.CNT_W + tech.CNT_S                 # 340 nm


class Ring:
    """A guard ring whose Activ inner edge lies `clearance_nm` outside `inner` (a db.Box in nm)."""

    def __init__(self, kind, inner, clearance_nm=500):
        if kind not in KINDS:
            raise ValueError(f"--ring: {kind!r} is not one of {', '.join(KINDS)}")
        self.kind = kind
        c = tech.snap(clearance_nm)
        self.hole = db.Box(inner.left - c, inner.bottom - c, inner.right + c, inner.top + c)
        self.outer = self.hole.enlarged(ACT_W, ACT_W)

    @staticmethod
    def annulus(outer, width):
        return db.Region(outer) - db.Region(outer.enlarged(-width, -width))

    def strap_box(self):
        """The Metal1 strap's outer box."""
        d = (ACT_W - M1_W) // 2
        return self.outer.enlarged(-d, -d)

    def contacts(self):
        """Boxes of every contact: along the bottom and top rows (corners included), then the sides."""
        o, w = self.outer, ACT_W
        e = tech.CNT_ENC_ACT
        out = []

        def row(x0, x1, y):  # contacts from x0 to x1 (the Activ span), centred, at pitch
            span = x1 - x0 - 2 * e
            n = (span + tech.CNT_S) // CNT_PITCH
            used = n * CNT_PITCH - tech.CNT_S
            start = tech.snap(x0 + e + (span - used) // 2)
            return [(start + i * CNT_PITCH, y) for i in range(n)]

        for y in (o.bottom + e, o.top - w + e):
            out += [db.Box(x, y, x + tech.CNT_W, y + tech.CNT_W) for x, _ in row(o.left, o.right, y)]
        # the sides keep one contact space clear of the top and bottom rows
        for x in (o.left + e, o.right - w + e):
            for y, _ in row(o.bottom + w + tech.CNT_S - e, o.top - w - tech.CNT_S + e, x):
                out.append(db.Box(x, y, x + tech.CNT_W, y + tech.CNT_W))
        return out

    def draw(self, layout, cell, net="VSS"):
        L = lambda ld: layout.layer(*ld)
        cell.shapes(L(tech.ACTIV)).insert(self.annulus(self.outer, ACT_W))
        if self.kind == "ptap":
            # p+ Activ in the substrate; an ntap's Activ is n+ where no pSD lies
            cell.shapes(L(tech.PSD)).insert(self.annulus(self.outer.enlarged(IMP_ENC, IMP_ENC), ACT_W + 2 * IMP_ENC))
        else:
            e = tech.NW_ENC_NTAP
            cell.shapes(L(tech.NWELL)).insert(self.annulus(self.outer.enlarged(e, e), ACT_W + 2 * e))
        for b in self.contacts():
            cell.shapes(L(tech.CONT)).insert(b)
        strap = self.strap_box()
        cell.shapes(L(tech.METAL1)).insert(self.annulus(strap, M1_W))
        # the pin: a piece of the strap's bottom edge, labelled
        pin = db.Box(strap.left + M1_W, strap.bottom, strap.left + M1_W + 4 * M1_W, strap.bottom + M1_W)
        return {net: ("metal1", pin)}
