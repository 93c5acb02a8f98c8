# ----------------------------------------------------------------------------
# measure.py
# Crossings, slews, charge and energy from waveforms
# ----------------------------------------------------------------------------

import numpy as np

from dovet.errors import MeasurementError


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, start: float = 0.0) -> float:
    """First time after start at which the wave crosses level in the given sense."""
    if len(time) != len(wave) or len(time) < 2:
        raise MeasurementError("waveform and time vector differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a value that is not finite")
    shifted = wave - level if rising else level - wave
    before = shifted[:-1]
    after = shifted[1:]
    hits = np.nonzero((before < 0.0) & (after >= 0.0) & (time[1:] > start))[0]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise MeasurementError(f"no {sense} crossing of {level:.4g} V after {start:.4g} s")
    index = hits[0]
    fraction = -before[index] / (after[index] - before[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def sample(time: np.ndarray, wave: np.ndarray, moment: float) -> float:
    if moment < time[0] or moment > time[-1]:
        raise MeasurementError(f"moment {moment:.4g} s lies outside the run")
    return float(np.interp(moment, time, wave))


def integral(time: np.ndarray, wave: np.ndarray, start: float, stop: float) -> float:
    """Trapezoidal integral of a waveform between two moments."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def transition(time: np.ndarray, wave: np.ndarray, vdd: float, lower: float, upper: float,
               rising: bool, start: float) -> float:
    """Time between the slew thresholds of one edge, before derating."""
    low = crossing(time, wave, lower * vdd, rising, start)
    high = crossing(time, wave, upper * vdd, rising, start)
    return high - low if rising else low - high
