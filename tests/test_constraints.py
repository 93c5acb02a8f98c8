# ----------------------------------------------------------------------------
# test_constraints.py
# Setup and hold searches against an analytic flip-flop
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from collections import Counter
from types import SimpleNamespace

import pytest

from dovet.characterise import constraints
from dovet.characterise.constraints import (CHECKS, GROWTH, RESOLUTION, SEARCH_RUNS, SETTLE_SHARE, Check,
                                            ConstraintSearch, Probe, Search, Settle, allowed, bound_interval,
                                            written)
from dovet.characterise.flow import IndexSettings
from dovet.characterise.interpolate import bilinear
from dovet.characterise.points import Point
from dovet.characterise.refine import midpoint
from dovet.characterise.sequential import CAPTURE, NO_CAPTURE
from dovet.errors import CharacterisationError

POINT     = Point("tt", 25.0, 1.8)
SETTINGS  = IndexSettings()
SLEWS     = [5e-12, 9e-11, 1.65e-9]
REFERENCE = 200e-12          # settled clock-to-Q
SCALE     = 1e-12            # clock-to-Q growth scale
WINDOW    = 1e-9
PROBE     = Probe(POINT, "setup_rising", "rise", 5e-12, 5e-12)
TABLES    = [(check, edge) for check in CHECKS for edge in ("rise", "fall")]


# ----------------------------------------------------------------------------
# Surfaces: true value of (point, check, data edge, clock slew, data slew, lead)
# ----------------------------------------------------------------------------

def offset(check, edge):
    return {"setup_rising": 50e-12, "hold_rising": -30e-12}[check] + {"rise": 0.0, "fall": 15e-12}[edge]


def sign(check):
    return 1.0 if check == "setup_rising" else -1.0


def plane(point, check, edge, clock, data, lead):
    return offset(check, edge) + sign(check) * 0.08 * data - 0.03 * clock


def curved(point, check, edge, clock, data, lead):
    return (offset(check, edge) + sign(check) * 200e-12 * math.sqrt(data / 1.65e-9)
            - 30e-12 * (clock / 1.65e-9) ** 2)


def moving_once(point, check, edge, clock, data, lead):
    """The plane, 10 ps later from twice the window on."""
    return plane(point, check, edge, clock, data, lead) + (10e-12 if lead > 1.5 * WINDOW else 0.0)


# ----------------------------------------------------------------------------
# Analytic runs
# ----------------------------------------------------------------------------

class AnalyticRuns:
    """Clock-to-Q that grows as REFERENCE (1 + SCALE / (x - failing)) toward the failing constraint x.

    Below `failing` nothing is captured; failing = true - SCALE / GROWTH puts
    the 10 % point at the surface's true value.
    """

    def __init__(self, surface, settings=SETTINGS, window=lambda slew: WINDOW):
        self.surface = surface
        self.settings = settings
        self.widths = window
        self.cell = SimpleNamespace(name="sky130_fd_sc_hd__dfxtp_1")
        self.header = SimpleNamespace(time_unit=1e-9)
        self.flop = SimpleNamespace(output="Q")
        self.probed = Counter()          # (check, data edge, clock slew, data slew, lead, value): runs

    def window(self, point, slew, load):
        return self.widths(slew)

    def clocked_request(self, point, kind, levels, clock_slew, data_slew, load, context, window=None,
                        separation=None, clock_levels=(1, 0, 1), lead=None):
        return {"point": point, "kind": kind, "levels": levels, "clock_slew": clock_slew, "data_slew": data_slew,
                "separation": separation, "lead": lead}

    def run_sections(self, groups: dict) -> dict:
        return {key: self.answer(request) for group in groups.values() for key, request in group}

    def answer(self, request: dict) -> dict:
        levels = request["levels"]
        edge = "rise" if levels[0] == 0 else "fall"
        window = self.widths(max(request["clock_slew"], request["data_slew"]))
        if request["kind"] == "delay":
            return {edge: {"delay": REFERENCE}, "window": window}
        check = "setup_rising" if levels[0] == levels[1] else "hold_rising"
        data_edge = "rise" if levels[2] == 1 else "fall"
        value = request["separation"] * sign(check)
        self.probed[(check, data_edge, request["clock_slew"], request["data_slew"], request["lead"], value)] += 1
        true = self.surface(request["point"], check, data_edge, request["clock_slew"], request["data_slew"],
                            request["lead"])
        failing = true - SCALE / GROWTH
        if value <= failing:
            return {"outcome": NO_CAPTURE, "window": window}
        return {"outcome": CAPTURE, "edge": edge, "window": window,
                "delay": REFERENCE * (1.0 + SCALE / (value - failing))}


def searched(surface, settings=SETTINGS, stored=None) -> tuple:
    runs = AnalyticRuns(surface, settings)
    search = ConstraintSearch(runs, [POINT], SLEWS, stored)
    search.run()
    return runs, search


def drive(job, threshold, rounds=200) -> list:
    """Run one job to its end: a value passes from threshold(lead) up; the values probed."""
    probed = []
    while not job.done:
        rounds -= 1
        assert rounds >= 0, "the job does not end"
        pairs = job.wanted()
        probed += [value for _, value in pairs]
        job.take({(lead, value): value >= threshold(lead) for lead, value in pairs})
    return probed


def within(guess, value) -> bool:
    return abs(guess - value) <= max(SETTINGS.arc_relative * abs(value), SETTINGS.arc_absolute)


# ----------------------------------------------------------------------------
# Bound interval and written values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("guess, low, high", [
    (100e-12,  100e-12 / 1.05, 100e-12 / 0.95),
    (10e-12,   8e-12,          12e-12),
    (-100e-12, -100e-12 / 0.95, -100e-12 / 1.05),
    (0.0,      -2e-12,         2e-12)])
def test_bound_interval_at_hand_values(guess, low, high):
    found = bound_interval(guess, SETTINGS)
    assert found == pytest.approx((low, high), rel=1e-12)
    step = 1e-9 * max(abs(low), abs(high))
    assert within(guess, found[0] + step) and within(guess, found[1] - step)
    assert not within(guess, found[0] - step) and not within(guess, found[1] + step)


@pytest.mark.parametrize("guess", [math.nan, math.inf, -math.inf])
def test_bound_interval_of_a_non_finite_guess_raises(guess):
    with pytest.raises(CharacterisationError):
        bound_interval(guess, SETTINGS)


def test_written_keeps_seven_significant_digits_of_the_unit():
    assert written(1.23456789e-10, 1e-9) == float("0.1234568") * 1e-9


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_written_non_finite_value_raises(value):
    with pytest.raises(CharacterisationError):
        written(value, 1e-9)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_search_without_start_probes_both_ends_of_the_window_then_the_middle():
    search = Search(PROBE, WINDOW, WINDOW, SETTINGS)
    assert search.wanted() == [(WINDOW, -WINDOW), (WINDOW, WINDOW)]
    search.take({(WINDOW, -WINDOW): False, (WINDOW, WINDOW): True})
    assert search.wanted() == [(WINDOW, 0.0)]


@pytest.mark.parametrize("true", [-300e-12, -1e-12, 0.0, 0.7e-12, 45e-12, 600e-12])
def test_search_ends_at_the_passing_end_within_resolution(true):
    search = Search(PROBE, WINDOW, WINDOW, SETTINGS)
    drive(search, lambda lead: true)
    width = RESOLUTION * allowed(search.passing, SETTINGS)
    assert search.passing - search.failing <= width
    assert true <= search.value <= true + width


@pytest.mark.parametrize("guess", [50e-12, 200e-12])        # start below, start above
def test_search_widens_a_start_that_misses(guess):
    true = 100e-12
    start = bound_interval(guess, SETTINGS)
    search = Search(PROBE, WINDOW, WINDOW, SETTINGS, start)
    probed = drive(search, lambda lead: true)
    assert max(probed) > start[1] if guess < true else min(probed) < start[0]
    assert true <= search.value <= true + RESOLUTION * allowed(search.value, SETTINGS)


@pytest.mark.parametrize("true", [2 * WINDOW, -2 * WINDOW])
def test_search_past_the_window_raises(true):
    with pytest.raises(CharacterisationError, match="window"):
        drive(Search(PROBE, WINDOW, WINDOW, SETTINGS), lambda lead: true)


@pytest.mark.parametrize("outcomes, message", [
    ({(WINDOW, 50e-12): False, (WINDOW, 0.0): True}, "passes at 0 ps below a failure"),
    ({(WINDOW, 0.0): True, (WINDOW, 50e-12): False}, "fails at 50 ps above a pass")])
def test_search_pass_below_a_failure_raises(outcomes, message):
    search = Search(PROBE, WINDOW, WINDOW, SETTINGS, (0.0, 50e-12))
    with pytest.raises(CharacterisationError, match=message):
        search.take(outcomes)


def test_search_past_its_run_limit_raises(monkeypatch):
    monkeypatch.setattr(constraints, "RESOLUTION", 0.0)
    with pytest.raises(CharacterisationError, match=f"no result in {SEARCH_RUNS} runs"):
        drive(Search(PROBE, WINDOW, WINDOW, SETTINGS), lambda lead: 37e-12)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

LOW, HIGH = 40e-12, 50e-12


@pytest.mark.parametrize("threshold, inside", [
    (HIGH,              True),
    (HIGH * (1 + 1e-9), False),
    (LOW,               False),          # passes at its lower end
    (LOW * (1 + 1e-9),  True)])
def test_check_at_the_ends_of_its_interval(threshold, inside):
    check = Check(PROBE, WINDOW, LOW, HIGH)
    drive(check, lambda lead: threshold)
    assert check.inside is inside


def test_check_before_it_runs_raises():
    with pytest.raises(CharacterisationError, match="has not run"):
        Check(PROBE, WINDOW, LOW, HIGH).inside


# ----------------------------------------------------------------------------
# Settle
# ----------------------------------------------------------------------------

def moving(*moves):
    """Threshold of 100 ps at the first lead that moves by moves[k] at its k-th doubling."""
    def threshold(lead):
        return 100e-12 + sum(moves[:round(math.log2(lead / WINDOW))])
    return threshold


MARGIN = SETTLE_SHARE * allowed(100e-12, SETTINGS)


@pytest.mark.parametrize("moves, lead", [
    ((),                         WINDOW),
    ((4 * MARGIN, 0.4 * MARGIN), 2 * WINDOW)])
def test_settle_at_the_lead_where_the_value_stops_moving(moves, lead):
    settle = Settle(PROBE, WINDOW, WINDOW, SETTINGS)
    drive(settle, moving(*moves))
    assert settle.lead == lead


def test_value_that_keeps_moving_does_not_settle():
    with pytest.raises(CharacterisationError, match="does not settle"):
        drive(Settle(PROBE, WINDOW, WINDOW, SETTINGS), moving(*[10e-12] * 8))


# ----------------------------------------------------------------------------
# Constraint search
# ----------------------------------------------------------------------------

def test_plane_keeps_the_start_slews_and_passes():
    _, search = searched(plane)
    for table in search.tables.values():
        assert table.clock_slews == SLEWS and table.data_slews == SLEWS
        assert not any(table.judged.values())
    assert search.missed() == []
    assert sorted(search.point_tables(POINT)) == sorted(TABLES)


def halves(axis: list, position: int) -> tuple:
    """Geometric middles of the two halves of one interval."""
    middle = midpoint(axis, position)
    return midpoint([axis[position], middle], 0), midpoint([middle, axis[position + 1]], 0)


def places(table) -> list:
    """(clock slew, data slew) of the centre, the four edge midpoints and the four quarter centres of every cell."""
    found = []
    clocks, datas = table.clock_slews, table.data_slews
    for row, column in table.cells():
        clock, data = midpoint(clocks, row), midpoint(datas, column)
        found += [(clock, data), (clock, datas[column]), (clock, datas[column + 1]), (clocks[row], data),
                  (clocks[row + 1], data)]
        found += [(quarter_clock, quarter_data) for quarter_clock in halves(clocks, row)
                  for quarter_data in halves(datas, column)]
    return list(dict.fromkeys(found))


def test_curved_surface_grows_until_every_judged_place_meets_the_bound():
    _, search = searched(curved)
    assert search.missed() == []
    for (point, check, edge), table in search.tables.items():
        assert len(table.clock_slews) * len(table.data_slews) > len(SLEWS) ** 2
        values = table.values(1e-9)
        for clock, data in places(table):
            guess = bilinear(table.clock_slews, table.data_slews, values, clock, data)
            assert within(guess, curved(point, check, edge, clock, data, table.lead)), (check, edge, clock, data)


def test_curved_tables_past_the_axis_limit_are_left_out():
    def mixed(point, check, *rest):
        return (curved if check == "setup_rising" else plane)(point, check, *rest)

    _, search = searched(mixed, dataclasses.replace(SETTINGS, max_points=3))
    assert sorted(search.point_tables(POINT)) == [("hold_rising", "fall"), ("hold_rising", "rise")]
    missed = search.missed()
    assert sorted((name, check, edge) for name, check, edge, _ in missed) == [
        (POINT.name, "setup_rising", "fall"), (POINT.name, "setup_rising", "rise")]

    pattern = r"interpolated (\S+) ps, simulated (\S+) ps .* \((\S+) times the bound\)"
    for _, check, edge, text in missed:
        table = search.tables[(POINT, check, edge)]
        interpolated, simulated, ratio = map(float, re.search(pattern, text).groups())
        worst = table.worst
        assert ratio > 1.0
        assert (interpolated, simulated, ratio) == (float(f"{worst['interpolated_ps']:.4g}"),
                                                    float(f"{worst['simulated_ps']:.4g}"), round(worst["ratio"], 2))
        error = abs(worst["interpolated_ps"] - worst["simulated_ps"]) * 1e-12
        assert worst["ratio"] == pytest.approx(error / allowed(worst["simulated_ps"] * 1e-12, SETTINGS), rel=1e-4)

        # worst judged place against the surface
        values = table.values(1e-9)
        ratios = []
        for clock, data in places(table):
            true = curved(POINT, check, edge, clock, data, table.lead)
            guess = bilinear(table.clock_slews, table.data_slews, values, clock, data)
            ratios.append(abs(guess - true) / allowed(true, SETTINGS))
        assert ratio == pytest.approx(max(ratios), rel=0.02)


def zero_tables(surface) -> ConstraintSearch:
    """Tables on the start slews whose every entry is written as 0, at twice the window."""
    search = ConstraintSearch(AnalyticRuns(surface), [POINT], SLEWS)
    search.start_tables()
    for table in search.tables.values():
        table.lead = 2 * WINDOW
        table.brackets = {(clock, data): (-1e-13, 0.0) for clock in SLEWS for data in SLEWS}
    return search


def spikes(values: dict):
    """A surface of 0 but at the (clock slew, data slew) places given."""
    def surface(point, check, edge, clock, data, lead):
        return values.get((clock, data), 0.0)
    return surface


KEY       = (POINT, "setup_rising", "rise")
CENTRE    = (midpoint(SLEWS, 0), midpoint(SLEWS, 0))
EDGE      = {"clock": (midpoint(SLEWS, 0), SLEWS[0]),    # between two clock slews at the first data slew
             "data":  (SLEWS[0], midpoint(SLEWS, 0))}    # between two data slews at the first clock slew
QUARTER   = {"low":  (halves(SLEWS, 0)[0], halves(SLEWS, 0)[0]),    # quarter at the first clock and data slews
             "high": (halves(SLEWS, 0)[1], halves(SLEWS, 0)[1])}    # quarter at the second of both


def place_of(place: str) -> tuple:
    if place == "centre":
        return CENTRE
    if place.startswith("quarter"):
        return QUARTER[place.split()[1]]
    return EDGE[place]


@pytest.mark.parametrize("value, passes", [
    (1.95e-12, True),
    (2.05e-12, False),           # just past the bound of 2 ps around 0
    (-2.05e-12, False)])
@pytest.mark.parametrize("place", ["centre", "clock", "data", "quarter low", "quarter high"])
def test_cell_fails_past_the_bound_at_its_centre_an_edge_midpoint_or_a_quarter_centre(place, value, passes):
    where = place_of(place)
    search = zero_tables(spikes({where: value}))
    failing = search.judge()
    table = search.tables[KEY]
    assert failing[KEY] == ([] if passes else [(0, 0)])
    assert [point[:3] for point in table.judged[table.key(0, 0)]] == ([] if passes else
                                                                      [(place.split()[0], *where)])
    assert not any(table.judged[table.key(*cell)] for cell in table.cells() if cell != (0, 0))


def test_quarter_centres_of_the_last_cell_take_the_bilinear_value_there():
    # entries that all differ; the last cell's quarters lie off the grid in both axes
    search = zero_tables(spikes({}))
    table = search.tables[KEY]
    entries = [[1e-12, 4e-12, 9e-12], [16e-12, 25e-12, 36e-12], [49e-12, 64e-12, 100e-12]]
    table.brackets = {(clock, data): (entries[row][column] - 1e-13, entries[row][column])
                      for row, clock in enumerate(SLEWS) for column, data in enumerate(SLEWS)}
    quarters = [point for point in search.cell_points(table, 1, 1) if point[0] == "quarter"]
    assert len(quarters) == 4
    for _, clock, data, value in quarters:
        # by hand: weights along each axis from the last interval's ends
        along_clock = (clock - SLEWS[1]) / (SLEWS[2] - SLEWS[1])
        along_data = (data - SLEWS[1]) / (SLEWS[2] - SLEWS[1])
        assert 0.0 < along_clock < 1.0 and 0.0 < along_data < 1.0
        hand = ((1 - along_clock) * (1 - along_data) * 25e-12 + (1 - along_clock) * along_data * 36e-12
                + along_clock * (1 - along_data) * 64e-12 + along_clock * along_data * 100e-12)
        assert value == pytest.approx(hand, rel=1e-6)
    clocks = sorted({clock for _, clock, _, _ in quarters})
    assert clocks == pytest.approx([SLEWS[1] ** 0.75 * SLEWS[2] ** 0.25, SLEWS[1] ** 0.25 * SLEWS[2] ** 0.75],
                                   rel=1e-6)


@pytest.mark.parametrize("value", [math.nan, None])
def test_cell_with_an_entry_not_a_number_or_missing_raises(value):
    search = zero_tables(spikes({}))
    table = search.tables[KEY]
    if value is None:
        del table.brackets[(SLEWS[1], SLEWS[1])]
    else:
        table.brackets[(SLEWS[1], SLEWS[1])] = (value, value)
    with pytest.raises((CharacterisationError, KeyError)):
        search.judge()


@pytest.mark.parametrize("place, clock_slews, data_slews", [
    ("centre", 4, 4),            # only the centre fails: both intervals split
    ("quarter high", 4, 4),      # only a quarter centre fails: both intervals split
    ("clock", 4, 3),
    ("data", 3, 4)])
def test_failing_cell_splits_the_axis_of_its_failing_edge(place, clock_slews, data_slews):
    where = place_of(place)
    search = zero_tables(spikes({where: 10e-12}))
    failing = {key: cells for key, cells in search.judge().items() if cells}
    assert search.split(failing)
    table = search.tables[KEY]
    assert (len(table.clock_slews), len(table.data_slews)) == (clock_slews, data_slews)
    assert table.clock_slews[:2] == SLEWS[:1] + ([midpoint(SLEWS, 0)] if clock_slews == 4 else SLEWS[1:2])


@pytest.mark.parametrize("edge_value, centre_value", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_measure_reports_the_worse_of_a_failing_edge_and_centre(edge_value, centre_value):
    # the edge midpoint fails in the first cell, the centre of the cell above it in the second
    centre = (midpoint(SLEWS, 0), midpoint(SLEWS, 1))
    search = zero_tables(spikes({EDGE["clock"]: edge_value, centre: centre_value}))
    failing = {key: cells for key, cells in search.judge().items() if cells}
    assert failing[KEY] == [(0, 0), (0, 1)]
    search.measure({KEY: failing[KEY]})

    # every entry is zero, so the error is the true value
    table = search.tables[KEY]
    clock, data = EDGE["clock"] if edge_value > centre_value else centre
    assert (table.worst["clock_slew_ps"], table.worst["data_slew_ps"]) == (round(clock * 1e12, 4),
                                                                          round(data * 1e12, 4))
    assert table.worst["ratio"] == pytest.approx(max(edge_value, centre_value) / SETTINGS.arc_absolute, rel=0.01)
    assert "2 of 4 cells past the bound" in table.missed


def test_stored_form_of_an_unchanged_surface_runs_two_probes_an_entry_and_a_judged_place():
    _, first = searched(curved)
    runs, again = searched(curved, stored={POINT.name: first.stored_form()[POINT.name]})
    assert max(runs.probed.values()) == 1
    assert again.probe_runs == sum(runs.probed.values())

    expected = Counter()
    for (point, check, edge), table in again.tables.items():
        before = first.tables[(point, check, edge)]
        assert (table.clock_slews, table.data_slews, table.lead) == (before.clock_slews, before.data_slews,
                                                                     before.lead)
        for clock in table.clock_slews:
            for data in table.data_slews:
                expected[(check, edge, clock, data)] = 2
        for clock, data in places(table):
            expected[(check, edge, clock, data)] = 2

        # the first entry repeats its settling search at half the lead and its check
        expected[(check, edge, table.clock_slews[0], table.data_slews[0])] += 4
    found = Counter()
    for (check, edge, clock, data, _, _), count in runs.probed.items():
        found[(check, edge, clock, data)] += count
    assert found == expected


@pytest.mark.parametrize("data_slew, lead", [(5e-12, 4e-9), (3e-9, 7e-9)])
def test_probe_lead_is_the_longer_of_its_window_and_the_table_lead(data_slew, lead):
    search = ConstraintSearch(AnalyticRuns(plane, window=lambda slew: WINDOW + 2 * slew), [POINT], SLEWS)
    search.start_tables()
    search.tables[(POINT, "setup_rising", "rise")].lead = 4e-9
    assert search.lead(Probe(POINT, "setup_rising", "rise", 5e-12, data_slew)) == pytest.approx(lead, rel=1e-12)


@pytest.mark.parametrize("surface, settled", [(plane, WINDOW), (moving_once, 2 * WINDOW)])
def test_table_lead_is_twice_the_settled_lead_of_the_first_entry(surface, settled):
    _, search = searched(surface)
    for key, table in search.tables.items():
        assert search.settles[key].lead == settled
        assert table.lead == 2 * settled
