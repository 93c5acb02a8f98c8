# ----------------------------------------------------------------------------
# test_runs.py
# State screen per point and output edge
# ----------------------------------------------------------------------------

import pytest

from dovet.errors import CharacterisationError
from dovet.points import Point
from dovet.runs import SCREEN_ABSOLUTE, SCREEN_RELATIVE, probe_positions, screened

PS = 1e-12


def figures(*delays):
    return dict(enumerate(delays))


def test_constants():
    assert SCREEN_RELATIVE == 0.02
    assert SCREEN_ABSOLUTE == 1e-12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_just_inside_two_percent_is_kept(order):
    delays = [400 * PS, 400 * PS * (1 - 0.0199)]
    assert screened(figures(*[delays[position] for position in order])) == {0, 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_just_past_two_percent_is_not(order):
    delays = [400 * PS, 400 * PS * (1 - 0.0201)]
    slowest = order.index(0)
    assert screened(figures(*[delays[position] for position in order])) == {slowest}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_picosecond_floor_just_inside(order):
    # 2 % of 30 ps is 0.6 ps; the floor keeps a state 0.99 ps short
    delays = [30 * PS, 29.01 * PS]
    assert screened(figures(*[delays[position] for position in order])) == {0, 1}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_picosecond_floor_just_past(order):
    delays = [30 * PS, 28.99 * PS]
    slowest = order.index(0)
    assert screened(figures(*[delays[position] for position in order])) == {slowest}


def test_negative_delays_measured_from_the_largest():
    # a slow input ramp gives negative delays; 2 % of |-100 ps| is 2 ps
    assert screened(figures(-100 * PS, -101.9 * PS, -102.1 * PS)) == {0, 1}


def test_garbled_figure_fails():
    with pytest.raises(Exception):
        screened({0: float("nan"), 1: 1 * PS})
    with pytest.raises(Exception):
        screened({})


def test_probe_positions_are_first_middle_and_last():
    slews = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    loads = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
    assert probe_positions(slews, loads) == [(slew, load) for slew in (1.0, 4.0, 7.0) for load in (10.0, 40.0, 70.0)]


# ----------------------------------------------------------------------------
# States of an entry
# ----------------------------------------------------------------------------

INDEX = Point("tt", 25.0, 1.8)
OTHER = Point("tt", 100.0, 1.8)
SECOND = Point("tt", -40.0, 1.2)
SLEWS = [1e-11, 2e-11, 5e-11, 1e-10]
LOADS = [1e-15, 2e-15, 5e-15, 1e-14]
OFF_PROBE = (2e-11, 2e-15)          # an entry of the 4 by 4 grid that is no probe


@pytest.fixture
def runs():
    from dovet.arcs import cell_arcs
    from dovet.characterise import IndexSettings
    from dovet.kits import get_kit
    from dovet.runs import StateRuns

    kit = get_kit("sky130_fd_sc_hd")
    cell = kit.cell("sky130_fd_sc_hd__a222oi_1")
    runs = StateRuns(kit, cell, IndexSettings(), runner=None)
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1 to Y")
    runs.slews[arc] = list(SLEWS)
    runs.loads[arc] = list(LOADS)
    runs.set_probes(arc)
    runs.index_points = (INDEX,)
    return runs, arc


def fake_results(runs, arc, point, delays, positions=None):
    """Results of every state at the given positions; delays[state] is (output rise, output fall).

    Each slew is half its delay, so the slowest state has the largest slew too.
    """
    positions = positions or [(slew, load) for slew in runs.slews[arc] for load in runs.loads[arc]]
    for slew, load in positions:
        for state, (rise, fall) in enumerate(delays):
            runs.results[(point, arc, state, slew, load)] = {
                "rise": {"edge": "fall", "delay": fall, "transition": 0.5 * fall, "energy": 1e-15},
                "fall": {"edge": "rise", "delay": rise, "transition": 0.5 * rise, "energy": 1e-15}}


def test_probe_entry_runs_every_state(runs):
    runs, arc = runs
    for edge in ("rise", "fall"):
        assert runs.states(OTHER, arc, 1e-10, 1e-15, edge) == tuple(range(9))


def test_judged_cell_centre_runs_every_state_at_its_point_only(runs):
    runs, arc = runs
    runs.screens[(OTHER, arc, "rise")] = (2,)
    runs.every_state_at(INDEX, arc, OFF_PROBE)
    assert runs.states(INDEX, arc, *OFF_PROBE, "rise") == tuple(range(9))
    assert runs.states(OTHER, arc, *OFF_PROBE, "rise") == (2,)


def test_entry_of_an_unscreened_point_fails(runs):
    runs, arc = runs
    with pytest.raises(CharacterisationError, match="no states were screened for the rise output"):
        runs.states(OTHER, arc, *OFF_PROBE, "rise")


def test_entry_with_no_states_fails(runs):
    runs, arc = runs
    runs.screens[(OTHER, arc, "fall")] = ()
    with pytest.raises(CharacterisationError, match="has no states"):
        runs.states(OTHER, arc, *OFF_PROBE, "fall")


def test_arc_without_probes_fails(runs):
    runs, arc = runs
    del runs.probes[arc]
    with pytest.raises(CharacterisationError, match="no probe entries"):
        runs.states(OTHER, arc, *OFF_PROBE, "rise")


@pytest.mark.parametrize("probe", [(1e-11, 1e-15), (1e-10, 1e-14)], ids=["first entry", "last entry"])
def test_state_slowest_at_one_probe_entry_only_is_kept(runs, probe):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    delays[0] = (200 * PS, 200 * PS)
    fake_results(runs, arc, OTHER, delays)
    special = list(delays)
    special[4] = (250 * PS, 100 * PS)             # slowest on the rising output at one probe entry
    fake_results(runs, arc, OTHER, special, positions=[probe])
    runs.choose_screen(OTHER, arc)
    assert runs.screens[(OTHER, arc, "rise")] == (0, 4)
    assert runs.screens[(OTHER, arc, "fall")] == (0,)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_state_slowest_on_one_edge_runs_on_that_edge_only(runs, order):
    runs, arc = runs
    delays = [(150 * PS, 150 * PS)] * 9
    if order == "rise first":
        delays[3] = (200 * PS, 50 * PS)           # slowest rising output, fastest falling
        slow_edge, fast_edge = "rise", "fall"
    else:
        delays[3] = (50 * PS, 200 * PS)
        slow_edge, fast_edge = "fall", "rise"
    fake_results(runs, arc, OTHER, delays, positions=runs.probes[arc])
    runs.choose_screen(OTHER, arc)
    assert runs.screens[(OTHER, arc, slow_edge)] == (3,)
    assert 3 not in runs.screens[(OTHER, arc, fast_edge)]
    items = runs.items(OTHER, arc, [OFF_PROBE])
    assert [item[5] for item in items if item[2] == 3] == [slow_edge]
    assert sorted(item[2] for item in items if item[5] == fast_edge) == [0, 1, 2, 4, 5, 6, 7, 8]


class CountingRunner:
    """Answers every request with one delay a state, and keeps each request."""

    def __init__(self, delays, arc):
        self.delays = delays
        self.arc = arc
        self.requests = []

    def run(self, harness, requests):
        results = []
        for request in requests:
            self.requests.append(request)
            state = self.state(request)
            result = {"window": request.window}
            for input_edge in request.input_edges:
                output_edge = request.sense(input_edge)
                rise, fall = self.delays[state]
                delay = rise if output_edge == "rise" else fall
                result[input_edge] = {"edge": output_edge, "delay": delay, "transition": 0.5 * delay,
                                      "energy": 1e-15}
            results.append(result)
        return results

    def state(self, request):
        return next(number for number, item in enumerate(self.arc.states) if item.state.as_dict() == request.levels)


def test_run_simulates_the_one_input_edge_of_its_output_edge(runs):
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    runner = CountingRunner(delays, arc)
    runs.runner = runner
    runs.simulate([(OTHER, arc, 0, 1e-10, 1e-15, "rise"), (OTHER, arc, 0, 1e-10, 1e-15, "rise")])
    assert len(runner.requests) == 1
    assert runner.requests[0].input_edges == ("fall",)          # A1 to Y is negative unate
    assert runs.runs == 1
    assert runs.edge_runs == {"rise": 1, "fall": 0}
    runs.simulate([(OTHER, arc, 0, 1e-10, 1e-15)])
    assert [request.input_edges for request in runner.requests] == [("fall",), ("rise",)]
    assert runs.edge_runs == {"rise": 1, "fall": 1}


def test_state_slowest_far_from_the_index_points_lands_in_the_table(runs):
    # A state 12 % faster than the slowest at both index points is slowest at
    # a point far from them. The screen of that point runs it, so its table
    # holds the slowest state's delay.
    runs, arc = runs
    runs.index_points = (INDEX, SECOND)
    at_index = [(100 * PS, 100 * PS)] * 9
    at_index[0] = (200 * PS, 200 * PS)
    at_index[7] = (176 * PS, 176 * PS)
    at_other = [(100 * PS, 100 * PS)] * 9
    at_other[0] = (200 * PS, 200 * PS)
    at_other[7] = (210 * PS, 210 * PS)
    delays = {INDEX: at_index, SECOND: at_index, OTHER: at_other}

    class PointRunner(CountingRunner):
        def run(self, harness, requests):
            results = []
            for request in requests:
                point = next(point for point in delays if point.temperature == request.temperature
                             and point.vdd == request.vdd)
                self.delays = delays[point]
                results += super().run(harness, [request])
            return results

    runs.runner = PointRunner(at_index, arc)
    runs.screen([INDEX, SECOND, OTHER], [arc])
    for point in (INDEX, SECOND):
        assert runs.screens[(point, arc, "rise")] == (0,)
    assert runs.screens[(OTHER, arc, "rise")] == (7,)
    runs.simulate(runs.items(OTHER, arc, [OFF_PROBE]))
    assert runs.entry(OTHER, arc, *OFF_PROBE, "rise", "delay") == pytest.approx(210 * PS, rel=1e-9, abs=0)
    assert runs.entry(OTHER, arc, *OFF_PROBE, "fall", "delay") == pytest.approx(210 * PS, rel=1e-9, abs=0)


def test_state_slowest_at_a_judged_centre_joins_the_screen_of_its_point(runs):
    # every state runs at a centre that refinement judges, so a state slowest
    # there screens as at a probe entry, for that point and output edge only
    runs, arc = runs
    delays = [(100 * PS, 100 * PS)] * 9
    delays[0] = (200 * PS, 200 * PS)
    fake_results(runs, arc, INDEX, delays)
    fake_results(runs, arc, OTHER, delays)
    centre = list(delays)
    centre[6] = (203 * PS, 100 * PS)
    fake_results(runs, arc, INDEX, centre, positions=[OFF_PROBE])
    fake_results(runs, arc, OTHER, centre, positions=[OFF_PROBE])
    runs.every_state_at(INDEX, arc, OFF_PROBE)
    runs.choose_screen(INDEX, arc)
    runs.choose_screen(OTHER, arc)
    assert runs.screens[(INDEX, arc, "rise")] == (0, 6)
    assert runs.screens[(INDEX, arc, "fall")] == (0,)
    assert runs.screens[(OTHER, arc, "rise")] == (0,)


@pytest.mark.parametrize("order", ["slew state first", "slew state last"])
def test_state_of_the_largest_slew_joins_the_screen(runs, order):
    # the table takes the largest slew over the states run, so a state whose
    # slew leads at a probe entry runs everywhere, though its delay does not
    runs, arc = runs
    slow, slewed = (2, 5) if order == "slew state first" else (5, 2)
    for slew, load in [(slew, load) for slew in runs.slews[arc] for load in runs.loads[arc]]:
        for state in range(9):
            delay = 200 * PS if state == slow else 100 * PS
            transition = 90 * PS if state == slewed else 50 * PS
            runs.results[(OTHER, arc, state, slew, load)] = {
                edge: {"edge": arc.output_edge(state, edge), "delay": delay, "transition": transition,
                       "energy": 1e-15} for edge in ("rise", "fall")}
    runs.choose_screen(OTHER, arc)
    for edge in ("rise", "fall"):
        assert runs.screens[(OTHER, arc, edge)] == tuple(sorted((slow, slewed)))


# ----------------------------------------------------------------------------
# Tables of an arc in one pass
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["slow state first", "slow state last"])
def test_arc_tables_hold_what_each_entry_gives(runs, order):
    # every entry differs, the slowest state and the one of the largest slew
    # differ, and one off-probe centre runs every state
    runs, arc = runs
    slow, slewed = (2, 5) if order == "slow state first" else (5, 2)
    for row, slew in enumerate(runs.slews[arc]):
        for column, load in enumerate(runs.loads[arc]):
            base = (1 + row) * (10 + column) * PS
            for state in range(9):
                delay = base * (2.0 if state == slow else 1.0 + 0.01 * state)
                transition = base * (1.5 if state == slewed else 0.4)
                runs.results[(OTHER, arc, state, slew, load)] = {
                    edge: {"edge": arc.output_edge(state, edge), "delay": delay * (1.1 if edge == "rise" else 1.0),
                           "transition": transition, "energy": (state + 1) * 1e-15}
                    for edge in ("rise", "fall")}
    runs.screens[(OTHER, arc, "rise")] = (slow, slewed)
    runs.screens[(OTHER, arc, "fall")] = (slewed,)
    runs.every_state_at(OTHER, arc, OFF_PROBE)
    tables, run = runs.arc_tables(OTHER, arc)
    figures = {"cell": "delay", "transition": "transition", "power": "energy"}
    for name, table in tables.items():
        parts = name.split("_")
        edge, figure = (parts[1], "delay") if parts[0] == "cell" else (parts[0], figures[parts[1]])
        for row, slew in enumerate(runs.slews[arc]):
            for column, load in enumerate(runs.loads[arc]):
                assert table[row, column] == runs.entry(OTHER, arc, slew, load, edge, figure)
    assert list(tables) == ["cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
                            "fall_power"]
    assert run == {"rise": set(range(9)), "fall": set(range(9))}
    assert tables["fall_power"][1, 1] == (slow + 1) * 1e-15
    assert tables["fall_power"][1, 2] == (slewed + 1) * 1e-15


def test_arc_tables_fail_on_a_missing_run(runs):
    runs, arc = runs
    fake_results(runs, arc, OTHER, [(100 * PS, 100 * PS)] * 9)
    runs.screens[(OTHER, arc, "rise")] = (0,)
    runs.screens[(OTHER, arc, "fall")] = (0,)
    del runs.results[(OTHER, arc, 0, SLEWS[-1], LOADS[1])]
    with pytest.raises(KeyError):
        runs.arc_tables(OTHER, arc)
