# ----------------------------------------------------------------------------
# tables.py
# Table fill at every point, pin capacitance and leakage
# ----------------------------------------------------------------------------

import itertools

import numpy as np

from dovet.characterise import three_state
from dovet.characterise.arcs import EDGES
from dovet.errors import CharacterisationError
from dovet.characterise.logic import SideState
from dovet.characterise.runs import StateRuns
from dovet.characterise.worker import LeakageRequest, SwitchRequest


class TableFill:
    """Every grid entry at every point, with the states each entry takes."""

    def __init__(self, runs: StateRuns, arcs: list, points: list):
        self.runs = runs
        self.arcs = arcs
        self.points = list(points)
        self.settings = runs.settings
        self.cell = runs.cell

    def run(self) -> None:
        """Screen every point that refinement did not, then run each entry's covering states."""
        runs = self.runs
        runs.screen([point for point in self.points if point not in runs.screened], self.arcs)
        runs.simulate([item for point in self.points for arc in self.arcs
                       for item in runs.items(point, arc, runs.grid(arc))])

    def tables(self, point, arc) -> tuple[dict, dict]:
        """Liberty tables of an arc at a point, and the labels of the states run per edge."""
        tables, run = self.runs.arc_tables(point, arc)
        labels = {edge: [arc.states[state].state.label() for state in sorted(run[edge])] for edge in EDGES}
        return tables, labels

    def slew_reach(self, point) -> dict:
        """Largest output slew of every arc at a point, against its slew axis end."""
        reach = {}
        for arc in self.arcs:
            tables, _ = self.runs.arc_tables(point, arc)
            largest = max(float(np.max(tables[f"{edge}_transition"])) for edge in EDGES)
            reach[arc] = (largest, self.runs.slews[arc][-1])
        return reach

    # ------------------------------------------------------------------------
    # Capacitance and leakage
    # ------------------------------------------------------------------------

    def output_capacitance_requests(self, point) -> list:
        """(key, request) of every run that charges a three-state output with its driver disabled.

        The hold element drives the output through the swing with no load on
        it; the states are every input state that disables the output.
        """
        runs = self.runs
        settings = self.settings
        ramp_rise, ramp_fall = runs.ramps(settings.capacitance_slew)
        items = []
        for output in self.cell.outputs:
            expression = three_state.three_state_expression(output)
            if expression is None:
                continue
            loads = dict.fromkeys(runs.output_names, settings.first_load)
            loads[output.name] = 0.0
            for levels in three_state.disabled_states(expression, self.cell.inputs):
                label = SideState(tuple(levels.items())).label()
                for edge in EDGES:
                    request = SwitchRequest(
                        context=f"{self.cell.name} pin {output.name} capacitance with {label} at {point.label()}",
                        kind=three_state.OUTPUT_CAPACITANCE, temperature=point.temperature, vdd=point.vdd,
                        pin=output.name, output=output.name, senses=EDGES, ramp_rise=ramp_rise, ramp_fall=ramp_fall,
                        window=runs.window(point, settings.capacitance_slew, settings.capacitance_load),
                        edges=runs.edges, levels=levels, loads=loads, supplies=runs.supplies(point.section),
                        input_edges=(edge,), hold_conductance=three_state.HOLD_CONDUCTANCE,
                        transition=runs.expected_transition(point, settings.capacitance_load))
                    items.append((("capacitance", point, output.name, None, label, edge), request))
        return items

    def pins(self) -> tuple[dict, dict]:
        """Capacitance (rise, fall) per point and pin, and leakage per point and input state.

        Both kinds of run go to the workers together, so neither waits for the other.
        A three-state output's capacitance is taken with its driver disabled.
        """
        runs = self.runs
        settings = self.settings
        inputs = self.cell.inputs
        loads = {pin.name: settings.first_load for pin in self.cell.outputs}
        groups: dict = {}
        for point in self.points:
            group = groups.setdefault(point.section, [])
            for pin in inputs:
                arcs = [arc for arc in self.arcs if arc.input == pin]
                if not arcs:
                    raise CharacterisationError(f"{self.cell.name}: input {pin} drives no arc")
                for arc in arcs:
                    for state in range(len(arc.states)):
                        for edge in arc.input_edges(state):
                            request = runs.switch_request(point, arc, state, settings.capacitance_slew,
                                                          settings.capacitance_load, kind="capacitance",
                                                          input_edges=(edge,))
                            group.append((("capacitance", point, pin, arc, state, edge), request))
            group += self.output_capacitance_requests(point)
            supplies = tuple(runs.harness(point.section).supplies())
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                levels = dict(zip(inputs, bits))
                when = "&".join(pin if bit else f"!{pin}" for pin, bit in levels.items())
                request = LeakageRequest(context=f"{self.cell.name} leakage {when} at {point.label()}",
                                         temperature=point.temperature, vdd=point.vdd, levels=levels,
                                         supplies=supplies, loads=loads)
                group.append((("leakage", point, when), request))
        results = runs.run_sections(groups)

        samples: dict = {}
        leakage = {}
        for key, result in results.items():
            if key[0] == "capacitance":
                edge = key[5]
                samples.setdefault((key[1], key[2], edge), []).append(result[edge]["capacitance"])
            else:
                leakage[key[1:]] = result["power"]
        capacitance = {(point, pin): (float(np.mean(samples[(point, pin, "rise")])),
                                      float(np.mean(samples[(point, pin, "fall")])))
                       for point, pin, edge in samples if edge == "rise"}
        return capacitance, leakage
