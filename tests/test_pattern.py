"""pattern.py: centroids against hand calculations, and bad input."""

from fractions import Fraction

import pytest

from clump.pattern import ParamError, Pattern


def test_abba_centroid_is_zero():
    # hand calculation: A at slots 0 and 3, B at 1 and 2; both means are 1.5, the array's centre
    p = Pattern("ABBA")
    assert p.centroids() == {"A": (0, 0), "B": (0, 0)}
    assert p.offset() == 0 and p.is_centred()


def test_abbaab_offset_is_a_third_of_a_pitch():
    # hand calculation: A at 0, 3, 4 -> 7/3; B at 1, 2, 5 -> 8/3; centre 5/2; offset 1/3 pitch
    p = Pattern("ABBAAB")
    c = p.centroids()
    assert c["A"] == (Fraction(7, 3) - Fraction(5, 2), 0)
    assert c["B"] == (Fraction(8, 3) - Fraction(5, 2), 0)
    assert p.offset() == Fraction(1, 3)


def test_dummies_do_not_move_centroids_relative_to_each_other():
    p = Pattern("ABBAAB", dummies=2)
    assert p.rows == ["DDABBAABDD"]
    assert p.offset() == Fraction(1, 3)


def test_rf_pattern_and_its_half_are_centred():
    # ABBABAAB: its half ABBA is centred too
    assert Pattern("ABBABAAB").is_centred()
    assert Pattern("ABBABAAB"[:4]).is_centred()


def test_units_repeat_the_pattern():
    assert Pattern("ABBA", units=8).rows == ["ABBAABBA"]


def test_two_d_dummy_rows():
    p = Pattern("AB/BA", dummies=1)
    assert p.rows == ["DDDD", "DABD", "DBAD", "DDDD"]
    assert p.is_centred()


@pytest.mark.parametrize("units", [3, 5, 6])
def test_units_that_do_not_fit(units):
    with pytest.raises(ParamError) as e:
        Pattern("ABBA", units=units)
    assert e.value.param == "--units" and "multiple of 4" in str(e.value)


@pytest.mark.parametrize("text", ["AB?A", "", "ab", "AB//BA", "AB/BAA", "DD"])
def test_garbled_pattern(text):
    with pytest.raises(ParamError) as e:
        Pattern(text)
    assert e.value.param == "--pattern"


def test_negative_dummies():
    with pytest.raises(ParamError) as e:
        Pattern("ABBA", dummies=-1)
    assert e.value.param == "--dummies"


def test_offset_takes_the_worst_pair_in_either_order():
    # three devices with unequal offsets: the greatest distance is reported whatever the letter order
    assert Pattern("ABCCBA").offset() == 0
    # hand calculation: A at 0 and 1 (0.5), C at 3: 2.5 pitches apart
    assert Pattern("AABC").offset() == Pattern("CBAA").offset() == Fraction(5, 2)


@pytest.mark.parametrize("counts", [[1, 4], [2, 2], [4, 4], [1, 8], [2, 6], [2, 8], [8, 8], [1, 160, 8], [3, 4, 6]])
def test_ratio_pattern_is_common_centroid(counts):
    from clump.pattern import DEVICE_LETTERS, ratio_pattern
    p = Pattern(ratio_pattern(counts))
    assert p.is_centred()
    assert {d: p.count(d) for d in p.devices} == dict(zip(DEVICE_LETTERS, counts))
    assert "D" not in p.devices


def test_ratio_pattern_by_hand():
    from clump.pattern import ratio_pattern
    assert ratio_pattern([1, 4]) == "DBD/BAB/DBD"          # five units: a 3 x 3 grid, dummies in the corners
    assert ratio_pattern([4, 4]) == "ABAB/BABA"
    assert ratio_pattern([1, 8]) == "BBB/BAB/BBB"
    # one row without --centroid; two odd counts share the middle
    assert ratio_pattern([1, 1], centroid=False) == "AB"
    assert ratio_pattern([1, 2, 1], centroid=False) == "BACB"


def test_two_odd_counts_have_no_common_centroid():
    from clump.pattern import ratio_pattern
    with pytest.raises(ParamError) as e:
        ratio_pattern([1, 3])
    assert e.value.param == "--ratio" and "odd" in str(e.value)


@pytest.mark.parametrize("text", ["1:0", "4", "a:b", "1:-2", "1::4", "", "1.5:3"])
def test_garbled_ratio(text):
    from clump.pattern import parse_ratio
    with pytest.raises(ParamError) as e:
        parse_ratio(text)
    assert e.value.param == "--ratio"


@pytest.mark.parametrize("counts, rows, cols", [
    ([2, 2], 2, 2), ([1, 8], 3, 3), ([2, 6], 2, 4), ([4, 4], 4, 2), ([2, 2], 1, 4), ([4, 5], 3, 3),
    ([4, 4, 4, 4], 4, 4), ([2, 2, 2], 2, 3), ([2, 14], 4, 4), ([8, 8, 16], 4, 8),
])
def test_grid_pattern_fills_the_grid_with_a_common_centroid(counts, rows, cols):
    from clump.pattern import DEVICE_LETTERS, grid_pattern
    p = Pattern(grid_pattern(counts, rows, cols))
    assert len(p.rows) == rows and p.columns == cols
    assert p.is_centred()
    assert {d: p.count(d) for d in p.devices} == dict(zip(DEVICE_LETTERS, counts))


def test_grid_pattern_by_hand():
    from clump.pattern import grid_pattern
    assert grid_pattern([2, 2], 2, 2) == "BA/AB"
    assert grid_pattern([2, 2], 1, 4) == "BAAB"
    assert grid_pattern([1, 8], 3, 3) == "BBB/BAB/BBB"


@pytest.mark.parametrize("counts, rows, cols", [([1, 3], 2, 2), ([2, 2], 2, 3), ([1, 1, 1], 1, 3)])
def test_grid_pattern_refuses(counts, rows, cols):
    from clump.pattern import grid_pattern
    with pytest.raises(ParamError) as e:
        grid_pattern(counts, rows, cols)
    assert e.value.param == "--ratio"
