# ----------------------------------------------------------------------------
# test_interpolate.py
# Tests for table interpolation and extrapolation
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dovet.characterise.interpolate import InterpolationError, bilinear, linear


# ----------------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------------

# values[i][j] = a*a + 3*b + a*b*b with a = INDEX_1[i], b = INDEX_2[j];
# the table is not bilinear itself, its corners all differ and the axes
# have different lengths, so a swapped axis shows up as a shape error.
INDEX_1 = [0.5, 1.0, 2.5, 4.0]
INDEX_2 = [0.1, 0.4, 1.0]
VALUES  = [[ 0.555,  1.53,   3.75],
           [ 1.31,   2.36,   5.00],
           [ 6.575,  7.85,  11.75],
           [16.34,  17.84,  23.00]]


def test_reference_table_matches_its_formula():
    for i, a in enumerate(INDEX_1):
        for j, b in enumerate(INDEX_2):
            assert VALUES[i][j] == pytest.approx(a * a + 3 * b + a * b * b, abs=1e-12)


# ----------------------------------------------------------------------------
# Bilinear
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, y, expected", [
    # off the grid in both axes
    (1.6, 0.25,  3.986),
    # last interval of both axes
    (3.0, 0.8,  14.06),
    # beyond the upper end of both axes
    (5.0, 1.3,  33.5),
    # below the lower end of both axes
    (0.2, 0.0,  -0.208),
    # beyond index_1 only
    (4.6, 0.25, 21.041),
])
def test_bilinear_off_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (0.5, 0.1,  0.555),
    (0.5, 1.0,  3.75),
    (4.0, 0.1, 16.34),
    (4.0, 1.0, 23.0),
    (2.5, 0.4,  7.85),
    (1.0, 1.0,  5.0),
])
def test_bilinear_on_grid_points(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=0)


def test_bilinear_accepts_arrays():
    result = bilinear(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), 1.6, 0.25)
    assert isinstance(result, float)
    assert result == pytest.approx(3.986, rel=1e-12, abs=0)


def test_bilinear_single_row_table():
    assert bilinear([2.0], INDEX_2, [VALUES[0]], 7.0, 0.25) == pytest.approx(1.0425, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Linear
# ----------------------------------------------------------------------------

SQUARES = [0.25, 1.0, 6.25, 16.0]


@pytest.mark.parametrize("x, expected", [
    (1.6,  3.1),
    (3.0,  9.5),
    (5.0, 22.5),
    (0.0, -0.5),
    (2.5,  6.25),
    (0.5,  0.25),
    (4.0, 16.0),
])
def test_linear(x, expected):
    assert linear(INDEX_1, SQUARES, x) == pytest.approx(expected, rel=1e-12, abs=1e-12)


# ----------------------------------------------------------------------------
# Garbled tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2, values", [
    # unequal lengths
    (INDEX_1, INDEX_2, VALUES[:3]),
    (INDEX_1, INDEX_2, [row[:2] for row in VALUES]),
    (INDEX_1, INDEX_2, [list(column) for column in zip(*VALUES)]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], VALUES[2], VALUES[3][:2]]),
    # index not strictly increasing
    ([0.5, 1.0, 1.0, 4.0], INDEX_2, VALUES),
    ([4.0, 2.5, 1.0, 0.5], INDEX_2, VALUES),
    (INDEX_1, [0.1, 1.0, 0.4], VALUES),
    # not numbers
    (INDEX_1, [0.1, math.nan, 1.0], VALUES),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [6.575, math.nan, 11.75], VALUES[3]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [6.575, "x", 11.75], VALUES[3]]),
    ([], INDEX_2, []),
])
def test_bilinear_rejects_garbled_table(index_1, index_2, values):
    with pytest.raises(InterpolationError):
        bilinear(index_1, index_2, values, 1.6, 0.25)


@pytest.mark.parametrize("x, y", [(math.nan, 0.25), (1.6, math.nan), (math.inf, 0.25), ("1.6x", 0.25)])
def test_bilinear_rejects_bad_point(x, y):
    with pytest.raises(InterpolationError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index, values, x", [
    (INDEX_1, SQUARES[:3], 1.6),
    ([0.5, 0.5, 2.5, 4.0], SQUARES, 1.6),
    (INDEX_1, [0.25, 1.0, math.nan, 16.0], 1.6),
    (INDEX_1, SQUARES, math.nan),
    ([[0.5, 1.0], [2.5, 4.0]], SQUARES, 1.6),
])
def test_linear_rejects_garbled_table(index, values, x):
    with pytest.raises(InterpolationError):
        linear(index, values, x)
