"""One straight (b = 0) rppd segment of IHP SG13G2: unsalicided p+ GatPoly with a contacted head at each end.

The body runs along y: w is its width in x, l its length in y, the part under SalBlock that the model's l
counts. Each head carries one ContBar at exactly Rppd.c from the SalBlock edge, under a Metal1 pad tall
enough for a Via1 with its V1.c1 endcaps. pSD, EXTBlock and SalBlock share one x extent, so two segments
at min_pitch_nm merge all three layers into one and leave only GatPoly, ContBar and Metal1 spaces to meet.
Side by side, a GatPoly gap from 180 nm to 400 nm is clean (the three layers merge), and so is one of
820 nm or more; between them the SalBlock, pSD and EXTBlock gaps break Sal.b, pSD.b and EXTB.b.

The kit's recognition needs PolyRes (128/0) over the body: the kit's KLayout LVS deck finds rppd only
under PolyRes and EXTBlock, and the DRC deck's Rppd rules find it through GatPoly or PolyRes. HeatRes
(52/0) is read by neither deck nor by Magic's extraction, so it is not drawn.

The cell's origin is the lower-left corner of its footprint (pSD and EXTBlock), so the footprint is
(0, 0) to (width_nm, height_nm); all coordinates are in nm (DBU 1 nm), on the 5 nm grid.
"""

import math
import numbers

import klayout.db as db

from clump import tech
from clump.devices import unit_cell
from clump.pattern import ParamError

# The layout rules give rppd no greatest w or l, so we take the kit's own: its PCell parameters stop both at
# 1 mm (rppd_maxW, rppd_maxL). Some bound is needed anyway, since 1e9 um overflows klayout's 32-bit coordinates.
MAX_W = 1000000
MAX_L = 1000000

# Head, from the body's end outward: SalBlock to ContBar (Rppd.c is a min and a max), the bar, then the
# GatPoly end cap over it.
_HEAD_POLY = tech.RPPD_SAL_CNT + tech.CNT_W + tech.CNTB_ENC_GAT
# The Metal1 pad covers the bar with CntB.h1 and leaves room for one Via1 with V1.c1 endcaps in y.
_PAD_H = max(tech.CNT_W + 2 * tech.CNTB_ENC_GAT, tech.VIA_W + 2 * tech.VIA_ENC_END)
_PAD_INSET = tech.CNTB_ENC_GAT - tech.CNTB_ENC_M1     # Metal1 pad edge inside the GatPoly edge in x
# One x extension for pSD, EXTBlock and SalBlock: the largest that any of them needs.
_IMPLANT_X = max(tech.RPPD_ENC_PSD, tech.RPPD_ENC_EXTB, tech.SAL_ENC_GAT)
_IMPLANT_Y = _HEAD_POLY + max(tech.RPPD_ENC_EXTB, tech.RPPD_ENC_PSD)

assert _PAD_H >= tech.CNT_W + 2 * tech.CNTB_ENC_M1 and _PAD_INSET >= 0
assert tech.RPPD_W - 2 * tech.CNTB_ENC_GAT >= tech.CNTB_L, "the narrowest head's ContBar would be too short"
assert tech.RPPD_SAL_CNT + (tech.CNT_W + _PAD_H) // 2 <= _HEAD_POLY, "the pad would overhang the GatPoly end"


def _size(value, name, least, most):
    """A length in um as whole nm, from least to most and on the 5 nm grid, or ParamError naming the parameter."""
    span = f"{tech.um(least):g} to {tech.um(most):g} um"
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParamError(name, f"{value!r} is not a length in um; give {span}")
    nm = value * 1000.0
    if not least <= nm <= most:
        raise ParamError(name, f"{value:.12g} um is outside {span}")
    if abs(nm - tech.snap(nm)) > 1e-6:
        raise ParamError(name, f"{value:.12g} um is off the {tech.GRID} nm grid; give {span} in {tech.GRID} nm steps")
    return tech.snap(nm)


def _tag(nm):
    """2000 nm -> '2p0', 505 nm -> '0p505': the size as a cell name may hold it."""
    text = f"{nm / 1000:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p")


class Rppd:
    """A straight rppd segment of width w_um and length l_um (both in um)."""

    def __init__(self, w_um, l_um):
        w = _size(w_um, "w_um", tech.RPPD_W, MAX_W)
        l = _size(l_um, "l_um", tech.RPPD_L, MAX_L)
        self.w_nm, self.l_nm = w, l
        self.name = f"rppd_w{_tag(w)}_l{_tag(l)}"
        self.width_nm = w + 2 * _IMPLANT_X
        self.height_nm = l + 2 * _IMPLANT_Y
        x0, y0 = _IMPLANT_X, _IMPLANT_Y                     # body's lower-left corner
        self._body = db.Box(x0, y0, x0 + w, y0 + l)
        self._poly = db.Box(x0, y0 - _HEAD_POLY, x0 + w, y0 + l + _HEAD_POLY)
        bar_x0, bar_x1 = x0 + tech.CNTB_ENC_GAT, x0 + w - tech.CNTB_ENC_GAT
        bar_m = db.Box(bar_x0, y0 - tech.RPPD_SAL_CNT - tech.CNT_W, bar_x1, y0 - tech.RPPD_SAL_CNT)
        bar_p = db.Box(bar_x0, y0 + l + tech.RPPD_SAL_CNT, bar_x1, y0 + l + tech.RPPD_SAL_CNT + tech.CNT_W)
        self._bars = (bar_p, bar_m)
        pad_x0, pad_x1 = x0 + _PAD_INSET, x0 + w - _PAD_INSET

        def pad(bar):
            cy = bar.center().y
            return db.Box(pad_x0, cy - _PAD_H // 2, pad_x1, cy + _PAD_H - _PAD_H // 2)

        self._pads = {"P": pad(bar_p), "M": pad(bar_m)}
        self._footprint = db.Box(0, 0, self.width_nm, self.height_nm)
        self._salblock = db.Box(0, y0, self.width_nm, y0 + l)

    @property
    def body(self):
        """The resistor body (GatPoly under SalBlock, pSD and PolyRes): w_um by l_um, in the cell's nm."""
        return self._body.dup()

    @property
    def terminals(self):
        """The Metal1 head pads in the cell's nm: 'P' at the top (+y) end, 'M' at the bottom."""
        return {name: box.dup() for name, box in self._pads.items()}

    def __repr__(self):
        return f"Rppd(w_um={tech.um(self.w_nm):g}, l_um={tech.um(self.l_nm):g})"

    @staticmethod
    def min_pitch_nm(w_um):
        """The least centre-to-centre distance of two segments of width w_um side by side that is DRC clean.

        GatPoly space (Gat.b) decides it; Metal1 (M1.b) and ContBar (CntB.b) spaces follow from the insets,
        and pSD, EXTBlock and SalBlock merge, since their gap is negative at this pitch.
        """
        w = _size(w_um, "w_um", tech.RPPD_W, MAX_W)
        gap = max(tech.GAT_S,
                  tech.M1_S - 2 * _PAD_INSET,
                  tech.CNTB_S - 2 * tech.CNTB_ENC_GAT)
        gap = int(math.ceil(gap / tech.GRID)) * tech.GRID
        assert gap <= 2 * _IMPLANT_X, "implants of neighbours would leave a gap under their space rules"
        return w + gap

    def draw(self, layout):
        """Make (or reuse) this size's cell in layout and return it."""
        return unit_cell(layout, self.name, {
            tech.GATPOLY: [self._poly], tech.CONT: self._bars, tech.METAL1: [self._pads["P"], self._pads["M"]],
            tech.PSD: [self._footprint], tech.EXTBLOCK: [self._footprint], tech.SALBLOCK: [self._salblock],
            tech.POLYRES: [self._body]})
