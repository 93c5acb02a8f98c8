# ----------------------------------------------------------------------------
# runs.py
# Switching runs of one cell and the side states of each entry
# ----------------------------------------------------------------------------

import functools
import logging
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dovet.arcs import EDGES, Arc, header_edges
from dovet.decks import Harness
from dovet.errors import CharacterisationError
from dovet.points import Point
from dovet.states import slowest
from dovet.worker import SwitchRequest

log = logging.getLogger("dovet")

SCREEN_RELATIVE   = 0.02      # a state this close to the slowest at a probe entry runs at every entry
SCREEN_ABSOLUTE   = 1e-12
WINDOW_LOAD_FLOOR = 2e-15     # farads


@functools.lru_cache(maxsize=4096)
def canonical(value: float) -> float:
    return float(f"{value:.6e}")


def screened(values: dict) -> set:
    """States whose delay or slew is within SCREEN_RELATIVE (or SCREEN_ABSOLUTE) of the largest."""
    largest = values[slowest(values)]
    margin = max(SCREEN_RELATIVE * abs(largest), SCREEN_ABSOLUTE)
    return {state for state, value in values.items() if largest - value <= margin}


def probe_positions(slews: list, loads: list) -> list[tuple[float, float]]:
    """First, middle and last slew by first, middle and last load."""
    def picks(axis):
        return sorted({axis[0], axis[len(axis) // 2], axis[-1]})
    return [(canonical(slew), canonical(load)) for slew in picks(slews) for load in picks(loads)]


class StateRuns:
    """Results of every run of a cell, and which side states each entry takes.

    A run is one input edge, the one whose output edge it serves. At every
    point every state runs at the nine probe entries of each arc, and at the
    index points also at the cell centres that refinement judges. Every other
    entry of a point runs, for each output edge, the states whose delay or
    output slew came within 2 % or 1 ps of the largest at one of those
    entries of that point and edge.
    """

    def __init__(self, kit, cell, settings, runner, options: tuple = ()):
        self.kit = kit
        self.cell = cell
        self.settings = settings
        self.runner = runner
        self.options = tuple(options)
        self.header = kit.header
        self.edges = header_edges(self.header)
        self.results: dict = {}                   # (point, arc, state, slew, load): {input edge: figures}
        self.slope: dict = {}
        self.runs = 0
        self.edge_runs = dict.fromkeys(EDGES, 0)  # runs by the output edge they serve
        self.slews: dict = {}
        self.loads: dict = {}
        self.index_points: tuple = ()
        self.probes: dict = {}                    # arc: positions where every state runs at every point
        self.centres: dict = {}                   # (point, arc): judged cell centres, every state
        self.screens: dict = {}                   # (point, arc, output edge): states of the other entries
        self.harnesses: dict = {}
        self.parts: dict = {}                     # (arc, state): label, side levels, output senses
        self.labels: dict = {}                    # point: label
        self.section_supplies: dict = {}          # section: (supply pin, level)
        self.slew_ramps: dict = {}                # slew: full ramps of the rise and the fall
        self.output_names = [pin.name for pin in cell.outputs]

    # ------------------------------------------------------------------------
    # Requests
    # ------------------------------------------------------------------------

    def harness(self, section: str) -> Harness:
        # one harness a section, so that its fixed deck parts are worked out once
        if section not in self.harnesses:
            self.harnesses[section] = Harness(self.kit, self.cell, section, self.options)
        return self.harnesses[section]

    def context(self, point: Point, arc: Arc, state: int, slew: float, load: float) -> str:
        return (f"{self.cell.name} arc {arc.name} state {self.state_parts(arc, state)[0]} "
                f"slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF at {self.point_label(point)}")

    # A sweep builds every request again to look it up in the cache, so the
    # parts that stay fixed for a state, a point or a section are kept.
    def state_parts(self, arc: Arc, state: int) -> tuple:
        """Label, side levels and output senses of a state."""
        key = (arc, state)
        if key not in self.parts:
            side = arc.states[state].state
            self.parts[key] = (side.label(), side.as_dict(), tuple(arc.output_edge(state, edge) for edge in EDGES))
        return self.parts[key]

    def point_label(self, point: Point) -> str:
        if point not in self.labels:
            self.labels[point] = point.label()
        return self.labels[point]

    def supplies(self, section: str) -> tuple:
        if section not in self.section_supplies:
            self.section_supplies[section] = tuple(self.harness(section).supplies())
        return self.section_supplies[section]

    def ramps(self, slew: float) -> tuple[float, float]:
        if slew not in self.slew_ramps:
            self.slew_ramps[slew] = (self.header.ramp_time(slew, "rise"), self.header.ramp_time(slew, "fall"))
        return self.slew_ramps[slew]

    def window(self, point: Point, slew: float, load: float) -> float:
        # below a few femtofarads the cell's own output capacitance sets the
        # settling time, and a window scaled by the load alone was run twice
        slope = self.slope.get(point, self.settings.guess_slope)
        ramp = max(self.ramps(slew))
        return 2e-11 + ramp + 6.0 * slope * max(load, WINDOW_LOAD_FLOOR)

    def switch_request(self, point: Point, arc: Arc, state: int, slew: float, load: float,
                       kind: str = "delay", input_edges: tuple = EDGES) -> SwitchRequest:
        _, levels, senses = self.state_parts(arc, state)
        loads = dict.fromkeys(self.output_names, self.settings.first_load)
        loads[arc.output] = load
        ramp_rise, ramp_fall = self.ramps(slew)
        return SwitchRequest(
            context=self.context(point, arc, state, slew, load), kind=kind,
            temperature=point.temperature, vdd=point.vdd, pin=arc.input, output=arc.output,
            senses=senses, ramp_rise=ramp_rise, ramp_fall=ramp_fall, window=self.window(point, slew, load),
            edges=self.edges, levels=dict(levels), loads=loads, supplies=self.supplies(point.section),
            input_edges=tuple(input_edges))

    def input_edge(self, arc: Arc, state: int, output_edge: str) -> str:
        for edge in EDGES:
            if arc.output_edge(state, edge) == output_edge:
                return edge
        raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no {output_edge} output edge")

    def simulate(self, items) -> None:
        """Run every item not yet measured.

        An item (point, arc, state, slew, load, output edge) runs the one input
        edge that serves that output edge; an item without the output edge runs
        both input edges, each as a run of its own.
        """
        pending = {}
        for item in items:
            point, arc, state, slew, load = item[:5]
            key = (point, arc, state, canonical(slew), canonical(load))
            wanted = [self.input_edge(arc, state, item[5])] if len(item) > 5 else list(EDGES)
            for input_edge in wanted:
                if input_edge in self.results.get(key, {}) or (key, input_edge) in pending:
                    continue
                pending[(key, input_edge)] = self.switch_request(point, arc, state, key[3], key[4],
                                                                 input_edges=(input_edge,))
        groups: dict = {}
        for (key, input_edge), request in pending.items():
            groups.setdefault(key[0].section, []).append(((key, input_edge), request))
        for (key, input_edge), result in self.run_sections(groups).items():
            self.results.setdefault(key, {})[input_edge] = result[input_edge]
            point, arc, state = key[:3]
            self.edge_runs[arc.output_edge(state, input_edge)] += 1

    def run_sections(self, groups: dict) -> dict:
        """Results of (key, request) lists keyed by model section, all sections at once."""
        def one(section):
            log.info("%s: %d runs at %s", self.cell.name, len(groups[section]), section)
            return section, self.runner.run(self.harness(section), [request for _, request in groups[section]])

        if not groups:
            return {}
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            answers = dict(pool.map(one, list(groups)))
        results = {}
        for section, group in groups.items():
            for (key, _), result in zip(group, answers[section]):
                results[key] = result
            self.runs += len(group)
        return results

    def result(self, point, arc, state, slew, load) -> dict:
        return self.results[(point, arc, state, canonical(slew), canonical(load))]

    def edge_result(self, point, arc, state, slew, load, output_edge) -> dict:
        """Figures of the input edge that moves the output the given way."""
        return self.result(point, arc, state, slew, load)[self.input_edge(arc, state, output_edge)]

    def worst_slew(self, point, arc, state, slew, load) -> float:
        result = self.result(point, arc, state, slew, load)
        return max(result[edge]["transition"] for edge in EDGES)

    # ------------------------------------------------------------------------
    # States of each entry
    # ------------------------------------------------------------------------

    def set_probes(self, arc: Arc) -> None:
        """Probe entries from the arc's axes as they stand; refinement only adds points."""
        self.probes[arc] = probe_positions(self.slews[arc], self.loads[arc])

    def every_state_at(self, point: Point, arc: Arc, position: tuple) -> None:
        """A cell centre that refinement judges, run in every state."""
        self.centres.setdefault((point, arc), set()).add((canonical(position[0]), canonical(position[1])))

    def states(self, point: Point, arc: Arc, slew: float, load: float, edge: str) -> tuple:
        """States that an entry runs for one output edge."""
        position = (canonical(slew), canonical(load))
        if arc not in self.probes:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no probe entries are set")
        if position in self.probes[arc] or position in self.centres.get((point, arc), ()):
            return tuple(range(len(arc.states)))
        key = (point, arc, edge)
        if key not in self.screens:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no states were screened for the "
                                        f"{edge} output at {point.name}")
        if not self.screens[key]:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: the {edge} output has no states "
                                        f"at {point.name}")
        return self.screens[key]

    def figures_at(self, point: Point, arc: Arc, slew: float, load: float, edge: str, figure: str) -> dict:
        return {state: self.edge_result(point, arc, state, slew, load, edge)[figure]
                for state in range(len(arc.states))}

    def delays_at(self, point: Point, arc: Arc, slew: float, load: float, edge: str) -> dict:
        return self.figures_at(point, arc, slew, load, edge, "delay")

    def choose_screen(self, point: Point, arc: Arc) -> None:
        """States of the other entries of a point, per output edge.

        The probe entries screen, and at the index points so do the judged
        cell centres, which run every state as well: a state that is slowest
        only between grid entries would otherwise stay out of the grid and
        show up as an interpolation error that no added point can mend.
        """
        positions = list(self.probes[arc]) + sorted(self.centres.get((point, arc), ()))
        for edge in EDGES:
            chosen = set()
            for slew, load in positions:
                # the table takes the largest slew over the states run, so those near it stay too
                for figure in ("delay", "transition"):
                    chosen |= screened(self.figures_at(point, arc, slew, load, edge, figure))
            self.screens[(point, arc, edge)] = tuple(sorted(chosen))

    def screen(self, points, arcs) -> None:
        """Every state at the probe entries of each point, then the states of its other entries."""
        self.simulate([(point, arc, state, slew, load) for point in points for arc in arcs
                       for state in range(len(arc.states)) for slew, load in self.probes[arc]])
        for point in points:
            for arc in arcs:
                self.choose_screen(point, arc)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def entry(self, point: Point, arc: Arc, slew: float, load: float, edge: str, figure: str) -> float:
        """One figure at one position over the states run there.

        Delay and slew are each the largest over those states, so that a change
        of slowest state between entries leaves no step in the slew table. The
        energy is that of the state with the largest delay.
        """
        states = self.states(point, arc, slew, load, edge)
        results = {state: self.edge_result(point, arc, state, slew, load, edge) for state in states}
        if figure in ("delay", "transition"):
            return max(result[figure] for result in results.values())
        return results[slowest({state: result["delay"] for state, result in results.items()})][figure]

    def table(self, point: Point, arc: Arc, figure: str, edge: str, slews=None, loads=None) -> np.ndarray:
        slews = self.slews[arc] if slews is None else slews
        loads = self.loads[arc] if loads is None else loads
        values = np.empty((len(slews), len(loads)))
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                values[row, column] = self.entry(point, arc, slew, load, edge, figure)
        return values

    def arc_tables(self, point: Point, arc: Arc) -> tuple[dict, dict]:
        """Delay, slew and energy tables of both output edges in one pass over the grid.

        Every entry holds what entry() gives, and the states run are returned
        per output edge.
        """
        slews, loads = self.slews[arc], self.loads[arc]
        serves = {(state, edge): self.input_edge(arc, state, edge)
                  for state in range(len(arc.states)) for edge in EDGES}
        shape = (len(slews), len(loads))
        tables = {}
        for edge in EDGES:
            for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                tables[name] = np.empty(shape)
        run = {edge: set() for edge in EDGES}
        results = self.results
        for row, slew in enumerate(slews):
            slew = canonical(slew)
            for column, load in enumerate(loads):
                load = canonical(load)
                for edge in EDGES:
                    states = self.states(point, arc, slew, load, edge)
                    figures = [results[(point, arc, state, slew, load)][serves[(state, edge)]] for state in states]
                    delays = {state: figure["delay"] for state, figure in zip(states, figures)}
                    tables[f"cell_{edge}"][row, column] = max(delays.values())
                    tables[f"{edge}_transition"][row, column] = max(figure["transition"] for figure in figures)
                    tables[f"{edge}_power"][row, column] = figures[states.index(slowest(delays))]["energy"]
                    run[edge].update(states)
        return tables, run

    def items(self, point: Point, arc: Arc, positions) -> list:
        """Run items of the states each position takes, per output edge."""
        return [(point, arc, state, slew, load, edge) for slew, load in positions for edge in EDGES
                for state in self.states(point, arc, slew, load, edge)]

    def grid(self, arc: Arc) -> list:
        return [(slew, load) for slew in self.slews[arc] for load in self.loads[arc]]
