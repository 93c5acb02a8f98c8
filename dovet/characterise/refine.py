# ----------------------------------------------------------------------------
# refine.py
# Index refinement, and the judgement of every cell centre at written points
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


def centres(slews: list, loads: list) -> list:
    """Geometric centre of every table cell."""
    return [(midpoint(slews, row), midpoint(loads, column)) for row, column in cells(slews, loads)]


def centre_errors(runs: StateRuns, point, arc: Arc, slews, loads, row, column, relative: float,
                  absolute: float) -> list:
    """Error of every delay and slew table at one cell centre and point, as a multiple of relative or absolute."""
    middle = (midpoint(slews, row), midpoint(loads, column))
    corners_slew = slews[row:row + 2]
    corners_load = loads[column:column + 2]
    errors = []
    for edge in EDGES:
        for figure, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            if figure not in arc.figures:
                continue
            grid = runs.table(point, arc, figure, edge, corners_slew, corners_load)
            guess = bilinear(corners_slew, corners_load, grid, *middle)
            actual = runs.entry(point, arc, *middle, edge, figure)
            ratio = abs(guess - actual) / max(relative * abs(actual), absolute)
            if not np.isfinite(ratio):
                raise CharacterisationError(f"{runs.cell.name} arc {arc.name}: {name} at {point.name} is not a "
                                            f"number (interpolated {guess}, simulated {actual})")
            errors.append(CellError(ratio, name, point.name, guess, actual))
    return errors


def miss_text(error: CellError, count: int, total: int, bound: float) -> str:
    """A miss between grid points, with its measured error as a multiple of the arc bound."""
    relative = (error.guess - error.actual) / abs(error.actual) if error.actual else float("inf")
    return (f"{error.table} between grid points at {error.point}: interpolated {error.guess * 1e12:.4g} ps, "
            f"simulated {error.actual * 1e12:.4g} ps ({relative:+.1%}, {bound:.2f} times the bound), "
            f"{count} of {total} cells past the arc bound")


class Refinement:
    """Adds index points where interpolation misses half the arc bound.

    Refined at the index points and at the judged points (the bench's
    corners and the sample points), in their covering states: the centre of
    every table cell first, then the edge midpoints of a failing cell tell
    which axis is short. Once the axes stop growing, every cell of the final
    grid is judged against the arc bound at every one of those points. An
    arc that misses at an index point is left out of every library; a miss
    at another point is recorded there, and the judgement of the written
    points leaves the arc out of that point's library.
    """

    def __init__(self, runs: StateRuns, arcs: list, judged=()):
        self.runs = runs
        self.arcs = arcs
        self.judged = tuple(judged)
        self.settings = runs.settings
        self.refinement: dict = {}
        self.missed: list = []

    @property
    def points(self) -> tuple:
        """The index points, then every judged point that is not one."""
        index_points = tuple(self.runs.index_points)
        return index_points + tuple(point for point in self.judged if point not in index_points)

    def run(self) -> None:
        runs = self.runs
        settings = self.settings
        points = self.points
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
            self.refinement[arc]["arc_worst"], self.refinement[arc]["judged"] = self._judge_final(arc, final)

    def _edge_error(self, arc, slews, loads, row, column, axis) -> float:
        """Worst error of linear interpolation along one axis on a cell's edges."""
        runs = self.runs
        worst = 0.0
        points = edge_points(slews, loads, row, column)
        pairs = points[:2] if axis == "slew" else points[2:]
        for point in self.points:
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
        """Midpoint errors of a table cell, every figure at every refined point, against half the arc bound."""
        settings = self.settings
        return tuple(error for point in self.points
                     for error in centre_errors(self.runs, point, arc, slews, loads, row, column,
                                                settings.refine_relative, settings.refine_absolute))

    def _judge_final(self, arc: Arc, final: list) -> tuple[float, dict]:
        """The arc bound at every cell centre of the final grid: the worst error at the index points as a
        multiple of it, and the worst at each refined point by name."""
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
        index_names = {point.name for point in self.runs.index_points}
        judged = {}
        for point in self.points:
            at_point = [max((error for error in errors if error.point == point.name), key=excess)
                        for errors in final]
            judged[point.name] = round(max(excess(error) for error in at_point), 4)

        # the worst cell over the index points leaves the arc out of every library
        at_index = [max((error for error in errors if error.point in index_names), key=excess) for errors in final]
        missing = [error for error in at_index if excess(error) > 1.0]
        if missing:
            error = max(missing, key=excess)
            self.missed.append((arc.name, miss_text(error, len(missing), len(final), excess(error))))
        return max(value for name, value in judged.items() if name in index_names), judged


class CentreJudgement:
    """Every cell centre of the final grid at every written point, against the arc bound.

    Runs each centre in the point's covering states and compares the
    bilinear value of the four entries around it with the largest delay and
    slew there. An arc that misses at a point is left out of that point's
    library and listed with its measured error.
    """

    def __init__(self, runs: StateRuns, arcs: list, points: list):
        self.runs = runs
        self.arcs = arcs
        self.points = list(points)
        self.settings = runs.settings
        self.worst: dict = {}             # (point name, arc name): worst error as a multiple of the arc bound
        self.missed: list = []            # (point name, arc name, text)

    def run(self) -> None:
        runs = self.runs
        settings = self.settings
        runs.simulate([item for point in self.points for arc in self.arcs
                       for item in runs.items(point, arc, centres(runs.slews[arc], runs.loads[arc]))])
        for point in self.points:
            for arc in self.arcs:
                slews, loads = runs.slews[arc], runs.loads[arc]
                worst_cells = [worst_of(centre_errors(runs, point, arc, slews, loads, row, column,
                                                      settings.arc_relative, settings.arc_absolute))
                               for row, column in cells(slews, loads)]
                if not worst_cells:
                    raise CharacterisationError(f"{runs.cell.name} arc {arc.name}: the grid holds no cell to judge")
                worst = worst_of(worst_cells)
                self.worst[(point.name, arc.name)] = round(worst.ratio, 4)
                missing = [error for error in worst_cells if error.ratio > 1.0]
                if missing:
                    self.missed.append((point.name, arc.name,
                                        miss_text(worst, len(missing), len(worst_cells), worst.ratio)))

    def left_out(self, point) -> set:
        """Names of the arcs left out of a point's library."""
        return {arc for name, arc, _ in self.missed if name == point.name}
