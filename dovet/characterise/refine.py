# ----------------------------------------------------------------------------
# refine.py
# Index refinement at the index points
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from dovet.characterise.arcs import EDGES, Arc
from dovet.errors import CharacterisationError
from dovet.characterise.interpolate import bilinear, linear
from dovet.characterise.runs import StateRuns, canonical, cover_figures


def midpoint(axis: list, position: int) -> float:
    return canonical(np.sqrt(axis[position] * axis[position + 1]))


def edge_points(slews, loads, row, column):
    middle_slew, middle_load = midpoint(slews, row), midpoint(loads, column)
    return [(middle_slew, loads[column]), (middle_slew, loads[column + 1]),
            (slews[row], middle_load), (slews[row + 1], middle_load)]


def cell_key(arc: Arc, slews: list, loads: list, row: int, column: int) -> tuple:
    """A table cell by the index values at its corners, which stay put when the axes grow."""
    return (arc, slews[row], slews[row + 1], loads[column], loads[column + 1])


def cells(slews: list, loads: list) -> list:
    return [(row, column) for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


@dataclass(frozen=True)
class CellError:
    """Interpolation error of one figure at a table cell's centre."""
    ratio:  float            # multiple of half the arc bound
    table:  str
    point:  str
    guess:  float
    actual: float


def worst_of(errors) -> CellError:
    return max(errors, key=lambda error: error.ratio)


class Refinement:
    """Adds index points where interpolation misses half the arc bound.

    Judged at the index points only, in their covering states: the centre of
    every table cell first, then the edge midpoints of a failing cell tell
    which axis is short. Once the axes stop growing, every cell of the final
    grid is judged against the arc bound.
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
        runs.screen(points, self.arcs)
        for round_number in range(settings.passes + 1):

            # centre of every cell not judged yet, then the whole grid, in the covering states
            open_cells = {}
            items = []
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                open_cells[arc] = [(row, column) for row, column in cells(slews, loads)
                                   if cell_key(arc, slews, loads, row, column) not in checked]
                middles = [(midpoint(slews, row), midpoint(loads, column)) for row, column in open_cells[arc]]
                for point in points:
                    items += runs.items(point, arc, middles + runs.grid(arc))
            runs.simulate(items)
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                for row, column in open_cells[arc]:
                    checked[cell_key(arc, slews, loads, row, column)] = self._midpoint_errors(arc, slews, loads,
                                                                                             row, column)
            if round_number == settings.passes:
                break

            # failing cells of the whole grid, also those left unsplit in an earlier round
            failing = {}
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                for row, column in cells(slews, loads):
                    if worst_of(checked[cell_key(arc, slews, loads, row, column)]).ratio > 1.0:
                        failing.setdefault(arc, []).append((row, column))

            # edge midpoints of failing cells tell which axis is short of points
            items = []
            for arc, failed in failing.items():
                slews, loads = runs.slews[arc], runs.loads[arc]
                for row, column in failed:
                    for point in points:
                        items += runs.items(point, arc, edge_points(slews, loads, row, column))
            runs.simulate(items)

            # split every interval whose edges miss; a cell that misses only at its
            # centre splits both of its intervals
            grew = False
            for arc, failed in failing.items():
                slews, loads = runs.slews[arc], runs.loads[arc]
                split_slews, split_loads = {}, {}
                for row, column in failed:
                    slew_error = self._edge_error(arc, slews, loads, row, column, "slew")
                    load_error = self._edge_error(arc, slews, loads, row, column, "load")
                    if slew_error <= 1.0 and load_error <= 1.0:
                        slew_error = load_error = worst_of(checked[cell_key(arc, slews, loads, row, column)]).ratio
                    if slew_error > 1.0:
                        split_slews[row] = max(split_slews.get(row, 0.0), slew_error)
                    if load_error > 1.0:
                        split_loads[column] = max(split_loads.get(column, 0.0), load_error)

                # worst intervals first, up to the axis limit
                room = settings.max_points - len(slews)
                split_slews = sorted(split_slews, key=split_slews.get, reverse=True)[:max(room, 0)]
                room = settings.max_points - len(loads)
                split_loads = sorted(split_loads, key=split_loads.get, reverse=True)[:max(room, 0)]
                for row in sorted(split_slews, reverse=True):
                    slews.insert(row + 1, midpoint(slews, row))
                for column in sorted(split_loads, reverse=True):
                    loads.insert(column + 1, midpoint(loads, column))
                grew = grew or bool(split_slews or split_loads)
            if not grew:
                break

        # every cell of the final grid judged again
        for arc in self.arcs:
            slews, loads = runs.slews[arc], runs.loads[arc]
            final = [self._midpoint_errors(arc, slews, loads, row, column) for row, column in cells(slews, loads)]
            self.refinement[arc] = {"cells_checked": sum(1 for key in checked if key[0] == arc),
                                    "final_cells": len(final),
                                    "worst": worst_of([error for errors in final for error in errors]),
                                    "slew_points": len(slews), "load_points": len(loads)}
            self.refinement[arc]["arc_worst"] = self._judge_final(arc, final)

    def _edge_error(self, arc, slews, loads, row, column, axis) -> float:
        """Worst error of linear interpolation along one axis on a cell's edges."""
        runs = self.runs
        worst = 0.0
        points = edge_points(slews, loads, row, column)
        pairs = points[:2] if axis == "slew" else points[2:]
        for point in runs.index_points:
            for edge in EDGES:
                for figure in cover_figures(arc):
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

    def _midpoint_errors(self, arc, slews, loads, row, column) -> tuple:
        """Midpoint errors of a table cell, every figure at every index point."""
        runs = self.runs
        settings = self.settings
        middle = (midpoint(slews, row), midpoint(loads, column))
        corners_slew = slews[row:row + 2]
        corners_load = loads[column:column + 2]
        errors = []
        for point in runs.index_points:
            for edge in EDGES:
                for figure, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
                    if figure not in arc.figures:
                        continue
                    grid = runs.table(point, arc, figure, edge, corners_slew, corners_load)
                    guess = bilinear(corners_slew, corners_load, grid, *middle)
                    actual = runs.entry(point, arc, *middle, edge, figure)
                    allowed = max(settings.refine_relative * abs(actual), settings.refine_absolute)
                    errors.append(CellError(abs(guess - actual) / allowed, name, point.name, guess, actual))
        return tuple(errors)

    def _judge_final(self, arc: Arc, final: list) -> float:
        """The arc bound at every cell centre of the final grid; the worst error as a multiple of it."""
        settings = self.settings

        def excess(error: CellError) -> float:
            value = abs(error.guess - error.actual) / max(settings.arc_relative * abs(error.actual),
                                                          settings.arc_absolute)
            if not np.isfinite(value):
                raise CharacterisationError(f"{arc.name}: {error.table} at {error.point} is not a number "
                                            f"(interpolated {error.guess}, simulated {error.actual})")
            return value

        if not final:
            raise CharacterisationError(f"{arc.name}: the final grid holds no cell to judge")
        worst = max(excess(error) for errors in final for error in errors)
        missing = [max(errors, key=excess) for errors in final if max(excess(error) for error in errors) > 1.0]
        if not missing:
            return round(worst, 4)
        error = max(missing, key=excess)
        text = (f"{error.table} between grid points at {error.point}: interpolated {error.guess * 1e12:.4g} ps, "
                f"simulated {error.actual * 1e12:.4g} ps ({(error.guess - error.actual) / error.actual:+.1%}), "
                f"{len(missing)} of {len(final)} cells past the arc bound")
        self.missed.append((arc.name, text))
        return round(worst, 4)
