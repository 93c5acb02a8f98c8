# ----------------------------------------------------------------------------
# index.py
# Load and slew axes of every arc, and the index points
# ----------------------------------------------------------------------------

import math
from numbers import Real

import numpy as np

from dovet.errors import CharacterisationError
from dovet.characterise.points import Point
from dovet.characterise.runs import StateRuns, canonical
from dovet.characterise.three_state import DISABLE


def geometric(first: float, last: float, count: int) -> list[float]:
    return [canonical(value) for value in np.geomspace(first, last, count)]


class IndexSetup:
    """Maximum load at the nominal point, then the slew axis and the index points."""

    def __init__(self, runs: StateRuns, arcs: list, points: list[Point], nominal: Point):
        self.runs = runs
        self.arcs = arcs
        self.points = list(points)
        self.nominal = nominal
        self.settings = runs.settings
        self.header = runs.header
        self.cell = runs.cell
        self.max_capacitance: dict = {}
        self.largest_slew: dict = {}
        self.fastest = self.slowest = None

    def find_max_load(self) -> None:
        """Load at which the output slew reaches default_max_transition at the nominal point."""
        runs = self.runs
        limit = self.header.default_max_transition
        slew = self.settings.reference_slew
        # a disable arc's slew is the pull's, so the others of an output set its largest load
        pairs = [(arc, state) for arc in self.arcs if arc.timing_type != DISABLE for state in range(len(arc.states))]
        history = {pair: [] for pair in pairs}

        runs.simulate([(self.nominal, arc, state, slew, load)
                       for arc, state in pairs for load in (20e-15, 100e-15)])
        for arc, state in pairs:
            for load in (20e-15, 100e-15):
                history[(arc, state)].append((load, runs.worst_slew(self.nominal, arc, state, slew, load)))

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
            runs.simulate([(self.nominal, arc, state, slew, load) for (arc, state), load in targets.items()])
            for pair, load in targets.items():
                history[pair].append((load, runs.worst_slew(self.nominal, *pair, slew, load)))
        missing = [pair for pair in pairs if pair not in found]
        if missing:
            arc, state = missing[0]
            raise CharacterisationError(f"{self.cell.name} arc {arc.name} state {arc.states[state].state.label()}: "
                                        f"search for the maximum load did not converge: {history[missing[0]]}")

        for output in self.cell.outputs:
            loads = [load for (arc, _), load in found.items() if arc.output == output.name]
            self.max_capacitance[output.name] = min(loads)

    def largest_slews(self, points) -> dict:
        """Largest output slew at each point, which also sets the point's window slope."""
        runs = self.runs
        slew = self.header.default_max_transition
        items = [(point, arc, state, slew, self.max_capacitance[arc.output])
                 for point in points for arc in self.arcs if arc.timing_type != DISABLE
                 for state in range(len(arc.states))]
        runs.simulate(items)
        largest = {}
        for point, arc, state, _, load in items:
            largest[point] = max(largest.get(point, 0.0), runs.worst_slew(point, arc, state, slew, load))
        self.set_largest(largest)
        return largest

    def set_largest(self, largest: dict) -> None:
        """Largest output slew of each point, and the window slope that it gives."""
        for point, value in largest.items():
            self.runs.slope[point] = value / min(self.max_capacitance.values())
        self.largest_slew.update(largest)

    def find_slew_axis(self) -> None:
        """Largest output slew at every point; the extremes are the index points."""
        largest = self.largest_slews(self.points)
        ordered = sorted(largest, key=lambda point: (largest[point], point))
        self.fastest, self.slowest = ordered[0], ordered[-1]
        self.runs.index_points = (self.fastest,) if self.fastest == self.slowest else (self.fastest, self.slowest)
        self.set_axes()

    def first_index(self, arc) -> tuple[list, list]:
        """Slew and load axes of an arc before refinement adds points."""
        # The slew axis ends just past default_max_transition. Carrying it past the
        # slowest point's largest output slew (10 ns on sky130 at -40 C, 1.20 V)
        # made delays change sign between grid points at 1.80 V, and no index
        # of 15 points held 5 % or 2 ps there.
        top = self.settings.slew_margin * self.header.default_max_transition
        return (geometric(self.settings.first_slew, top, self.settings.size),
                geometric(self.settings.first_load, self.max_capacitance[arc.output], self.settings.size))

    def set_axes(self) -> None:
        """The first index of every arc, and its probe and lattice entries."""
        for arc in self.arcs:
            slews, loads = self.first_index(arc)
            self.runs.slews[arc] = list(slews)
            self.runs.loads[arc] = list(loads)
            self.runs.set_screening(arc, slews, loads)

    def five_entries(self, arc) -> list[tuple[float, float]]:
        """The four corners and the centre of an arc's first index.

        Refinement only adds points, so these stay entries of the final index.
        """
        slews, loads = self.first_index(arc)
        middle = self.settings.size // 2
        return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
                (slews[middle], loads[middle])]

    def run(self) -> None:
        self.find_max_load()
        self.find_slew_axis()

    # ------------------------------------------------------------------------
    # Committed index
    # ------------------------------------------------------------------------

    def use_capacitance(self, stored: dict) -> None:
        outputs = {pin.name for pin in self.cell.outputs}
        if set(stored["max_capacitance"]) != outputs:
            raise CharacterisationError(f"{self.cell.name}: the index gives max_capacitance of "
                                        f"{sorted(stored['max_capacitance'])}, the cell has outputs {sorted(outputs)}")
        self.max_capacitance = {pin: float(value) for pin, value in stored["max_capacitance"].items()}

    def use_largest_slews(self, stored: dict, points) -> None:
        """Largest output slew of each point as a committed index gives it; nothing is run."""
        held = stored.get("largest_slew")
        if not isinstance(held, dict):
            raise CharacterisationError(f"{self.cell.name}: the index holds no largest slews")
        largest = {}
        for point in points:
            if point.name not in held:
                raise CharacterisationError(f"{self.cell.name}: the index holds no largest slew at {point.name}")
            value = held[point.name]
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
                raise CharacterisationError(f"{self.cell.name}: the index gives the largest slew at {point.name} "
                                            f"as {value!r}, not a positive number of seconds")
            largest[point] = float(value)
        self.set_largest(largest)

    def use(self, stored: dict) -> None:
        """Axes, index points and carried states of a committed index; nothing is refined."""
        runs = self.runs
        self.use_capacitance(stored)
        index_points = tuple(stored["index_points"])
        self.fastest, self.slowest = index_points[0], index_points[-1]
        runs.index_points = index_points
        arcs = stored["arcs"]
        names = {arc.name for arc in self.arcs}
        if set(arcs) != names:
            raise CharacterisationError(f"{self.cell.name}: the index holds arcs {sorted(arcs)}, the cell has "
                                        f"{sorted(names)}")
        for arc in self.arcs:
            entry = arcs[arc.name]
            slews, loads = self.first_index(arc)
            if not (set(slews) <= set(entry["slews"]) and set(loads) <= set(entry["loads"])):
                raise CharacterisationError(f"{self.cell.name} arc {arc.name}: the index axes do not hold its "
                                            "first index")
            runs.slews[arc] = [canonical(value) for value in entry["slews"]]
            runs.loads[arc] = [canonical(value) for value in entry["loads"]]
            runs.set_screening(arc, slews, loads)
            labels = [state.state.label() for state in arc.states]
            for edge, carried in entry["carried"].items():
                unknown = set(carried) - set(labels)
                if unknown:
                    raise CharacterisationError(f"{self.cell.name} arc {arc.name}: the index carries states "
                                                f"{sorted(unknown)}, which the arc does not have")
                runs.carry(arc, edge, [labels.index(label) for label in carried])
        runs.carried_fixed = True
