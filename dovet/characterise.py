# ----------------------------------------------------------------------------
# characterise.py
# Index set-up, side states and tables of one cell
# ----------------------------------------------------------------------------

import itertools
import logging
from dataclasses import dataclass, field

import numpy as np

from dovet.decks import Harness, input_source
from dovet.errors import CharacterisationError
from dovet.interpolate import bilinear, linear
from dovet.kits.base import CellInfo, Kit
from dovet.logic import arc_sense, parse_function, sensitising_states
from dovet.points import Point
from dovet.states import select_states, slowest
from dovet.worker import Edges, LeakageRequest, SwitchRequest

log = logging.getLogger("dovet")

EDGES = ("rise", "fall")
PROBE_ENTRIES = "corners and centre"


@dataclass(frozen=True)
class IndexSettings:
    size:             int   = 7
    first_slew:       float = 5e-12
    first_load:       float = 0.5e-15
    slew_margin:      float = 1.1
    reference_slew:   float = 1e-10
    passes:           int   = 4
    max_points:       int   = 15
    refine_relative:  float = 0.025
    refine_absolute:  float = 1e-12
    arc_relative:     float = 0.05
    arc_absolute:     float = 2e-12
    capacitance_slew: float = 1e-10
    capacitance_load: float = 2e-15
    guess_slope:      float = 2e4          # output slew per load, s/F, before any run


@dataclass(frozen=True)
class Arc:
    input:  str
    output: str
    states: tuple

    @property
    def name(self) -> str:
        return f"{self.input} to {self.output}"

    @property
    def sense(self) -> str:
        return arc_sense(self.states)

    def output_edge(self, state_index: int, input_edge: str) -> str:
        positive = self.states[state_index].sense == "positive_unate"
        if positive:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class ArcTables:
    arc:        Arc
    slews:      list
    loads:      list
    tables:     dict                   # cell_rise, cell_fall, rise_transition, ...: array in SI units
    states:     dict                   # output edge: labels of the states run at the other entries
    refinement: dict = field(default_factory=dict)


@dataclass
class CellModel:
    cell:            CellInfo
    point:           Point
    arcs:            list
    capacitance:     dict              # pin: (rise, fall) in farad
    leakage:         dict              # when string: watt
    max_capacitance: dict              # output pin: farad
    missed:          list              # (arc name, error text)


def canonical(value: float) -> float:
    return float(f"{value:.6e}")


def midpoint(axis: list, position: int) -> float:
    return canonical(np.sqrt(axis[position] * axis[position + 1]))


def geometric(first: float, last: float, count: int) -> list[float]:
    return [canonical(value) for value in np.geomspace(first, last, count)]


# ----------------------------------------------------------------------------
# Cell flow
# ----------------------------------------------------------------------------

class CellFlow:
    """Characterises one cell at every point of a sweep with one index per arc."""

    def __init__(self, kit: Kit, cell: CellInfo, points: list[Point], settings: IndexSettings,
                 runner, typical_section: str = "tt", options: tuple = ()):
        self.kit = kit
        self.cell = cell
        self.points = list(points)
        self.settings = settings
        self.runner = runner
        self.header = kit.header
        self.typical_section = typical_section
        self.options = tuple(options)
        self.nominal = Point(typical_section, self.header.nom_temperature, self.header.nom_voltage)
        self.edges = Edges(self.header.input_threshold_rise, self.header.input_threshold_fall,
                           self.header.output_threshold_rise, self.header.output_threshold_fall,
                           self.header.slew_lower_rise, self.header.slew_upper_rise,
                           self.header.slew_lower_fall, self.header.slew_upper_fall,
                           self.header.slew_derate)
        self.arcs = self._arcs()
        self.results: dict = {}
        self.slope: dict = {}
        self.max_capacitance: dict = {}
        self.slews: dict = {}
        self.loads: dict = {}
        self.selection: dict = {}
        self.refinement: dict = {}
        self.missed: list = []
        self.fastest = self.slowest = None
        self.runs = 0

    # ------------------------------------------------------------------------
    # Arcs and side states
    # ------------------------------------------------------------------------

    def _arcs(self) -> list[Arc]:
        arcs = []
        inputs = self.cell.inputs
        for output in self.cell.outputs:
            if not output.function:
                raise CharacterisationError(f"{self.cell.name}: output {output.name} has no function")
            function = parse_function(output.function)
            for pin in inputs:
                if pin not in function.variables:
                    continue
                states = tuple(sensitising_states(function, inputs, pin))
                if not states:
                    continue
                arc = Arc(pin, output.name, states)
                if arc.sense == "non_unate":
                    raise CharacterisationError(f"{self.cell.name}: arc {arc.name} is binate, "
                                                "which this bench does not write yet")
                arcs.append(arc)
        if not arcs:
            raise CharacterisationError(f"{self.cell.name}: no sensitisable arc")
        return arcs

    def context(self, point: Point, arc: Arc, state: int, slew: float, load: float) -> str:
        return (f"{self.cell.name} arc {arc.name} state {arc.states[state].state.label()} "
                f"slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF at {point.label()}")

    # ------------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------------

    def window(self, point: Point, slew: float, load: float) -> float:
        slope = self.slope.get(point, self.settings.guess_slope)
        ramp = max(self.header.ramp_time(slew, edge) for edge in EDGES)
        return 2e-11 + ramp + 6.0 * slope * load

    def switch_request(self, point: Point, arc: Arc, state: int, slew: float, load: float,
                       kind: str = "delay") -> SwitchRequest:
        levels = arc.states[state].state.as_dict()
        loads = {pin.name: self.settings.first_load for pin in self.cell.outputs}
        loads[arc.output] = load
        senses = tuple(arc.output_edge(state, edge) for edge in EDGES)
        harness = self.harness(point.section, "delay")
        return SwitchRequest(
            context=self.context(point, arc, state, slew, load), kind=kind,
            temperature=point.temperature, vdd=point.vdd, pin=arc.input, output=arc.output,
            senses=senses, ramp_rise=self.header.ramp_time(slew, "rise"),
            ramp_fall=self.header.ramp_time(slew, "fall"), window=self.window(point, slew, load),
            edges=self.edges, levels=levels, loads=loads, supplies=tuple(harness.supplies()))

    def harness(self, section: str, template: str) -> Harness:
        return Harness(self.kit, self.cell, section, template, self.options)

    def simulate(self, items) -> None:
        """Run every (point, arc, state, slew, load) not yet measured."""
        pending = {}
        for point, arc, state, slew, load in items:
            key = (point, arc, state, canonical(slew), canonical(load))
            if key in self.results or key in pending:
                continue
            pending[key] = self.switch_request(point, arc, state, key[3], key[4])
        by_section: dict = {}
        for key, request in pending.items():
            by_section.setdefault(key[0].section, []).append((key, request))
        for section, group in by_section.items():
            harness = self.harness(section, "delay")
            log.info("%s: %d runs at %s", self.cell.name, len(group), section)
            results = self.runner.run(harness, [request for _, request in group])
            for (key, _), result in zip(group, results):
                self.results[key] = result
            self.runs += len(group)

    def result(self, point, arc, state, slew, load) -> dict:
        return self.results[(point, arc, state, canonical(slew), canonical(load))]

    def edge_result(self, point, arc, state, slew, load, output_edge) -> dict:
        """Figures of the input edge that moves the output the given way."""
        for input_edge in EDGES:
            if arc.output_edge(state, input_edge) == output_edge:
                return self.result(point, arc, state, slew, load)[input_edge]
        raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no {output_edge} output edge")

    # ------------------------------------------------------------------------
    # Index set-up
    # ------------------------------------------------------------------------

    def find_max_load(self) -> None:
        """Load at which the output slew reaches default_max_transition at the nominal point."""
        limit = self.header.default_max_transition
        slew = self.settings.reference_slew
        pairs = [(arc, state) for arc in self.arcs for state in range(len(arc.states))]
        history = {pair: [] for pair in pairs}

        self.simulate([(self.nominal, arc, state, slew, load)
                       for arc, state in pairs for load in (20e-15, 100e-15)])
        for arc, state in pairs:
            for load in (20e-15, 100e-15):
                history[(arc, state)].append((load, self._worst_slew(self.nominal, arc, state, slew, load)))

        found = {}
        for _ in range(5):
            targets = {}
            for pair, samples in history.items():
                if pair in found:
                    continue
                (load_a, slew_a), (load_b, slew_b) = samples[-2], samples[-1]
                if abs(slew_b - limit) <= 0.01 * limit:
                    found[pair] = load_b
                    continue
                gradient = (slew_b - slew_a) / (load_b - load_a)
                if not gradient > 0.0:
                    raise CharacterisationError(f"{self.cell.name} arc {pair[0].name}: output slew does not "
                                                f"grow with load ({samples})")
                targets[pair] = canonical(load_b + (limit - slew_b) / gradient)
                if targets[pair] <= 0.0:
                    raise CharacterisationError(f"{self.cell.name} arc {pair[0].name}: no positive load "
                                                f"reaches {limit * 1e12:.4g} ps")
            if not targets:
                break
            self.simulate([(self.nominal, arc, state, slew, load) for (arc, state), load in targets.items()])
            for pair, load in targets.items():
                history[pair].append((load, self._worst_slew(self.nominal, *pair, slew, load)))
        missing = [pair for pair in pairs if pair not in found]
        if missing:
            arc, state = missing[0]
            raise CharacterisationError(f"{self.cell.name} arc {arc.name} state {arc.states[state].state.label()}: "
                                        f"search for the maximum load did not converge: {history[missing[0]]}")

        for output in self.cell.outputs:
            loads = [load for (arc, _), load in found.items() if arc.output == output.name]
            self.max_capacitance[output.name] = min(loads)

    def _worst_slew(self, point, arc, state, slew, load) -> float:
        result = self.result(point, arc, state, slew, load)
        return max(result[edge]["transition"] for edge in EDGES)

    def find_slew_axis(self) -> None:
        """Largest output slew at every point; the slowest point sets the slew axis."""
        slew = self.header.default_max_transition
        items = [(point, arc, state, slew, self.max_capacitance[arc.output])
                 for point in self.points for arc in self.arcs for state in range(len(arc.states))]
        self.simulate(items)
        largest = {}
        for point, arc, state, _, load in items:
            largest[point] = max(largest.get(point, 0.0), self._worst_slew(point, arc, state, slew, load))
        for point, value in largest.items():
            self.slope[point] = value / min(self.max_capacitance.values())
        ordered = sorted(largest, key=lambda point: (largest[point], point))
        self.fastest, self.slowest = ordered[0], ordered[-1]
        self.largest_slew = largest
        # The slew axis ends just past default_max_transition. Carrying it past the
        # slowest point's largest output slew (10 ns on sky130 at -40 C, 1.20 V)
        # made delays change sign between grid points at 1.80 V, and no index
        # of 15 points held 5 % or 2 ps there.
        top = self.settings.slew_margin * self.header.default_max_transition
        for arc in self.arcs:
            self.slews[arc] = geometric(self.settings.first_slew, top, self.settings.size)
            self.loads[arc] = geometric(self.settings.first_load, self.max_capacitance[arc.output],
                                        self.settings.size)

    # ------------------------------------------------------------------------
    # Side-state selection
    # ------------------------------------------------------------------------

    def probe_entries(self, arc: Arc) -> list[tuple[float, float]]:
        slews, loads = self.slews[arc], self.loads[arc]
        last = len(slews) - 1
        middle = last // 2
        return [(slews[0], loads[0]), (slews[0], loads[last]), (slews[last], loads[0]),
                (slews[last], loads[last]), (slews[middle], loads[middle])]

    def select(self) -> None:
        items = [(point, arc, state, slew, load) for point in self.points for arc in self.arcs
                 for state in range(len(arc.states)) for slew, load in self.probe_entries(arc)]
        self.simulate(items)
        for point in self.points:
            for arc in self.arcs:
                chosen = set()
                for edge in EDGES:
                    probes = {state: [self.edge_result(point, arc, state, slew, load, edge)["delay"]
                                      for slew, load in self.probe_entries(arc)]
                              for state in range(len(arc.states))}
                    chosen.update(select_states(probes).states)
                self.selection[(point, arc)] = tuple(sorted(chosen))
                log.info("%s: %s at %s runs %d of %d states", self.cell.name, arc.name, point.name,
                         len(chosen), len(arc.states))

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------

    def entry(self, point: Point, arc: Arc, slew: float, load: float, edge: str, figure: str) -> float:
        """One figure at one entry over the states run there.

        Delay and slew are each the largest over those states, so that a change
        of slowest state between entries leaves no step in the slew table. The
        energy is that of the state with the largest delay.
        """
        states = self.selection[(point, arc)]
        results = {state: self.edge_result(point, arc, state, slew, load, edge) for state in states}
        if figure in ("delay", "transition"):
            return max(result[figure] for result in results.values())
        return results[slowest({state: result["delay"] for state, result in results.items()})][figure]

    def grid_items(self, point: Point, arc: Arc, slews=None, loads=None):
        slews = self.slews[arc] if slews is None else slews
        loads = self.loads[arc] if loads is None else loads
        return [(point, arc, state, slew, load) for state in self.selection[(point, arc)]
                for slew in slews for load in loads]

    def table(self, point: Point, arc: Arc, figure: str, edge: str, slews=None, loads=None) -> np.ndarray:
        slews = self.slews[arc] if slews is None else slews
        loads = self.loads[arc] if loads is None else loads
        values = np.empty((len(slews), len(loads)))
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                values[row, column] = self.entry(point, arc, slew, load, edge, figure)
        return values

    # ------------------------------------------------------------------------
    # Refinement at the fastest and slowest points
    # ------------------------------------------------------------------------

    def refine(self) -> None:
        settings = self.settings
        extremes = [self.fastest] if self.fastest == self.slowest else [self.fastest, self.slowest]
        arc_slews = self.slews
        checked: dict = {}
        for round_number in range(settings.passes + 1):
            items = []
            open_cells = {}
            for arc in self.arcs:
                slews, loads = arc_slews[arc], self.loads[arc]
                cells = [(row, column) for row in range(len(slews) - 1) for column in range(len(loads) - 1)
                         if (arc, slews[row], slews[row + 1], loads[column], loads[column + 1]) not in checked]
                open_cells[arc] = cells
                for point in extremes:
                    items += self.grid_items(point, arc, slews, loads)
                    for row, column in cells:
                        middle = (midpoint(slews, row), midpoint(loads, column))
                        items += [(point, arc, state, *middle) for state in self.selection[(point, arc)]]
            self.simulate(items)

            # centre of every open cell
            failing = {}
            for arc in self.arcs:
                slews, loads = arc_slews[arc], self.loads[arc]
                for row, column in open_cells[arc]:
                    key = (arc, slews[row], slews[row + 1], loads[column], loads[column + 1])
                    error = self._midpoint_error(extremes, arc, slews, loads, row, column)
                    checked[key] = error
                    if error[0] > 1.0:
                        failing.setdefault(arc, []).append((row, column, error))

            # edge midpoints of failing cells tell which axis is short of points
            edge_items = []
            for arc, cells in failing.items():
                slews, loads = arc_slews[arc], self.loads[arc]
                for row, column, _ in cells:
                    for point in extremes:
                        for slew, load in self._edge_points(slews, loads, row, column):
                            edge_items += [(point, arc, state, slew, load) for state in self.selection[(point, arc)]]
            self.simulate(edge_items)

            # split every interval whose edges miss; a cell that misses only at its
            # centre splits both of its intervals
            grew = False
            for arc, cells in failing.items():
                slews, loads = arc_slews[arc], self.loads[arc]
                if round_number == settings.passes:
                    self._judge_final(arc, max((error for _, _, error in cells), key=lambda error: error[0]))
                    continue
                split_slews, split_loads = {}, {}
                for row, column, _ in cells:
                    slew_error = self._edge_error(extremes, arc, slews, loads, row, column, "slew")
                    load_error = self._edge_error(extremes, arc, slews, loads, row, column, "load")
                    if slew_error <= 1.0 and load_error <= 1.0:
                        slew_error = load_error = self._midpoint_error(extremes, arc, slews, loads, row, column)[0]
                    if slew_error > 1.0:
                        split_slews[row] = max(split_slews.get(row, 0.0), slew_error)
                    if load_error > 1.0:
                        split_loads[column] = max(split_loads.get(column, 0.0), load_error)

                # worst intervals first, up to the axis limit
                room = settings.max_points - len(slews)
                split_slews = sorted(split_slews, key=split_slews.get, reverse=True)[:max(room, 0)]
                room = settings.max_points - len(loads)
                split_loads = sorted(split_loads, key=split_loads.get, reverse=True)[:max(room, 0)]
                if not split_slews and not split_loads:
                    self._judge_final(arc, max((error for _, _, error in cells), key=lambda error: error[0]))
                    continue
                for row in sorted(split_slews, reverse=True):
                    slews.insert(row + 1, midpoint(slews, row))
                for column in sorted(split_loads, reverse=True):
                    loads.insert(column + 1, midpoint(loads, column))
                grew = True
            if not grew:
                break

        for arc in self.arcs:
            errors = [value for key, value in checked.items() if key[0] == arc]
            largest = max(errors, key=lambda error: error[0])
            self.refinement[arc] = {"cells_checked": len(errors), "worst": largest,
                                    "slew_points": len(self.slews[arc]), "load_points": len(self.loads[arc])}

    def _edge_points(self, slews, loads, row, column):
        middle_slew, middle_load = midpoint(slews, row), midpoint(loads, column)
        return [(middle_slew, loads[column]), (middle_slew, loads[column + 1]),
                (slews[row], middle_load), (slews[row + 1], middle_load)]

    def _edge_error(self, extremes, arc, slews, loads, row, column, axis) -> float:
        """Worst error of linear interpolation along one axis on a cell's edges."""
        worst = 0.0
        points = self._edge_points(slews, loads, row, column)
        pairs = points[:2] if axis == "slew" else points[2:]
        for point in extremes:
            for edge in EDGES:
                for figure in ("delay", "transition"):
                    for slew, load in pairs:
                        if axis == "slew":
                            ends = [(slews[row], load), (slews[row + 1], load)]
                            position, index = slew, slews[row:row + 2]
                        else:
                            ends = [(slew, loads[column]), (slew, loads[column + 1])]
                            position, index = load, loads[column:column + 2]
                        values = [self.entry(point, arc, *end, edge, figure) for end in ends]
                        guess = linear(index, values, position)
                        actual = self.entry(point, arc, slew, load, edge, figure)
                        allowed = max(self.settings.refine_relative * abs(actual), self.settings.refine_absolute)
                        worst = max(worst, abs(guess - actual) / allowed)
        return worst

    def _midpoint_error(self, extremes, arc, slews, loads, row, column):
        """Worst midpoint error of a table cell, as a multiple of half the arc bound."""
        settings = self.settings
        middle = (midpoint(slews, row), midpoint(loads, column))
        corners_slew = slews[row:row + 2]
        corners_load = loads[column:column + 2]
        worst = (0.0, "", None, 0.0, 0.0)
        for point in extremes:
            for edge in EDGES:
                for figure, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
                    grid = self.table(point, arc, figure, edge, corners_slew, corners_load)
                    guess = bilinear(corners_slew, corners_load, grid, *middle)
                    actual = self.entry(point, arc, *middle, edge, figure)
                    allowed = max(settings.refine_relative * abs(actual), settings.refine_absolute)
                    ratio = abs(guess - actual) / allowed
                    if ratio > worst[0]:
                        worst = (ratio, name, point.name, guess, actual)
        return worst

    def _judge_final(self, arc: Arc, error) -> None:
        _, name, point, guess, actual = error
        allowed = max(self.settings.arc_relative * abs(actual), self.settings.arc_absolute)
        if abs(guess - actual) > allowed:
            text = (f"{name} between grid points at {point}: interpolated {guess * 1e12:.4g} ps, "
                    f"simulated {actual * 1e12:.4g} ps ({(guess - actual) / actual:+.1%})")
            self.missed.append((arc.name, text))

    # ------------------------------------------------------------------------
    # Capacitance and leakage
    # ------------------------------------------------------------------------

    def capacitances(self) -> dict:
        settings = self.settings
        items = []
        for point in self.points:
            for pin in self.cell.inputs:
                arcs = [arc for arc in self.arcs if arc.input == pin]
                if not arcs:
                    raise CharacterisationError(f"{self.cell.name}: input {pin} drives no arc")
                for arc in arcs:
                    for state in range(len(arc.states)):
                        items.append((point, pin, arc, state))
        by_section: dict = {}
        for point, pin, arc, state in items:
            request = self.switch_request(point, arc, state, settings.capacitance_slew,
                                          settings.capacitance_load, kind="capacitance")
            by_section.setdefault(point.section, []).append(((point, pin), request))
        values: dict = {}
        for section, group in by_section.items():
            results = self.runner.run(self.harness(section, "capacitance"), [request for _, request in group])
            self.runs += len(group)
            for (key, _), result in zip(group, results):
                values.setdefault(key, []).append((result["rise"]["capacitance"], result["fall"]["capacitance"]))
        return {key: (float(np.mean([rise for rise, _ in samples])), float(np.mean([fall for _, fall in samples])))
                for key, samples in values.items()}

    def leakages(self) -> dict:
        inputs = self.cell.inputs
        harness_supplies = None
        by_section: dict = {}
        for point in self.points:
            harness = self.harness(point.section, "leakage")
            harness_supplies = tuple(harness.supplies())
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                levels = dict(zip(inputs, bits))
                when = "&".join(pin if bit else f"!{pin}" for pin, bit in levels.items())
                request = LeakageRequest(context=f"{self.cell.name} leakage {when} at {point.label()}",
                                         temperature=point.temperature, vdd=point.vdd, levels=levels,
                                         supplies=harness_supplies)
                by_section.setdefault(point.section, []).append(((point, when), request))
        values = {}
        for section, group in by_section.items():
            results = self.runner.run(self.harness(section, "leakage"), [request for _, request in group])
            self.runs += len(group)
            for (key, _), result in zip(group, results):
                values[key] = result["power"]
        return values

    # ------------------------------------------------------------------------
    # Whole flow
    # ------------------------------------------------------------------------

    def run(self) -> list[CellModel]:
        name = self.cell.name
        log.info("%s: maximum load at %s", name, self.nominal.label())
        self.find_max_load()
        log.info("%s: slew axis from %d points", name, len(self.points))
        self.find_slew_axis()
        log.info("%s: side states at five entries", name)
        self.select()
        log.info("%s: refinement at %s and %s", name, self.fastest.name, self.slowest.name)
        self.refine()
        log.info("%s: tables at every point", name)
        self.simulate([item for point in self.points for arc in self.arcs for item in self.grid_items(point, arc)])
        capacitance = self.capacitances()
        leakage = self.leakages()
        self.reach = self.slew_reach()

        left_out = {arc_name for arc_name, _ in self.missed}
        models = []
        for point in self.points:
            arcs = []
            for arc in self.arcs:
                if arc.name in left_out:
                    continue
                tables = {}
                states = {}
                for edge in EDGES:
                    tables[f"cell_{edge}"] = self.table(point, arc, "delay", edge)
                    tables[f"{edge}_transition"] = self.table(point, arc, "transition", edge)
                    tables[f"{edge}_power"] = self.table(point, arc, "energy", edge)
                    run = self.selection[(point, arc)]
                    states[edge] = [arc.states[state].state.label() for state in run]
                arcs.append(ArcTables(arc, list(self.slews[arc]), list(self.loads[arc]), tables, states,
                                      self.refinement.get(arc, {})))
            models.append(CellModel(
                cell=self.cell, point=point, arcs=arcs,
                capacitance={pin: capacitance[(point, pin)] for pin in self.cell.inputs},
                leakage={when: value for (where, when), value in leakage.items() if where == point},
                max_capacitance=dict(self.max_capacitance), missed=list(self.missed)))
        return models

    def slew_reach(self) -> dict:
        """Largest output slew of every arc at the slowest point, against its slew axis end."""
        reach = {}
        for arc in self.arcs:
            largest = max(float(np.max(self.table(self.slowest, arc, "transition", edge))) for edge in EDGES)
            reach[arc] = (largest, self.slews[arc][-1])
        return reach
