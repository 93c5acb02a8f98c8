# ----------------------------------------------------------------------------
# test_states.py
# Slowest and tied-slowest side states
# ----------------------------------------------------------------------------

import math

import pytest

from dovet.characterise.states import TIE_ABSOLUTE, TIE_RELATIVE, StateError, slowest, tied_slowest

PS = 1e-12


def test_tolerance_constants():
    assert TIE_RELATIVE == 1e-3
    assert TIE_ABSOLUTE == 1e-13


# ----------------------------------------------------------------------------
# Slowest
# ----------------------------------------------------------------------------

def test_slowest_first_in_order():
    assert slowest({"B=1": 30.0, "A=0": 10.0, "C=1": 20.0}) == "B=1"


def test_slowest_last_in_order():
    assert slowest({"A=0": 10.0, "C=1": 20.0, "B=1": 30.0}) == "B=1"


def test_slowest_exact_tie_takes_first():
    assert slowest({"x": 2.0, "y": 2.0, "z": 1.0}) == "x"
    assert slowest({"y": 2.0, "x": 2.0, "z": 1.0}) == "y"


def test_slowest_accepts_any_hashable_key():
    assert slowest({None: 1.0, (1, 0): 4.0, 7: 3.0}) == (1, 0)
    assert slowest({None: 5.0, (1, 0): 4.0}) is None


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": 1.0, "b": math.inf},
                                    {"a": 1.0, "b": "2.0"}])
def test_slowest_rejects_bad_input(values):
    with pytest.raises(StateError):
        slowest(values)


# ----------------------------------------------------------------------------
# Tie tolerance
# ----------------------------------------------------------------------------

def test_unequal_delays_slowest_first():
    assert tied_slowest({"slow": 30 * PS, "fast": 10 * PS, "mid": 20 * PS}) == ["slow"]


def test_unequal_delays_slowest_last():
    assert tied_slowest({"fast": 10 * PS, "mid": 20 * PS, "slow": 30 * PS}) == ["slow"]


@pytest.mark.parametrize("faster, slower", [
    # within 0.1 % of the largest delay
    (100.00, 100.09),
    (1000.0, 1000.9),
    # within 0.1 ps for small delays
    (5.00, 5.09),
])
def test_tie_within_tolerance(faster, slower):
    assert tied_slowest({"a": faster * PS, "b": slower * PS}) == ["a", "b"]
    assert tied_slowest({"b": slower * PS, "a": faster * PS}) == ["b", "a"]


@pytest.mark.parametrize("faster, slower", [
    # just past 0.1 %
    (100.00, 100.11),
    (1000.0, 1001.1),
    # just past 0.1 ps
    (5.00, 5.11),
])
def test_no_tie_past_tolerance(faster, slower):
    assert tied_slowest({"a": faster * PS, "b": slower * PS}) == ["b"]
    assert tied_slowest({"b": slower * PS, "a": faster * PS}) == ["b"]


def test_tie_keeps_input_order():
    delays = {"c": 50.0 * PS, "a": 50.05 * PS, "d": 20.0 * PS, "b": 50.0 * PS}
    assert tied_slowest(delays) == ["c", "a", "b"]


@pytest.mark.parametrize("delays", [
    {},
    {"a": math.nan},
    {"a": 5 * PS, "b": math.nan},
    {"a": 5 * PS, "b": math.inf},
    {"a": 5 * PS, "b": None},
])
def test_tied_slowest_rejects_bad_input(delays):
    with pytest.raises(StateError):
        tied_slowest(delays)


# negative delays come from slow input ramps: the least negative is slowest
@pytest.mark.parametrize("delays, expected", [
    ({"a": -300.0 * PS, "b": -200.0 * PS}, ["b"]),
    ({"b": -200.0 * PS, "a": -300.0 * PS}, ["b"]),
    ({"a": -200.0 * PS, "b": -200.15 * PS}, ["a", "b"]),
    ({"a": -200.0 * PS, "b": -200.25 * PS}, ["a"]),
    ({"a": 0.0, "b": -0.09 * PS}, ["a", "b"]),
    ({"a": 0.0, "b": -0.11 * PS}, ["a"]),
])
def test_tied_slowest_with_negative_delays(delays, expected):
    assert tied_slowest(delays) == expected
