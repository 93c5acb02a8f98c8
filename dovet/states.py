# ----------------------------------------------------------------------------
# states.py
# Side-state selection for a timing arc
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real
from typing import Generic, Hashable, Mapping, Sequence, TypeVar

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


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Selection(Generic[Key]):
    states: tuple[Key, ...]
    single: bool


def select_states(probes: Mapping[Key, Sequence[float]]) -> Selection[Key]:
    """States to run at the remaining table entries, from the probe delays.

    Each state holds its delays at the probe entries. A state tied-slowest
    at every probe entry is run alone. Otherwise every state that is
    tied-slowest at one probe entry or more is run, in the given order.
    """
    if not probes:
        raise StateError("no states to select from")

    try:
        lengths = {len(delays) for delays in probes.values()}
    except TypeError:
        raise StateError("each state needs a sequence of probe delays") from None
    if len(lengths) != 1:
        raise StateError(f"states hold different numbers of probe delays: "
                         f"{sorted(lengths)}")
    count = lengths.pop()
    if count < 1:
        raise StateError("states hold no probe delays")

    # tied-slowest at every entry, and at any entry
    everywhere = list(probes)
    anywhere = set()
    for entry in range(count):
        tied = set(tied_slowest({key: delays[entry] for key, delays in probes.items()}))
        everywhere = [key for key in everywhere if key in tied]
        anywhere |= tied

    if everywhere:
        return Selection((everywhere[0],), True)
    return Selection(tuple(key for key in probes if key in anywhere), False)
