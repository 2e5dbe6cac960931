# ---------------------------------------------------------------------------
# test_table.py: Liberty table lookup
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from uvula.liberty.table import interval, lookup

INDEX_1 = [0.1, 0.5, 1.5]
INDEX_2 = [0.01, 0.05, 0.2]

# nine unequal values whose corner twist differs per cell, so no one plane or bilinear sheet fits
VALUES = np.array([[1.0, 2.0, 4.0],
                   [3.0, 5.0, 9.0],
                   [7.0, 11.0, 20.0]])


# ---------------------------------------------------------------------------
# intervals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("x, i", [(0.05, 0), (0.1, 0), (0.4999, 0), (0.5, 1), (1.0, 1), (1.5, 1), (9.0, 1)])
def test_interval(x, i):
    assert interval(INDEX_1, x) == i


def test_interval_refuses_one_point():
    with pytest.raises(ValueError, match="an axis needs at least two points"):
        interval([0.1], 0.1)


# ---------------------------------------------------------------------------
# lookup, hand values
# ---------------------------------------------------------------------------

def test_on_grid_points():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i, j], rel=1e-12)


def test_inside_first_interval():
    # t = 0.25 along slew, u = 0.75 along load:
    # 0.75*0.25*1 + 0.25*0.25*3 + 0.75*0.75*2 + 0.25*0.75*5; the axes swapped would give 2.9375
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.2, 0.04) == pytest.approx(2.4375, rel=1e-12)


def test_inside_last_interval():
    # t = 0.8, u = 1/3 over the corners 5, 11, 9, 20: (2/3)*(0.2*5 + 0.8*11) + (1/3)*(0.2*9 + 0.8*20)
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.3, 0.1) == pytest.approx(37.4 / 3, rel=1e-12)


def test_beyond_last_point():
    # t = 1.5, u = 5/3 over the last cell: (-0.5)(-2/3)*5 + 1.5*(-2/3)*11 + (-0.5)(5/3)*9 + 1.5*(5/3)*20
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 0.3) == pytest.approx(199 / 6, rel=1e-12)


def test_before_first_point():
    # t = -0.125, u = -0.25 over the first cell: 1.125*1.25*1 - 0.125*1.25*3 - 1.125*0.25*2 + 0.125*0.25*5
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.05, 0.0) == pytest.approx(0.53125, rel=1e-12)


def test_beyond_one_axis_only():
    # t = 1.5 past the last slew, u = 0.5 inside the first load interval over 3, 7, 5, 11
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 0.03) == pytest.approx(11.5, rel=1e-12)


def test_extrapolation_is_linear_along_each_axis():
    # beyond the last slew, equal steps in slew give equal steps in value
    steps = [lookup(INDEX_1, INDEX_2, VALUES, x, 0.1) for x in (1.5, 2.5, 3.5)]
    assert steps[2] - steps[1] == pytest.approx(steps[1] - steps[0], rel=1e-12)
    assert steps[1] - steps[0] != pytest.approx(0.0)


def test_arrays_as_indexes():
    assert lookup(np.array(INDEX_1), np.array(INDEX_2), VALUES.tolist(), 0.2, 0.04) == pytest.approx(2.4375)


# ---------------------------------------------------------------------------
# refused tables
# ---------------------------------------------------------------------------

MISMATCHED = [
    (INDEX_1, INDEX_2, VALUES[:, :2], "table is (3, 2), indexes are 3 by 3"),
    (INDEX_1, INDEX_2, VALUES[:2, :], "table is (2, 3), indexes are 3 by 3"),
    (INDEX_1[:2], INDEX_2, VALUES[:2, :].T, "table is (3, 2), indexes are 2 by 3"),
    (INDEX_1, INDEX_2, VALUES.ravel(), "table is (9,), indexes are 3 by 3"),
]


@pytest.mark.parametrize("index_1, index_2, values, message", MISMATCHED, ids=["rows", "columns", "transposed", "flat"])
def test_shape_mismatch_fails(index_1, index_2, values, message):
    with pytest.raises(ValueError) as caught:
        lookup(index_1, index_2, values, 0.2, 0.04)
    assert str(caught.value) == message


@pytest.mark.parametrize("axis", [1, 2])
def test_one_point_axis_fails(axis):
    index_1, index_2 = ([0.1], INDEX_2) if axis == 1 else (INDEX_1, [0.01])
    values = np.ones((len(index_1), len(index_2)))
    with pytest.raises(ValueError, match="an axis needs at least two points"):
        lookup(index_1, index_2, values, 0.1, 0.01)


def test_decreasing_axis_fails():
    with pytest.raises(ValueError):
        lookup(list(reversed(INDEX_1)), INDEX_2, VALUES[::-1], 0.2, 0.04)
