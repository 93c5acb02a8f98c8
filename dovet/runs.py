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
from dovet.states import slowest, tied_slowest
from dovet.worker import SwitchRequest

log = logging.getLogger("dovet")

NEAR_RELATIVE     = 0.10      # a state this close to the slowest at an index point is run elsewhere
NEAR_ABSOLUTE     = 2e-12
WINDOW_LOAD_FLOOR = 2e-15     # farads


@functools.lru_cache(maxsize=4096)
def canonical(value: float) -> float:
    return float(f"{value:.6e}")


def near_states(delays: dict) -> set:
    """States whose delay is within NEAR_RELATIVE (or NEAR_ABSOLUTE) of the largest."""
    largest = delays[slowest(delays)]
    margin = max(NEAR_RELATIVE * abs(largest), NEAR_ABSOLUTE)
    return {state for state, delay in delays.items() if largest - delay <= margin}


class StateRuns:
    """Results of every run of a cell, and which side states each entry takes.

    At an index point every state is run at every grid entry; a position
    between entries there, where refinement is judged, runs the states tied
    slowest at a corner of its table cell. At every other point an entry runs
    the states whose delay came within 10 % of the slowest at that entry at
    an index point.
    """

    def __init__(self, kit, cell, settings, runner, options: tuple = ()):
        self.kit = kit
        self.cell = cell
        self.settings = settings
        self.runner = runner
        self.options = tuple(options)
        self.header = kit.header
        self.edges = header_edges(self.header)
        self.results: dict = {}
        self.slope: dict = {}
        self.runs = 0
        self.slews: dict = {}
        self.loads: dict = {}
        self.index_points: tuple = ()
        self.between: dict = {}
        self.near: dict = {}
        self.harnesses: dict = {}

    # ------------------------------------------------------------------------
    # Requests
    # ------------------------------------------------------------------------

    def harness(self, section: str) -> Harness:
        # one harness a section, so that its fixed deck parts are worked out once
        if section not in self.harnesses:
            self.harnesses[section] = Harness(self.kit, self.cell, section, self.options)
        return self.harnesses[section]

    def context(self, point: Point, arc: Arc, state: int, slew: float, load: float) -> str:
        return (f"{self.cell.name} arc {arc.name} state {arc.states[state].state.label()} "
                f"slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF at {point.label()}")

    def window(self, point: Point, slew: float, load: float) -> float:
        # below a few femtofarads the cell's own output capacitance sets the
        # settling time, and a window scaled by the load alone was run twice
        slope = self.slope.get(point, self.settings.guess_slope)
        ramp = max(self.header.ramp_time(slew, edge) for edge in EDGES)
        return 2e-11 + ramp + 6.0 * slope * max(load, WINDOW_LOAD_FLOOR)

    def switch_request(self, point: Point, arc: Arc, state: int, slew: float, load: float,
                       kind: str = "delay") -> SwitchRequest:
        levels = arc.states[state].state.as_dict()
        loads = {pin.name: self.settings.first_load for pin in self.cell.outputs}
        loads[arc.output] = load
        senses = tuple(arc.output_edge(state, edge) for edge in EDGES)
        return SwitchRequest(
            context=self.context(point, arc, state, slew, load), kind=kind,
            temperature=point.temperature, vdd=point.vdd, pin=arc.input, output=arc.output,
            senses=senses, ramp_rise=self.header.ramp_time(slew, "rise"),
            ramp_fall=self.header.ramp_time(slew, "fall"), window=self.window(point, slew, load),
            edges=self.edges, levels=levels, loads=loads, supplies=tuple(self.harness(point.section).supplies()))

    def simulate(self, items) -> None:
        """Run every (point, arc, state, slew, load) not yet measured."""
        pending = {}
        for point, arc, state, slew, load in items:
            key = (point, arc, state, canonical(slew), canonical(load))
            if key in self.results or key in pending:
                continue
            pending[key] = self.switch_request(point, arc, state, key[3], key[4])
        groups: dict = {}
        for key, request in pending.items():
            groups.setdefault(key[0].section, []).append((key, request))
        self.results.update(self.run_sections(groups))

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
        for input_edge in EDGES:
            if arc.output_edge(state, input_edge) == output_edge:
                return self.result(point, arc, state, slew, load)[input_edge]
        raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no {output_edge} output edge")

    def worst_slew(self, point, arc, state, slew, load) -> float:
        result = self.result(point, arc, state, slew, load)
        return max(result[edge]["transition"] for edge in EDGES)

    # ------------------------------------------------------------------------
    # States of each entry
    # ------------------------------------------------------------------------

    def on_grid(self, arc: Arc, slew: float, load: float) -> bool:
        return canonical(slew) in self.slews[arc] and canonical(load) in self.loads[arc]

    def states(self, point: Point, arc: Arc, slew: float, load: float) -> tuple:
        position = (canonical(slew), canonical(load))
        if point in self.index_points:
            if self.on_grid(arc, slew, load):
                return tuple(range(len(arc.states)))
            key = (point, arc, position)
            if key not in self.between:
                raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no states were chosen between "
                                            f"entries at {position} at {point.name}")
            return self.between[key]
        key = (arc, position)
        if key not in self.near:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: entry {position} has no states "
                                        f"from the index points")
        return self.near[key]

    def delays_at(self, point: Point, arc: Arc, slew: float, load: float, edge: str) -> dict:
        return {state: self.edge_result(point, arc, state, slew, load, edge)["delay"]
                for state in range(len(arc.states))}

    def near_at(self, point: Point, arc: Arc, slew: float, load: float) -> set:
        """States near the slowest delay at one grid entry of an index point, either output edge."""
        chosen = set()
        for edge in EDGES:
            chosen |= near_states(self.delays_at(point, arc, slew, load, edge))
        return chosen

    def choose_between(self, point: Point, arc: Arc, position: tuple, corners: list) -> tuple:
        """States of a position between grid entries, from the corners of its table cell."""
        key = (point, arc, (canonical(position[0]), canonical(position[1])))
        chosen = set(self.between.get(key, ()))
        for slew, load in corners:
            for edge in EDGES:
                chosen |= set(tied_slowest(self.delays_at(point, arc, slew, load, edge)))
        self.between[key] = tuple(sorted(chosen))
        return self.between[key]

    def choose_near(self, arc: Arc) -> None:
        """States of every grid entry at the other points, from the index points."""
        for slew in self.slews[arc]:
            for load in self.loads[arc]:
                chosen = set()
                for point in self.index_points:
                    chosen |= self.near_at(point, arc, slew, load)
                self.near[(arc, (canonical(slew), canonical(load)))] = tuple(sorted(chosen))

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def entry(self, point: Point, arc: Arc, slew: float, load: float, edge: str, figure: str) -> float:
        """One figure at one position over the states run there.

        Delay and slew are each the largest over those states, so that a change
        of slowest state between entries leaves no step in the slew table. The
        energy is that of the state with the largest delay.
        """
        states = self.states(point, arc, slew, load)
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

    def items(self, point: Point, arc: Arc, positions) -> list:
        """Run items of the states each position takes."""
        return [(point, arc, state, slew, load) for slew, load in positions
                for state in self.states(point, arc, slew, load)]

    def grid(self, arc: Arc) -> list:
        return [(slew, load) for slew in self.slews[arc] for load in self.loads[arc]]
