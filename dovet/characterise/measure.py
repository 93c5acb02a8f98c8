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
    if len(hits) and time[hits[0]] < start:
        # the first interval straddles start: keep its crossing only if it lies past start
        index = hits[0]
        moment = time[index] - before[index] / (after[index] - before[index]) * (time[index + 1] - time[index])
        if moment < start:
            hits = hits[1:]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise MeasurementError(f"no {sense} crossing of {level:.4g} V after {start:.4g} s")
    index = hits[0]
    fraction = -before[index] / (after[index] - before[index])
    linear = float(time[index] + fraction * (time[index + 1] - time[index]))
    return _cubic(time, shifted, index, linear)


def _cubic(time: np.ndarray, shifted: np.ndarray, index: int, linear: float) -> float:
    """Refine a crossing with the cubic through the four samples around it.

    ngspice keeps each sample accurate but takes long steps on smooth
    stretches, so a straight line between two samples misplaces the crossing
    by up to a picosecond at 1000 samples a run.
    """
    low, high = index - 1, index + 3
    if low < 0 or high > len(time):
        return linear
    span = time[high - 1] - time[low]
    position = (time[low:high] - time[low]) / span
    coefficients = np.polyfit(position, shifted[low:high], 3)
    start = (time[index] - time[low]) / span
    stop = (time[index + 1] - time[low]) / span
    roots = [root.real for root in np.roots(coefficients)
             if abs(root.imag) < 1e-9 and start <= root.real <= stop]
    if len(roots) != 1:
        return linear
    return float(time[low] + roots[0] * span)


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
