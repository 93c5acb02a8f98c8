# ----------------------------------------------------------------------------
# test_refinement.py
# Index refinement and state choice on analytic cells
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from dovet.characterise import CellFlow, IndexSettings
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.points import Point
from dovet.worker import SwitchRequest

POINTS = [Point("tt", 25.0, 1.8), Point("tt", -40.0, 1.2)]
BUFFER = CellInfo("sky130_fd_sc_hd__buf_1", 3.75, (PinInfo("A", "input"), PinInfo("X", "output", "A")),
                  ("VGND", "VNB", "VPB", "VPWR"))
A22OI = CellInfo("sky130_fd_sc_hd__a22oi_1", 7.5,
                 (PinInfo("A1", "input"), PinInfo("A2", "input"), PinInfo("B1", "input"), PinInfo("B2", "input"),
                  PinInfo("Y", "output", "!((A1&A2)|(B1&B2))")),
                 ("VGND", "VNB", "VPB", "VPWR"))


class AnalyticRunner:
    """Answers switch requests from a formula instead of ngspice."""

    def __init__(self, kit, delay):
        self.header = kit.header
        self.delay = delay
        self.runs = 0

    def run(self, harness, requests):
        results = []
        for request in requests:
            assert isinstance(request, SwitchRequest)
            slew = request.ramp_rise * (self.header.slew_upper_rise - self.header.slew_lower_rise) \
                / self.header.slew_derate
            load = request.loads[request.output]
            scale = 1.2 / request.vdd
            result = {}
            for input_edge, output_edge in zip(("rise", "fall"), request.senses):
                delay = self.delay(slew, load, request.levels) * scale
                result[input_edge] = {"edge": output_edge, "delay": delay,
                                      "transition": 1e-11 + 1e4 * load * scale, "energy": 1e-15}
            results.append(result)
            self.runs += 1
        return results


def flow_for(cell, delay, **changes):
    kit = get_kit("sky130_fd_sc_hd")
    settings = dataclasses.replace(IndexSettings(), **changes)
    runner = AnalyticRunner(kit, delay)
    flow = CellFlow(kit, cell, POINTS, settings, runner)
    flow.find_max_load()
    flow.find_slew_axis()
    flow.select()
    flow.refine()
    return flow


def bilinear_delay(slew, load, levels):
    return 2e-11 + 0.3 * slew + 4e3 * load + 1e13 * slew * load


def test_bilinear_cell_needs_no_point():
    flow = flow_for(BUFFER, bilinear_delay)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) == 7
    assert len(flow.loads[arc]) == 7
    assert flow.missed == []


def test_bend_gains_slew_points_where_it_lies():
    bend = 3e-10

    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + 0.5 * abs(slew - bend)

    flow = flow_for(BUFFER, delay)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) > 7
    assert len(flow.loads[arc]) == 7

    # the points added lie in the interval that held the bend
    initial = [5e-12 * (flow.slews[arc][-1] / 5e-12) ** (step / 6) for step in range(7)]
    added = [slew for slew in flow.slews[arc] if min(abs(slew - point) / point for point in initial) > 1e-3]
    assert added
    lower = max(point for point in initial if point < bend)
    upper = min(point for point in initial if point > bend)
    assert all(lower < slew < upper for slew in added)


def test_step_that_no_index_can_follow_is_listed():
    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + (5e-11 if slew > 3.3e-10 else 0.0)

    flow = flow_for(BUFFER, delay, passes=2)
    assert len(flow.missed) == 1
    name, text = flow.missed[0]
    assert name == "A to X"
    assert "between grid points" in text


def test_axis_limit_is_kept():
    def delay(slew, load, levels):
        return 2e-11 + 4e3 * load + 1e-10 * math.sin(slew / 2e-11)

    flow = flow_for(BUFFER, delay, passes=4, max_points=9)
    arc = flow.arcs[0]
    assert len(flow.slews[arc]) <= 9
    assert len(flow.loads[arc]) <= 9
    assert flow.missed


@pytest.mark.parametrize("small, large", [("B1", "B2"), ("B2", "B1")])
def test_winning_states_are_run_and_the_slowest_is_written(small, large):
    # one side state is slower at small input slews, another at large ones,
    # and the third is never slowest
    def delay(slew, load, levels):
        base = 3e-11 + 0.3 * slew + 4e3 * load
        if set(levels) != {"A2", "B1", "B2"}:
            return base
        if levels[small] == 1 and slew < 5e-10:
            return base + 2e-12
        if levels[large] == 1 and slew >= 5e-10:
            return base + 3e-12
        return base

    flow = flow_for(A22OI, delay)
    arc = next(arc for arc in flow.arcs if arc.input == "A1")
    chosen = [arc.states[state].state.as_dict() for state in flow.selection[(POINTS[0], arc)]]
    assert sorted((levels[small], levels[large]) for levels in chosen) == [(0, 1), (1, 0)]

    # every entry carries the slowest state run there
    slews, loads = flow.slews[arc], flow.loads[arc]
    table = flow.table(POINTS[0], arc, "delay", "fall")
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            extra = 2e-12 if slew < 5e-10 else 3e-12
            expected = (3e-11 + 0.3 * slew + 4e3 * load + extra) * 1.2 / 1.8
            assert table[row][column] == pytest.approx(expected, rel=1e-12)
