# ----------------------------------------------------------------------------
# runs.py
# Switching runs of one cell and the covering states of each point
# ----------------------------------------------------------------------------

import functools
import itertools
import logging
import math
from concurrent.futures import ThreadPoolExecutor
from numbers import Real

import numpy as np

from dovet.characterise import three_state
from dovet.characterise.arcs import EDGES, Arc, header_edges
from dovet.characterise.decks import Harness
from dovet.errors import CharacterisationError
from dovet.characterise.points import Point
from dovet.characterise.states import slowest
from dovet.characterise.worker import SwitchRequest

log = logging.getLogger("dovet")

COVER_RELATIVE    = 0.01      # the cover's largest may fall this far short of the largest over all states
COVER_ABSOLUTE    = 0.3e-12
COVER_FIGURES     = ("delay", "transition")
WINDOW_LOAD_FLOOR = 2e-15     # farads


@functools.lru_cache(maxsize=4096)
def canonical(value: float) -> float:
    return float(f"{value:.6e}")


# ----------------------------------------------------------------------------
# Covering states
# ----------------------------------------------------------------------------

def cover_figures(arc: Arc) -> tuple:
    """The screening figures of an arc: delay and slew, or the delay alone of a disable arc."""
    return tuple(figure for figure in COVER_FIGURES if figure in arc.figures)


def _figure_array(figures: dict, names: tuple = COVER_FIGURES) -> tuple[list, np.ndarray]:
    """States and an array [figure, state, entry] of every screening figure."""
    if set(figures) != set(names):
        raise CharacterisationError(f"a cover needs the figures {', '.join(names)}, not {sorted(figures)}")
    states = sorted(figures[names[0]])
    if not states:
        raise CharacterisationError("a cover needs at least one state")
    rows = []
    for figure in names:
        if sorted(figures[figure]) != states:
            raise CharacterisationError(f"the {figure} figures do not name the states of the others")
        block = []
        for state in states:
            values = list(figures[figure][state])
            for value in values:
                if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                    raise CharacterisationError(f"{figure} of state {state} is {value!r}, not a finite number")
            block.append(values)
        rows.append(block)
    lengths = {len(values) for block in rows for values in block}
    if len(lengths) != 1 or 0 in lengths:
        raise CharacterisationError("every state needs a figure at every screening entry")
    return states, np.array(rows, dtype=float)


def covering_states(figures: dict, names: tuple = COVER_FIGURES) -> tuple:
    """The fewest states whose largest delay and slew stay near the largest of all.

    `figures` maps "delay" and "transition" to {state: [value at each screening
    entry]}. A set covers when, at every entry and for each figure, its largest
    value lies within 1 % or 0.3 ps of the largest over all states. Sets are
    tried in order of size, and among the covers of the smallest size the one
    with the least worst shortfall is taken, the first in state order on a tie.
    """
    states, values = _figure_array(figures, names)
    largest = values.max(axis=1)
    allowed = np.maximum(COVER_RELATIVE * np.abs(largest), COVER_ABSOLUTE)
    for size in range(1, len(states) + 1):
        best, best_shortfall = None, math.inf
        for chosen in itertools.combinations(range(len(states)), size):
            shortfall = float(np.max((largest - values[:, list(chosen), :].max(axis=1)) / allowed))
            if shortfall <= 1.0 and shortfall < best_shortfall:
                best, best_shortfall = chosen, shortfall
        if best is not None:
            return tuple(states[number] for number in best)
    raise CharacterisationError("no set of states covers the screening entries")


def probe_positions(slews: list, loads: list) -> list[tuple[float, float]]:
    """First, middle and last slew by first, middle and last load."""
    def picks(axis):
        return sorted({axis[0], axis[len(axis) // 2], axis[-1]})
    return [(canonical(slew), canonical(load)) for slew in picks(slews) for load in picks(loads)]


def lattice_positions(slews: list, loads: list) -> list[tuple[float, float]]:
    """The probe entries and the geometric midpoints between them, 5 by 5."""
    def picks(axis):
        probes = sorted({axis[0], axis[len(axis) // 2], axis[-1]})
        between = [math.sqrt(low * high) for low, high in zip(probes, probes[1:])]
        return sorted(set(probes) | set(between))
    return [(canonical(slew), canonical(load)) for slew in picks(slews) for load in picks(loads)]


class StateRuns:
    """Results of every run of a cell, and which side states each entry takes.

    A run is one input edge, the one whose output edge it serves. At every
    point every state runs at the nine probe entries of each arc, and at the
    index points on the 5 by 5 lattice of the first index. Every entry of a
    point then runs, for each output edge, the fewest states that cover those
    screening entries, together with the states of the index points' covers.
    A point whose covers a committed index holds takes them and runs no screen.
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
        self.lattice: dict = {}                   # arc: positions where every state runs at the index points
        self.own_covers: dict = {}                # (point, arc, output edge): cover of the point alone
        self.covers: dict = {}                    # (point, arc, output edge): states of every entry
        self.carried: dict = {}                   # (arc, output edge): states of the index points' covers
        self.carried_fixed = False                # carried states read from a committed index
        self.screened: set = set()                # points whose covers are chosen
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
            edges = arc.input_edges(state)
            self.parts[key] = (side.label(), side.as_dict(),
                               tuple(arc.output_edge(state, edge) if edge in edges else None for edge in EDGES))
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

    def expected_transition(self, point: Point, load: float) -> float:
        # below a few femtofarads the cell's own output capacitance sets the
        # settling time, and a window scaled by the load alone was run twice
        slope = self.slope.get(point, self.settings.guess_slope)
        return slope * max(load, WINDOW_LOAD_FLOOR)

    def window(self, point: Point, slew: float, load: float) -> float:
        return 2e-11 + max(self.ramps(slew)) + 6.0 * self.expected_transition(point, load)

    def switch_request(self, point: Point, arc: Arc, state: int, slew: float, load: float,
                       kind: str = "delay", input_edges: tuple = EDGES) -> SwitchRequest:
        _, levels, senses = self.state_parts(arc, state)
        loads = dict.fromkeys(self.output_names, self.settings.first_load)
        loads[arc.output] = load
        ramp_rise, ramp_fall = self.ramps(slew)
        if arc.timing_type == three_state.DISABLE:
            window = three_state.disable_window(max(ramp_rise, ramp_fall), load)
            transition = three_state.expected_disable_delay(load)
        else:
            window = self.window(point, slew, load)
            transition = self.expected_transition(point, load)
        return SwitchRequest(
            context=self.context(point, arc, state, slew, load), kind=kind,
            temperature=point.temperature, vdd=point.vdd, pin=arc.input, output=arc.output,
            senses=senses, ramp_rise=ramp_rise, ramp_fall=ramp_fall, window=window,
            edges=self.edges, levels=dict(levels), loads=loads, supplies=self.supplies(point.section),
            input_edges=tuple(input_edges), transition=transition, timing_type=arc.timing_type,
            hold_conductance=three_state.conductance(arc.timing_type))

    def input_edge(self, arc: Arc, state: int, output_edge: str) -> str:
        for edge in arc.input_edges(state):
            if arc.output_edge(state, edge) == output_edge:
                return edge
        raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no {output_edge} output edge")

    def serving_states(self, arc: Arc, output_edge: str) -> list[int]:
        """States with an input edge that moves the output the given way: every state but on an
        enable or disable arc, whose states serve one output edge each."""
        return [state for state in range(len(arc.states))
                if any(arc.output_edge(state, edge) == output_edge for edge in arc.input_edges(state))]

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
            wanted = [self.input_edge(arc, state, item[5])] if len(item) > 5 else list(arc.input_edges(state))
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
        return max(result[edge]["transition"] for edge in arc.input_edges(state))

    # ------------------------------------------------------------------------
    # States of each entry
    # ------------------------------------------------------------------------

    def set_screening(self, arc: Arc, slews: list, loads: list) -> None:
        """Probe and lattice entries from the arc's first index, which refinement only adds to."""
        self.probes[arc] = probe_positions(slews, loads)
        self.lattice[arc] = lattice_positions(slews, loads)

    def screening_positions(self, point: Point, arc: Arc) -> list:
        if arc not in self.probes:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no probe entries are set")
        return self.lattice[arc] if point in self.index_points else self.probes[arc]

    def states(self, point: Point, arc: Arc, slew: float, load: float, edge: str) -> tuple:
        """States that an entry runs for one output edge: the cover of its point and edge."""
        if arc not in self.probes:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no probe entries are set")
        key = (point, arc, edge)
        if key not in self.covers:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no states were screened for the "
                                        f"{edge} output at {point.name}")
        if not self.covers[key]:
            raise CharacterisationError(f"{self.cell.name} arc {arc.name}: the {edge} output has no states "
                                        f"at {point.name}")
        return self.covers[key]

    def figures_at(self, point: Point, arc: Arc, slew: float, load: float, edge: str, figure: str) -> dict:
        return {state: self.edge_result(point, arc, state, slew, load, edge)[figure]
                for state in self.serving_states(arc, edge)}

    def delays_at(self, point: Point, arc: Arc, slew: float, load: float, edge: str) -> dict:
        return self.figures_at(point, arc, slew, load, edge, "delay")

    def choose_cover(self, point: Point, arc: Arc) -> None:
        """Cover of a point's own screening entries, per output edge."""
        positions = self.screening_positions(point, arc)
        names = cover_figures(arc)
        for edge in EDGES:
            serving = self.serving_states(arc, edge)
            figures = {figure: {state: [] for state in serving} for figure in names}
            for slew, load in positions:
                for state in serving:
                    result = self.edge_result(point, arc, state, slew, load, edge)
                    for figure in names:
                        figures[figure][state].append(result[figure])
            try:
                self.own_covers[(point, arc, edge)] = covering_states(figures, names)
            except CharacterisationError as error:
                raise CharacterisationError(f"{self.cell.name} arc {arc.name}, {edge} output at "
                                            f"{point.name}: {error}") from None

    def carry(self, arc: Arc, edge: str, states) -> None:
        """States that join the cover of an arc and output edge at every point."""
        self.carried.setdefault((arc, edge), set()).update(states)

    def take_covers(self, point: Point, arc: Arc, stored) -> None:
        """States of every entry at a point as a committed index gives them by output edge; nothing is screened.

        Each cover must name states of the arc that move its output edge, and
        hold the states carried to every point.
        """
        where = f"{self.cell.name} arc {arc.name}"
        if not isinstance(stored, dict):
            raise CharacterisationError(f"{where}: the index holds no covers at {point.name}")
        labels = [item.state.label() for item in arc.states]
        for edge in EDGES:
            names = stored.get(edge)
            text = f"{where}: the {edge} output's cover at {point.name} in the index"
            if names is None:
                raise CharacterisationError(f"{where}: the index holds no cover of the {edge} output at {point.name}")
            if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
                raise CharacterisationError(f"{text} is {names!r}, not a list of state labels")
            if not names:
                raise CharacterisationError(f"{text} is empty")
            if len(set(names)) != len(names):
                raise CharacterisationError(f"{text} names a state twice: {names}")
            unknown = [name for name in names if name not in labels]
            if unknown:
                raise CharacterisationError(f"{text} names states {unknown}, which the arc does not have")
            states = sorted(labels.index(name) for name in names)
            serving = set(self.serving_states(arc, edge))
            idle = [labels[state] for state in states if state not in serving]
            if idle:
                raise CharacterisationError(f"{text} names states {idle}, which do not move that output")
            lacking = [labels[state] for state in sorted(self.carried.get((arc, edge), set()) - set(states))]
            if lacking:
                raise CharacterisationError(f"{text} lacks the carried states {lacking}")
            self.covers[(point, arc, edge)] = tuple(states)

    def screen(self, points, arcs) -> None:
        """Every state at the screening entries of each point, then the cover of every entry.

        A state in the cover of an index point joins the cover at every point,
        because the index points bracket the sweep and screen the denser lattice.
        """
        self.simulate([(point, arc, state, slew, load) for point in points for arc in arcs
                       for slew, load in self.screening_positions(point, arc) for state in range(len(arc.states))])
        for point in points:
            for arc in arcs:
                self.choose_cover(point, arc)
        for point in points:
            if point not in self.index_points:
                continue
            for arc in arcs:
                for edge in EDGES:
                    own = self.own_covers[(point, arc, edge)]
                    if not self.carried_fixed:
                        self.carry(arc, edge, own)
                    elif not set(own) <= self.carried.get((arc, edge), set()):
                        labels = [arc.states[state].state.label() for state in own]
                        raise CharacterisationError(
                            f"{self.cell.name} arc {arc.name}: the {edge} output at index point {point.name} is "
                            f"covered by {', '.join(labels)}, which the committed index does not carry")
        for point in points:
            for arc in arcs:
                for edge in EDGES:
                    states = set(self.own_covers[(point, arc, edge)]) | self.carried.get((arc, edge), set())
                    self.covers[(point, arc, edge)] = tuple(sorted(states))
        self.screened.update(points)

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
                  for edge in EDGES for state in self.serving_states(arc, edge)}
        shape = (len(slews), len(loads))
        kinds = [("delay", "cell_{}"), ("transition", "{}_transition"), ("energy", "{}_power")]
        kinds = [(figure, name) for figure, name in kinds if figure in arc.figures]
        tables = {}
        for edge in EDGES:
            for _, name in kinds:
                tables[name.format(edge)] = np.empty(shape)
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
                    if "transition" in arc.figures:
                        tables[f"{edge}_transition"][row, column] = max(figure["transition"] for figure in figures)
                    if "energy" in arc.figures:
                        tables[f"{edge}_power"][row, column] = figures[states.index(slowest(delays))]["energy"]
                    run[edge].update(states)
        return tables, run

    def items(self, point: Point, arc: Arc, positions) -> list:
        """Run items of the states each position takes, per output edge."""
        return [(point, arc, state, slew, load, edge) for slew, load in positions for edge in EDGES
                for state in self.states(point, arc, slew, load, edge)]

    def grid(self, arc: Arc) -> list:
        return [(slew, load) for slew in self.slews[arc] for load in self.loads[arc]]
