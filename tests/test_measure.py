# ----------------------------------------------------------------------------
# test_measure.py
# Crossings, slews and integrals against hand values
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dovet.errors import MeasurementError
from dovet.characterise.measure import crossing, integral, sample, transition

PS = 1e-12
NS = 1e-9


def ramp(first: float, last: float, begin: float, end: float, step: float = 10 * PS, stop: float = 500 * PS):
    """A straight ramp between two levels, flat before and after, sampled evenly."""
    time = np.arange(0.0, stop + step / 2, step)
    wave = first + (last - first) * np.clip((time - begin) / (end - begin), 0.0, 1.0)
    return time, wave


def pulses(moments: list[float], levels: list[float]):
    """Piecewise-linear wave through (moment, level) corners, sampled every 10 ps."""
    time = np.arange(0.0, moments[-1] + 5 * PS, 10 * PS)
    return time, np.interp(time, moments, levels)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_rising_ramp_midpoint():
    # 0 to 1.8 V from 100 to 400 ps: 0.9 V halfway, at 250 ps
    time, wave = ramp(0.0, 1.8, 100 * PS, 400 * PS)
    assert crossing(time, wave, 0.9, rising=True) == pytest.approx(250e-12, abs=1e-18)


def test_rising_ramp_lower_threshold():
    # 0.36 V is 20 % of the swing: 100 + 0.2 * 300 = 160 ps
    time, wave = ramp(0.0, 1.8, 100 * PS, 400 * PS, step=7 * PS)
    assert crossing(time, wave, 0.36, rising=True) == pytest.approx(160e-12, abs=1e-18)


def test_falling_ramp():
    # 1.8 to 0 V from 100 to 400 ps: 0.9 V at 250 ps, 0.36 V at 100 + 0.8 * 300 = 340 ps
    time, wave = ramp(1.8, 0.0, 100 * PS, 400 * PS)
    assert crossing(time, wave, 0.9, rising=False) == pytest.approx(250e-12, abs=1e-18)
    assert crossing(time, wave, 0.36, rising=False) == pytest.approx(340e-12, abs=1e-18)


def test_sense_is_respected():
    time, wave = ramp(1.8, 0.0, 100 * PS, 400 * PS)
    with pytest.raises(MeasurementError):
        crossing(time, wave, 0.9, rising=True)


def test_start_past_first_crossing():
    # rises at 100 to 400 ps, falls at 600 to 900 ps, rises again at 1100 to 1400 ps
    time, wave = pulses([0.0, 100 * PS, 400 * PS, 600 * PS, 900 * PS, 1100 * PS, 1400 * PS, 1500 * PS],
                        [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert crossing(time, wave, 0.9, rising=True) == pytest.approx(250e-12, abs=1e-18)
    assert crossing(time, wave, 0.9, rising=True, start=500 * PS) == pytest.approx(1250e-12, abs=1e-18)
    assert crossing(time, wave, 0.9, rising=False, start=500 * PS) == pytest.approx(750e-12, abs=1e-18)
    with pytest.raises(MeasurementError):
        crossing(time, wave, 0.9, rising=True, start=1300 * PS)


def test_start_inside_the_crossing_interval():
    # Samples only at the corners: the first crossing, at 250 ps, lies in
    # the same sample interval as start, but before it.
    time = np.array([0.0, 100.0, 400.0, 500.0, 600.0, 900.0, 1000.0]) * PS
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        crossing(time, wave, 0.9, rising=True, start=300 * PS)


def test_cubic_refinement_on_sine():
    # sin(2 pi (t - 200 ps) / 1 ns) sampled every 100 ps rises through 0.5
    # at 200 ps + 1 ns / 12 = 283.333 ps; a straight line between the
    # samples at 200 and 300 ps gives 285.07 ps, 1.7 ps late.
    time = np.arange(11) * 100 * PS
    wave = np.sin(2 * np.pi * (time - 200 * PS) / NS)
    analytic = 283.3333333e-12
    linear = 200 * PS + 0.5 / np.sin(0.2 * np.pi) * 100 * PS
    assert abs(linear - analytic) > 1 * PS
    assert abs(crossing(time, wave, 0.5, rising=True) - analytic) < 1 * PS


def test_cubic_refinement_on_exponential():
    # 1.8 (1 - exp(-t / 100 ps)) sampled every 50 ps reaches 0.9 V at
    # 100 ps * ln 2 = 69.3147 ps; linear interpolation gives 72.32 ps.
    time = np.arange(11) * 50 * PS
    wave = 1.8 * (1.0 - np.exp(-time / (100 * PS)))
    analytic = 69.31471806e-12
    above = 1.8 * (1.0 - np.exp(-1.0))
    below = 1.8 * (1.0 - np.exp(-0.5))
    linear = 50 * PS + (0.9 - below) / (above - below) * 50 * PS
    assert abs(linear - analytic) > 1 * PS
    assert abs(crossing(time, wave, 0.9, rising=True) - analytic) < 1 * PS


def test_never_crosses():
    time = np.linspace(0.0, 1 * NS, 101)
    wave = np.full_like(time, 0.5)
    with pytest.raises(MeasurementError):
        crossing(time, wave, 0.9, rising=True)
    with pytest.raises(MeasurementError):
        crossing(time, wave, 0.9, rising=False)


def test_unequal_lengths():
    time, wave = ramp(0.0, 1.8, 100 * PS, 400 * PS)
    with pytest.raises(MeasurementError):
        crossing(time, wave[:-1], 0.9, rising=True)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_not_finite(bad):
    time, wave = ramp(0.0, 1.8, 100 * PS, 400 * PS)
    broken_wave = wave.copy()
    broken_wave[30] = bad
    broken_time = time.copy()
    broken_time[30] = bad
    with pytest.raises(MeasurementError):
        crossing(time, broken_wave, 0.9, rising=True)
    with pytest.raises(MeasurementError):
        crossing(broken_time, wave, 0.9, rising=True)


def test_single_sample():
    with pytest.raises(MeasurementError):
        crossing(np.array([0.0]), np.array([1.0]), 0.5, rising=True)


# ----------------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------------

def test_transition_of_rising_ramp():
    # a 300 ps full ramp: 20 to 80 % takes 0.6 * 300 = 180 ps
    time, wave = ramp(0.0, 1.8, 100 * PS, 400 * PS)
    assert transition(time, wave, 1.8, 0.2, 0.8, rising=True, start=0.0) == pytest.approx(180e-12, abs=1e-18)


def test_transition_of_falling_ramp():
    time, wave = ramp(1.8, 0.0, 100 * PS, 400 * PS)
    assert transition(time, wave, 1.8, 0.2, 0.8, rising=False, start=0.0) == pytest.approx(180e-12, abs=1e-18)


def test_transition_of_second_edge():
    # the falling edge from 600 to 900 ps, found after start = 500 ps
    time, wave = pulses([0.0, 100 * PS, 400 * PS, 600 * PS, 900 * PS, 1000 * PS],
                        [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert transition(time, wave, 1.8, 0.2, 0.8, rising=False, start=500 * PS) == pytest.approx(180e-12, abs=1e-18)


# ----------------------------------------------------------------------------
# Integrals and samples
# ----------------------------------------------------------------------------

def test_integral_of_constant():
    # 2 mA for 0.5 ns is 1 pC
    time = np.linspace(0.0, 1 * NS, 37)
    current = np.full_like(time, 2e-3)
    assert integral(time, current, 0.2 * NS, 0.7 * NS) == pytest.approx(1e-12, rel=1e-12, abs=0)


def test_integral_of_ramp():
    # 1.8 t / 1 ns from 0.25 to 0.75 ns: 0.9 (0.75^2 - 0.25^2) ns = 0.45 ns V
    time = np.linspace(0.0, 1 * NS, 41)
    wave = 1.8 * time / NS
    assert integral(time, wave, 0.25 * NS, 0.75 * NS) == pytest.approx(0.45e-9, rel=1e-12, abs=0)
    assert integral(time, wave, 0.0, 1 * NS) == pytest.approx(0.9e-9, rel=1e-12, abs=0)


def test_integral_between_samples():
    # both ends between the same two samples: 1.8 (0.31^2 - 0.26^2) / 2 ns
    time = np.linspace(0.0, 1 * NS, 11)
    wave = 1.8 * time / NS
    assert integral(time, wave, 0.26 * NS, 0.31 * NS) == pytest.approx(0.02565e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(-0.1 * NS, 0.5 * NS), (0.5 * NS, 1.1 * NS),
                                         (0.6 * NS, 0.4 * NS), (0.5 * NS, 0.5 * NS)],
                         ids=["before_run", "after_run", "reversed", "empty"])
def test_integral_outside_run(start, stop):
    time = np.linspace(0.0, 1 * NS, 11)
    with pytest.raises(MeasurementError):
        integral(time, np.ones_like(time), start, stop)


def test_sample_inside_and_outside():
    time = np.linspace(0.0, 1 * NS, 11)
    wave = 1.8 * time / NS
    assert sample(time, wave, 0.25 * NS) == pytest.approx(0.45, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        sample(time, wave, 1.5 * NS)
