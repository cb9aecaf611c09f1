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


DEVICE_LETTERS = [c for c in "ABCEFGHIJKLMNOPQRSTUVWXYZ"]     # D stands for a dummy


def parse_ratio(text, param="--ratio"):
    """'1:4' -> [1, 4]: two or more positive whole numbers with ':' between them."""
    parts = str(text).split(":")
    if len(parts) < 2 or not all(p.isdigit() and int(p) > 0 for p in parts):
        raise ParamError(param, f"{text!r} is not two or more positive whole numbers with ':' between them, "
                         "such as 1:4 or 1:160:8")
    if len(parts) > len(DEVICE_LETTERS):
        raise ParamError(param, f"{text!r} names {len(parts)} devices; give at most {len(DEVICE_LETTERS)}")
    return [int(p) for p in parts]


def _grid_with_fill(n):
    """(rows, cols) of the most nearly square grid of two rows or more that holds n units with an even
    number of slots left over (so that they pair up through the centre) and, for odd n, a centre slot."""
    best = None
    for rows in range(2, n + 1):
        if n % 2 and rows % 2 == 0:
            continue
        cols = -(-n // rows)
        while (rows * cols - n) % 2 or (n % 2 and cols % 2 == 0):
            cols += 1
        if cols < rows:
            break
        key = (rows * cols, cols - rows)
        if best is None or key < best[0]:
            best = (key, (rows, cols))
    return best[1]


def ratio_pattern(counts, centroid=True, param="--ratio"):
    """The pattern text of devices A, B, C, ... with `counts` units each (no dummies).

    With `centroid`, the units fill the most nearly square grid that they fill exactly, or, where that
    grid is a single row (a prime count), the smallest grid of two rows or more with dummies (D) in the
    slots farthest from the centre; every device's units stand in pairs of slots that mirror each other
    through the grid's centre, so that every device's
    centroid is the centre; a device of odd count takes the centre slot, so at most one count may be odd.
    Without it, the units stand in one row, paired the same way, and the devices of odd count share the
    middle slots. The pairs go out from the centre, each to the device with the largest share still to
    place, less a quarter for each unit of that device already beside the pair (scaled by the share of the
    array that the other devices hold, so that a device of most units is not pushed out), which spreads every
    device over the whole array and keeps like units apart."""
    n = sum(counts)
    odd = [i for i, c in enumerate(counts) if c % 2]
    if centroid:
        if len(odd) > 1:
            raise ParamError(param, f"{':'.join(map(str, counts))} gives {len(odd)} devices an odd unit count, and "
                             "a common centroid holds at most one; double the ratio or leave out --centroid")
        rows = max(r for r in range(1, int(n ** 0.5) + 1) if n % r == 0)
        cols = n // rows
        if rows == 1 and n > 3:
            rows, cols = _grid_with_fill(n)
    else:
        rows, cols = 1, n
    return _fill(counts, rows, cols)


def _fill(counts, rows, cols):
    """The pattern text of `counts` units in a grid of rows x cols, paired through its centre as
    ratio_pattern describes; slots left over are dummies."""
    n = sum(counts)
    odd = [i for i, c in enumerate(counts) if c % 2]
    cx, cy = Fraction(cols - 1, 2), Fraction(rows - 1, 2)
    slots = sorted(((x, y) for y in range(rows) for x in range(cols)),
                   key=lambda s: ((s[0] - cx) ** 2 + (s[1] - cy) ** 2, s[1], s[0]))
    grid = {}
    # a grid larger than the units: dummies in the slots farthest from the centre, in mirrored pairs
    for x, y in reversed(slots):
        if len(grid) == rows * cols - n:
            break
        if (x, y) not in grid:
            grid[(x, y)] = grid[(cols - 1 - x, rows - 1 - y)] = "D"
    slots = [slot for slot in slots if slot not in grid]
    for i, slot in zip(odd, slots[:len(odd)]):
        grid[slot] = DEVICE_LETTERS[i]
    left = {i: c // 2 for i, c in enumerate(counts)}
    total = dict(left)
    def same_beside(i, pair):
        near = {(a + dx, b + dy) for a, b in pair for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))}
        return sum(1 for s in near if grid.get(s) == DEVICE_LETTERS[i])

    for x, y in slots[len(odd):]:
        if (x, y) in grid:
            continue
        pair = [(x, y), (cols - 1 - x, rows - 1 - y)]
        pick = max((i for i in left if left[i]),
                   key=lambda i: (Fraction(left[i], total[i])
                                  - Fraction(same_beside(i, pair) * (n - counts[i]), 4 * n), -i))
        left[pick] -= 1
        for slot in pair:
            grid[slot] = DEVICE_LETTERS[pick]
    return "/".join("".join(grid[(x, y)] for x in range(cols)) for y in reversed(range(rows)))


def grid_pattern(counts, rows, cols, param="--ratio"):
    """The pattern text of devices A, B, C, ... with `counts` units each, filling a grid of rows x cols
    exactly, paired through the centre as ratio_pattern pairs them, so that every device's centroid is the
    grid's centre."""
    if sum(counts) != rows * cols:
        raise ParamError(param, f"{sum(counts)} units do not fill a grid of {rows} x {cols}")
    odd = [i for i, c in enumerate(counts) if c % 2]
    if len(odd) > 1:
        raise ParamError(param, f"{':'.join(map(str, counts))} gives {len(odd)} devices an odd unit count, and "
                         "a common centroid holds at most one")
    return _fill(counts, rows, cols)
