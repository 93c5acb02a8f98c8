# ----------------------------------------------------------------------------
# test_picks.py
# Worst, least, fastest and slowest picks of the flow
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from analytic import FormulaRunner
from dovet.characterise.arcs import cell_arcs
from dovet.characterise.flow import CellFlow, IndexSettings
from dovet.errors import CharacterisationError
from dovet.characterise.index import geometric
from dovet.kits import get_kit
from dovet.characterise.points import Point
from dovet.characterise.runs import StateRuns

KIT = get_kit("sky130_fd_sc_hd")
LIMIT = KIT.header.default_max_transition
NOMINAL = Point("tt", 25.0, 1.8)
COLD = Point("tt", -40.0, 1.2)
WARM = Point("tt", 100.0, 1.5)
PS = 1e-12
FF = 1e-15


def flow_for(cell_name, model, points=(NOMINAL, COLD), **changes):
    settings = dataclasses.replace(IndexSettings(), **changes)
    return CellFlow(KIT, KIT.cell(cell_name), list(points), settings, FormulaRunner(KIT, model))


# ----------------------------------------------------------------------------
# Maximum load: least over arcs, states and edges
# ----------------------------------------------------------------------------

def least_max_load(cell_name, slope):
    """max_capacitance of Y when the output slew grows by slope(pin, levels, edge) per farad."""
    def model(pin, levels, edge, slew, load, vdd):
        transition = 10 * PS + slope(pin, levels, edge) * load
        return 20 * PS + 0.5 * transition, transition

    flow = flow_for(cell_name, model)
    flow.index.find_max_load()
    return flow.max_capacitance["Y"]


@pytest.mark.parametrize("steep", ["A", "B"])
def test_max_capacitance_is_the_least_over_arcs(steep):
    found = least_max_load("sky130_fd_sc_hd__nand2_1", lambda pin, levels, edge: 2e4 if pin == steep else 1e4)
    assert found == pytest.approx((LIMIT - 10 * PS) / 2e4, rel=1e-6, abs=0)


@pytest.mark.parametrize("steep", [{"B1": 0, "B2": 0}, {"B1": 0, "B2": 1}, {"B1": 1, "B2": 0}])
def test_max_capacitance_is_the_least_over_states(steep):
    def slope(pin, levels, edge):
        if pin != "A1":
            return 1e4
        return 3e4 if all(levels[name] == value for name, value in steep.items()) else 1.5e4

    found = least_max_load("sky130_fd_sc_hd__a22oi_1", slope)
    assert found == pytest.approx((LIMIT - 10 * PS) / 3e4, rel=1e-6, abs=0)


@pytest.mark.parametrize("steep", ["rise", "fall"])
def test_max_capacitance_takes_the_slower_output_edge(steep):
    found = least_max_load("sky130_fd_sc_hd__inv_1", lambda pin, levels, edge: 2e4 if edge == steep else 1e4)
    assert found == pytest.approx((LIMIT - 10 * PS) / 2e4, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Maximum load: searches that fail
# ----------------------------------------------------------------------------

def search(transition):
    def model(pin, levels, edge, slew, load, vdd):
        return 20 * PS, transition(load)

    flow = flow_for("sky130_fd_sc_hd__inv_1", model)
    flow.index.find_max_load()


def test_slew_that_does_not_grow_with_load_fails():
    with pytest.raises(CharacterisationError, match="output slew does not grow with load"):
        search(lambda load: 0.5 * LIMIT)
    with pytest.raises(CharacterisationError, match="output slew does not grow with load"):
        search(lambda load: LIMIT * (0.5 - load / (1e3 * FF)))


def test_no_positive_load_reaching_the_limit_fails():
    # already twice the limit at 20 fF, and growing slowly
    with pytest.raises(CharacterisationError, match="no positive load reaches"):
        search(lambda load: 2 * LIMIT + 1e-3 * LIMIT * load / FF)


def test_search_that_does_not_converge_fails():
    # the secant steps overshoot an eighth-power slew for five rounds
    with pytest.raises(CharacterisationError, match="search for the maximum load did not converge"):
        search(lambda load: LIMIT * (load / (60 * FF)) ** 8)


# ----------------------------------------------------------------------------
# Index points: fastest and slowest
# ----------------------------------------------------------------------------

def supply_scaled(pin, levels, edge, slew, load, vdd):
    transition = (10 * PS + 1e4 * load) * 1.2 / vdd
    return (20 * PS + 0.5 * transition) * 1.2 / vdd, transition


@pytest.mark.parametrize("points", [(COLD, WARM, NOMINAL), (NOMINAL, WARM, COLD)],
                         ids=["slowest first", "slowest last"])
def test_index_points_are_the_fastest_and_slowest(points):
    flow = flow_for("sky130_fd_sc_hd__inv_1", supply_scaled, points=points)
    flow.index.run()
    assert flow.fastest == NOMINAL
    assert flow.slowest == COLD
    assert flow.state_runs.index_points == (NOMINAL, COLD)
    assert flow.index.largest_slew[COLD] > flow.index.largest_slew[WARM] > flow.index.largest_slew[NOMINAL]


# ----------------------------------------------------------------------------
# Table entries over the states run there
# ----------------------------------------------------------------------------

@pytest.fixture
def runs():
    cell = KIT.cell("sky130_fd_sc_hd__a22oi_1")
    runs = StateRuns(KIT, cell, IndexSettings(), runner=None)
    arc = next(arc for arc in cell_arcs(cell) if arc.name == "A1 to Y")
    runs.slews[arc] = [1e-11, 1e-10]
    runs.loads[arc] = [1e-15, 1e-14]
    runs.set_screening(arc, runs.slews[arc], runs.loads[arc])
    runs.index_points = (NOMINAL,)
    return runs, arc


def fill(runs, arc, figures):
    """figures[state] = (delay, transition, energy) on both output edges."""
    for slew in runs.slews[arc]:
        for load in runs.loads[arc]:
            for state, (delay, transition, energy) in enumerate(figures):
                runs.results[(NOMINAL, arc, state, slew, load)] = {
                    input_edge: {"edge": arc.output_edge(state, input_edge), "delay": delay,
                                 "transition": transition, "energy": energy}
                    for input_edge in ("rise", "fall")}


@pytest.mark.parametrize("slow, slewed", [(0, 2), (2, 0), (1, 2), (2, 1)])
def test_entry_takes_each_figure_from_its_own_pick(runs, slow, slewed):
    # the slowest state and the state with the largest slew differ
    runs, arc = runs
    figures = [(100 * PS, 50 * PS, 3e-15)] * 3
    figures[slow] = (130 * PS, 50 * PS, 7e-15)
    figures[slewed] = (100 * PS, 80 * PS, 5e-15)
    fill(runs, arc, figures)
    for edge in ("rise", "fall"):
        runs.covers[(NOMINAL, arc, edge)] = (0, 1, 2)
    for edge in ("rise", "fall"):
        assert runs.entry(NOMINAL, arc, 1e-10, 1e-15, edge, "delay") == pytest.approx(130 * PS, rel=1e-6, abs=0)
        assert runs.entry(NOMINAL, arc, 1e-10, 1e-15, edge, "transition") == pytest.approx(80 * PS, rel=1e-6, abs=0)
        assert runs.entry(NOMINAL, arc, 1e-10, 1e-15, edge, "energy") == pytest.approx(7e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_worst_slew_takes_the_larger_edge(runs, slower):
    runs, arc = runs
    fill(runs, arc, [(100 * PS, 50 * PS, 3e-15)] * 3)
    key = (NOMINAL, arc, 0, 1e-10, 1e-15)
    input_edge = next(edge for edge in ("rise", "fall") if runs.results[key][edge]["edge"] == slower)
    runs.results[key][input_edge] = dict(runs.results[key][input_edge], transition=90 * PS)
    assert runs.worst_slew(NOMINAL, arc, 0, 1e-10, 1e-15) == pytest.approx(90 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_slew_reach_takes_the_larger_edge(slower):
    def model(pin, levels, edge, slew, load, vdd):
        transition = 10 * PS + (2e4 if edge == slower else 1e4) * load
        return 20 * PS + 0.5 * transition, transition

    flow = flow_for("sky130_fd_sc_hd__inv_1", model, points=(NOMINAL,))
    flow.index.run()
    flow.refinement_step.run()
    flow.fill.run()
    arc = flow.arcs[0]
    largest, end = flow.fill.slew_reach(NOMINAL)[arc]
    assert largest == pytest.approx(10 * PS + 2e4 * flow.loads[arc][-1], rel=1e-9, abs=0)
    assert end == flow.slews[arc][-1]


@pytest.mark.parametrize("order", [1, -1], ids=["fewest first", "fewest last"])
def test_covering_states_are_the_fewest_and_most_by_edge(runs, order):
    runs, arc = runs
    flow = flow_for("sky130_fd_sc_hd__a22oi_1", supply_scaled)
    arc = next(item for item in flow.arcs if item.name == arc.name)
    covers = [((NOMINAL, arc, "rise"), (0, 1)), ((NOMINAL, arc, "fall"), (2,)), ((COLD, arc, "rise"), (0, 1, 2)),
              ((COLD, arc, "fall"), (1, 2))]
    flow.state_runs.covers = dict(covers[::order])
    flow.state_runs.carry(arc, "fall", [2])
    labels = [state.state.label() for state in arc.states]
    assert flow.covering_states(arc) == {"rise": {"carried": [], "fewest": 2, "most": 3},
                                         "fall": {"carried": [labels[2]], "fewest": 1, "most": 2}}


def test_covering_states_of_an_arc_never_screened_fail(runs):
    runs, arc = runs
    flow = flow_for("sky130_fd_sc_hd__a22oi_1", supply_scaled)
    with pytest.raises(CharacterisationError, match="no point was screened"):
        flow.covering_states(flow.arcs[0])


# ----------------------------------------------------------------------------
# Refinement: worst interval first at the axis limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("larger", [0, 1])
def test_worst_interval_splits_first_at_the_axis_limit(larger):
    # a bump in the delay at the centre of two slew intervals, zero at their
    # ends; room for one more slew point
    initial = geometric(5e-12, 1.65e-9, 7)
    centres = [math.sqrt(initial[1] * initial[2]), math.sqrt(initial[4] * initial[5])]
    heights = [3 * PS, 3 * PS]
    heights[larger] = 6 * PS

    def model(pin, levels, edge, slew, load, vdd):
        bump = sum(height * max(0.0, 1.0 - abs(math.log(slew / centre)) / 0.4)
                   for height, centre in zip(heights, centres))
        return 20 * PS + 100 * load + bump, 10 * PS + 1e4 * load

    flow = flow_for("sky130_fd_sc_hd__buf_1", model, points=(NOMINAL,), max_points=8)
    flow.index.run()
    assert flow.slews[flow.arcs[0]] == initial
    flow.refinement_step.run()
    slews = flow.slews[flow.arcs[0]]
    added = [slew for slew in slews if slew not in initial]
    assert added == [pytest.approx(centres[larger], rel=1e-5, abs=0)]


# ----------------------------------------------------------------------------
# Window: the longer of the two input ramps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("longer", ["rise", "fall"])
def test_window_covers_the_longer_input_ramp(runs, longer):
    # 10 % to 90 % thresholds on one edge, 20 % to 80 % on the other
    runs, arc = runs
    wide = {"rise": {"slew_lower_rise": 0.1, "slew_upper_rise": 0.9},
            "fall": {"slew_lower_fall": 0.1, "slew_upper_fall": 0.9}}
    other = "fall" if longer == "rise" else "rise"
    runs.header = dataclasses.replace(KIT.header, **wide[other])
    slew, load = 1e-9, 10 * FF
    long_ramp = slew * KIT.header.slew_derate / 0.6
    short_ramp = slew * KIT.header.slew_derate / 0.8
    assert runs.window(NOMINAL, slew, load) == pytest.approx(2e-11 + long_ramp + 6 * 2e4 * load, rel=1e-12, abs=0)

    request = runs.switch_request(NOMINAL, arc, 0, slew, load)
    assert request.ramp(longer) == pytest.approx(long_ramp, rel=1e-12, abs=0)
    assert request.ramp(other) == pytest.approx(short_ramp, rel=1e-12, abs=0)
