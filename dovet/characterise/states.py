# ----------------------------------------------------------------------------
# states.py
# Slowest and tied-slowest side states
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from numbers import Real
from typing import Hashable, Mapping, TypeVar

Key = TypeVar("Key", bound=Hashable)


class StateError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tie tolerance
# ----------------------------------------------------------------------------

TIE_RELATIVE = 1e-3       # fraction of the largest delay
TIE_ABSOLUTE = 1e-13      # seconds


def _delay(key: Hashable, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise StateError(f"delay of state {key!r} is {value!r}, not a number")
    delay = float(value)
    if not math.isfinite(delay):
        raise StateError(f"delay of state {key!r} is {delay!r}; a finite delay is needed")
    return delay


def tied_slowest(delays: Mapping[Key, float]) -> list[Key]:
    """States whose delay is within the tie tolerance of the largest one."""
    if not delays:
        raise StateError("no states to compare")
    checked   = {key: _delay(key, value) for key, value in delays.items()}
    largest   = max(checked.values())

    # a slow input ramp gives negative delays; the tie is relative to their size
    tolerance = max(TIE_RELATIVE * abs(largest), TIE_ABSOLUTE)
    return [key for key, delay in checked.items() if largest - delay <= tolerance]


def slowest(values: Mapping[Key, float]) -> Key:
    """Key of the largest value, the first one on an exact tie."""
    if not values:
        raise StateError("no values to compare")

    ranked = []
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise StateError(f"value of {key!r} is {value!r}, not a finite number")
        ranked.append((key, float(value)))

    best_key, best_value = ranked[0]
    for key, value in ranked[1:]:
        if value > best_value:
            best_key, best_value = key, value
    return best_key
