# ----------------------------------------------------------------------------
# refine.py
# Index refinement at the index points
# ----------------------------------------------------------------------------

import numpy as np

from dovet.arcs import EDGES, Arc
from dovet.interpolate import bilinear, linear
from dovet.runs import StateRuns, canonical


def midpoint(axis: list, position: int) -> float:
    return canonical(np.sqrt(axis[position] * axis[position + 1]))


def edge_points(slews, loads, row, column):
    middle_slew, middle_load = midpoint(slews, row), midpoint(loads, column)
    return [(middle_slew, loads[column]), (middle_slew, loads[column + 1]),
            (slews[row], middle_load), (slews[row + 1], middle_load)]


def cell_corners(slews, loads, row, column):
    return [(slews[row + step_slew], loads[column + step_load]) for step_slew in (0, 1) for step_load in (0, 1)]


class Refinement:
    """Adds index points where interpolation misses half the arc bound.

    Judged at the index points only: the centre of every table cell first,
    then the edge midpoints of a failing cell tell which axis is short.
    """

    def __init__(self, runs: StateRuns, arcs: list):
        self.runs = runs
        self.arcs = arcs
        self.settings = runs.settings
        self.refinement: dict = {}
        self.missed: list = []

    def run(self) -> None:
        runs = self.runs
        settings = self.settings
        points = runs.index_points
        checked: dict = {}
        for round_number in range(settings.passes + 1):

            # every state at every grid entry
            runs.simulate([item for point in points for arc in self.arcs
                           for item in runs.items(point, arc, runs.grid(arc))])

            # centre of every open cell, with the states near the slowest at its corners
            open_cells = {}
            items = []
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                cells = [(row, column) for row in range(len(slews) - 1) for column in range(len(loads) - 1)
                         if (arc, slews[row], slews[row + 1], loads[column], loads[column + 1]) not in checked]
                open_cells[arc] = cells
                for point in points:
                    for row, column in cells:
                        middle = (midpoint(slews, row), midpoint(loads, column))
                        runs.choose_between(point, arc, middle, cell_corners(slews, loads, row, column))
                        items += runs.items(point, arc, [middle])
            runs.simulate(items)

            failing = {}
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                for row, column in open_cells[arc]:
                    key = (arc, slews[row], slews[row + 1], loads[column], loads[column + 1])
                    error = self._midpoint_error(arc, slews, loads, row, column)
                    checked[key] = error
                    if error[0] > 1.0:
                        failing.setdefault(arc, []).append((row, column, error))

            # edge midpoints of failing cells tell which axis is short of points
            items = []
            for arc, cells in failing.items():
                slews, loads = runs.slews[arc], runs.loads[arc]
                for row, column, _ in cells:
                    corners = cell_corners(slews, loads, row, column)
                    for point in points:
                        for position in edge_points(slews, loads, row, column):
                            runs.choose_between(point, arc, position, corners)
                            items += runs.items(point, arc, [position])
            runs.simulate(items)

            # split every interval whose edges miss; a cell that misses only at its
            # centre splits both of its intervals
            grew = False
            for arc, cells in failing.items():
                slews, loads = runs.slews[arc], runs.loads[arc]
                if round_number == settings.passes:
                    self._judge_final(arc, max((error for _, _, error in cells), key=lambda error: error[0]))
                    continue
                split_slews, split_loads = {}, {}
                for row, column, _ in cells:
                    slew_error = self._edge_error(arc, slews, loads, row, column, "slew")
                    load_error = self._edge_error(arc, slews, loads, row, column, "load")
                    if slew_error <= 1.0 and load_error <= 1.0:
                        slew_error = load_error = self._midpoint_error(arc, slews, loads, row, column)[0]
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

        # the final grid's entries carry every state
        runs.simulate([item for point in points for arc in self.arcs
                       for item in runs.items(point, arc, runs.grid(arc))])
        for arc in self.arcs:
            errors = [value for key, value in checked.items() if key[0] == arc]
            largest = max(errors, key=lambda error: error[0])
            self.refinement[arc] = {"cells_checked": len(errors), "worst": largest,
                                    "slew_points": len(runs.slews[arc]), "load_points": len(runs.loads[arc])}

    def _edge_error(self, arc, slews, loads, row, column, axis) -> float:
        """Worst error of linear interpolation along one axis on a cell's edges."""
        runs = self.runs
        worst = 0.0
        points = edge_points(slews, loads, row, column)
        pairs = points[:2] if axis == "slew" else points[2:]
        for point in runs.index_points:
            for edge in EDGES:
                for figure in ("delay", "transition"):
                    for slew, load in pairs:
                        if axis == "slew":
                            ends = [(slews[row], load), (slews[row + 1], load)]
                            position, index = slew, slews[row:row + 2]
                        else:
                            ends = [(slew, loads[column]), (slew, loads[column + 1])]
                            position, index = load, loads[column:column + 2]
                        values = [runs.entry(point, arc, *end, edge, figure) for end in ends]
                        guess = linear(index, values, position)
                        actual = runs.entry(point, arc, slew, load, edge, figure)
                        allowed = max(self.settings.refine_relative * abs(actual), self.settings.refine_absolute)
                        worst = max(worst, abs(guess - actual) / allowed)
        return worst

    def _midpoint_error(self, arc, slews, loads, row, column):
        """Worst midpoint error of a table cell, as a multiple of half the arc bound."""
        runs = self.runs
        settings = self.settings
        middle = (midpoint(slews, row), midpoint(loads, column))
        corners_slew = slews[row:row + 2]
        corners_load = loads[column:column + 2]
        worst = (0.0, "", None, 0.0, 0.0)
        for point in runs.index_points:
            for edge in EDGES:
                for figure, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
                    grid = runs.table(point, arc, figure, edge, corners_slew, corners_load)
                    guess = bilinear(corners_slew, corners_load, grid, *middle)
                    actual = runs.entry(point, arc, *middle, edge, figure)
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
