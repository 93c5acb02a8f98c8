# ----------------------------------------------------------------------------
# interpolate.py
# Table interpolation with end-interval extrapolation
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from typing import Sequence

import numpy as np


class InterpolationError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _axis(index: Sequence[float] | np.ndarray, name: str) -> np.ndarray:
    try:
        axis = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise InterpolationError(f"{name} is not a list of numbers") from None
    if axis.ndim != 1 or axis.size == 0:
        raise InterpolationError(f"{name} must be a non-empty 1-D list, "
                                 f"got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise InterpolationError(f"{name} holds a non-finite value: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0.0):
        raise InterpolationError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _table(values: Sequence | np.ndarray, shape: tuple[int, ...]) -> np.ndarray:
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise InterpolationError("values are not a rectangular table of numbers") from None
    if table.shape != shape:
        raise InterpolationError(f"values have shape {table.shape}, "
                                 f"the indices call for {shape}")
    if not np.all(np.isfinite(table)):
        raise InterpolationError("values hold a non-finite entry")
    return table


def _point(value: float, name: str) -> float:
    try:
        point = float(value)
    except (TypeError, ValueError):
        raise InterpolationError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(point):
        raise InterpolationError(f"{name} is {point}")
    return point


# ----------------------------------------------------------------------------
# Interval lookup
# ----------------------------------------------------------------------------

def _interval(axis: np.ndarray, point: float) -> tuple[int, float]:
    """Lower interval end and fraction along it; ends extend outward."""
    last = len(axis) - 2
    i    = min(max(int(np.searchsorted(axis, point, side="right")) - 1, 0), last)
    return i, float((point - axis[i]) / (axis[i + 1] - axis[i]))


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def linear(index: Sequence[float] | np.ndarray, values: Sequence[float] | np.ndarray,
           x: float) -> float:
    """Value of a 1-D table at x, extrapolated linearly past the ends."""
    axis  = _axis(index, "index")
    table = _table(values, (len(axis),))
    x     = _point(x, "x")

    # A one-entry axis carries no slope, so the table is constant along it.
    if len(axis) == 1:
        return float(table[0])

    i, t = _interval(axis, x)
    return float((1.0 - t) * table[i] + t * table[i + 1])


def bilinear(index_1: Sequence[float] | np.ndarray, index_2: Sequence[float] | np.ndarray,
             values: Sequence[Sequence[float]] | np.ndarray, x: float, y: float) -> float:
    """Value of a 2-D table at (x, y); values[i][j] sits at index_1[i], index_2[j]."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table  = _table(values, (len(axis_1), len(axis_2)))
    x      = _point(x, "x")
    y      = _point(y, "y")

    # one-entry axes reduce to 1-D
    if len(axis_1) == 1:
        return linear(axis_2, table[0], y)
    if len(axis_2) == 1:
        return linear(axis_1, table[:, 0], x)

    i, t = _interval(axis_1, x)
    j, u = _interval(axis_2, y)
    return float((1.0 - t) * (1.0 - u) * table[i, j]
                 + t * (1.0 - u) * table[i + 1, j]
                 + (1.0 - t) * u * table[i, j + 1]
                 + t * u * table[i + 1, j + 1])
