"""Placement patterns: which device each unit slot of an array holds, and where each device's centroid is.

A pattern is a string over device letters (A to Z but D), with D for a dummy and '/' between rows of a
2-D array, for example "ABBA" or "ABBA/BAAB". A pattern shorter than the unit count is repeated along the
row until it holds the units. Dummies added with `dummies=N` stand N at each end of every row, and in a 2-D
array N whole rows above and below.
"""

import re
from fractions import Fraction


class ParamError(ValueError):
    """A bad parameter: `param` names it as the command line spells it, the message says what it accepts."""

    def __init__(self, param, message):
        super().__init__(f"{param}: {message}")
        self.param = param
        self.message = message


def check_count(param, value, least, most=None):
    """ParamError naming param unless value is a whole number from least to most (None: no upper bound)."""
    span = f"{least} to {most}" if most is not None else f"{least} or more"
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamError(param, f"{value!r} is not a whole number; give {span}")
    if value < least or (most is not None and value > most):
        raise ParamError(param, f"{value} is outside {span}")


_ROW = re.compile(r"^[A-Z]+$")


class Pattern:
    """A parsed, validated pattern: `rows` is a list of strings, dummies included."""

    def __init__(self, text, units=None, dummies=0, units_param="--units", min_units=1, max_units=None,
                 max_dummies=None):
        if not isinstance(text, str) or text == "":
            raise ParamError("--pattern", "is empty; give device letters such as ABBA, with / between rows")
        rows = text.split("/")
        for row in rows:
            bad = sorted(set(re.sub(r"[A-Z]", "", row)))
            if bad or not _ROW.match(row):
                what = f"holds {''.join(bad)!r}" if bad else "has an empty row"
                raise ParamError("--pattern", f"{text!r} {what}; use letters A-Z (D for a dummy) and / between rows")
        if len({len(r) for r in rows}) != 1:
            raise ParamError("--pattern", f"{text!r} has rows of unequal length")
        check_count("--dummies", dummies, 0, max_dummies)
        devices = sorted({c for r in rows for c in r if c != "D"})
        if not devices:
            raise ParamError("--pattern", f"{text!r} holds no device, only dummies")
        per_tile = sum(1 for r in rows for c in r if c != "D")
        if units is not None:
            check_count(units_param, units, min_units, max_units)
            if units % per_tile:
                raise ParamError(units_param, f"{units} do not fill pattern {text!r}, which holds {per_tile}; "
                                 f"give a multiple of {per_tile}")
            rows = [r * (units // per_tile) for r in rows]
        width = len(rows[0]) + 2 * dummies
        rows = ["D" * dummies + r + "D" * dummies for r in rows]
        if len(rows) > 1:
            rows = ["D" * width] * dummies + rows + ["D" * width] * dummies
        self.text = text
        self.dummies = dummies
        self.rows = rows
        self.devices = devices

    @property
    def columns(self):
        return len(self.rows[0])

    def slots(self):
        """(column, row, letter) of every slot, row 0 at the bottom, column 0 at the left."""
        return [(x, y, c) for y, row in enumerate(reversed(self.rows)) for x, c in enumerate(row)]

    def count(self, device):
        return sum(1 for _, _, c in self.slots() if c == device)

    def centroids(self):
        """{device: (x, y)} in pitches from the array's centre, as exact fractions."""
        cx = Fraction(self.columns - 1, 2)
        cy = Fraction(len(self.rows) - 1, 2)
        out = {}
        for dev in self.devices:
            pts = [(x, y) for x, y, c in self.slots() if c == dev]
            out[dev] = (sum(Fraction(x) for x, _ in pts) / len(pts) - cx,
                        sum(Fraction(y) for _, y in pts) / len(pts) - cy)
        return out

    def offset(self):
        """The pattern's own centroid offset in pitches: the greatest distance, on either axis, between the
        centroids of two of its devices (0 for a common-centroid pattern such as ABBA)."""
        cents = list(self.centroids().values())
        worst = Fraction(0)
        for i, a in enumerate(cents):
            for b in cents[i + 1:]:
                worst = max(worst, abs(a[0] - b[0]), abs(a[1] - b[1]))
        return worst

    def is_centred(self):
        return self.offset() == 0
