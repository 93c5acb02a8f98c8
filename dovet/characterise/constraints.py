# ----------------------------------------------------------------------------
# constraints.py
# Setup and hold searches, settled leads and table refinement
# ----------------------------------------------------------------------------

import logging
from dataclasses import dataclass, field

import numpy as np

from dovet.characterise.arcs import EDGES
from dovet.characterise.interpolate import bilinear, linear
from dovet.characterise.liberty import number
from dovet.characterise.refine import midpoint
from dovet.characterise.runs import canonical
from dovet.characterise.sequential import CAPTURE, NO_CAPTURE, data_levels
from dovet.errors import CharacterisationError

log = logging.getLogger("dovet")

CHECKS        = ("setup_rising", "hold_rising")
GROWTH        = 0.10       # clock-to-Q growth that sets a setup or hold time
RESOLUTION    = 0.05       # bracket that ends a search, share of the bound at its passing end
SEARCH_RUNS   = 40         # runs of one search at most
SETTLE_SHARE  = 0.25       # largest move of a settled value as its lead doubles, share of its bound
SETTLE_LEADS  = 5          # leads a settling check tries: the window and four doublings
ROUNDS        = 8          # refinement rounds at most
START_SIZE    = 3          # slews an axis starts from: the first, middle and last of the clock arc's first index


# ----------------------------------------------------------------------------
# Probes and bounds
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One setup or hold entry: the data edge, the slews and what its runs start from."""
    point:      object
    check:      str              # setup_rising or hold_rising
    edge:       str              # data edge: rise or fall
    clock_slew: float
    data_slew:  float

    @property
    def levels(self) -> tuple:
        """Data before the priming edge, settled, after the late edge.

        A setup probe stores the old data first and looks for the new one; a
        hold probe stores the new data first and looks for the old one, so
        that a capture moves the output either way.
        """
        new = 1 if self.edge == "rise" else 0
        old = 1 - new
        return (old, old, new) if self.check == "setup_rising" else (new, old, new)

    @property
    def output_edge(self) -> str:
        """Output edge of a capture: away from the level the priming edge stored."""
        return "fall" if self.levels[0] else "rise"

    @property
    def table(self) -> tuple:
        return (self.point, self.check, self.edge)

    def separation(self, value: float) -> float:
        """Data crossing before the clock crossing for a setup (hold) time of value."""
        return value if self.check == "setup_rising" else -value


def passes(result: dict, reference: float) -> bool:
    """A capture whose clock-to-Q lies within GROWTH of the settled one."""
    if result["outcome"] == NO_CAPTURE:
        return False
    if result["outcome"] != CAPTURE:
        raise CharacterisationError(f"probe outcome {result['outcome']!r} is neither capture nor no capture")
    return result["delay"] <= (1.0 + GROWTH) * reference


def allowed(value: float, settings) -> float:
    """The arc bound at a value: the larger of its relative and its absolute part."""
    return max(settings.arc_relative * abs(value), settings.arc_absolute)


def bound_interval(guess: float, settings) -> tuple[float, float]:
    """Least and greatest value v whose error |guess - v| lies within the bound at v.

    The absolute part admits guess plus and minus arc_absolute, and the
    relative part r admits v from guess / (1 + r) to guess / (1 - r) on the
    guess's side of zero; the union of the two is one interval.
    """
    relative, absolute = settings.arc_relative, settings.arc_absolute
    if not np.isfinite(guess) or not 0.0 <= relative < 1.0 or not absolute > 0.0:
        raise CharacterisationError(f"no bound interval at {guess!r} for a bound of {relative} and {absolute}")
    if guess >= 0.0:
        near, far = guess / (1.0 + relative), guess / (1.0 - relative)
    else:
        near, far = guess / (1.0 - relative), guess / (1.0 + relative)
    return min(guess - absolute, near), max(guess + absolute, far)


def written(value: float, unit: float) -> float:
    """A value as the Liberty file holds it, in seconds."""
    return float(number(value / unit)) * unit


# ----------------------------------------------------------------------------
# Jobs: a job asks for probe outcomes, (lead, value) at a time
# ----------------------------------------------------------------------------

class Search:
    """Smallest passing value of one probe at one lead.

    The search starts from a bracket (the window either side of zero, or an
    interval around a guess) and widens a side that does not hold its
    outcome, doubling the step each time, up to the window. It then halves
    the bracket until it spans at most RESOLUTION of the bound at its passing
    end, and the passing end is the value.
    """

    def __init__(self, probe: Probe, lead: float, limit: float, settings, start: tuple | None = None):
        self.probe = probe
        self.lead = lead
        self.limit = limit
        self.settings = settings
        low, high = start if start is not None else (-limit, limit)
        if not low < high:
            raise CharacterisationError(f"{describe(probe)}: start bracket {low!r} to {high!r} is empty")
        self.low, self.high = max(low, -limit), min(high, limit)
        if not self.low < self.high:
            self.low, self.high = -limit, limit
        self.step = high - low
        self.failing: float | None = None
        self.passing: float | None = None
        self.runs = 0

    @property
    def done(self) -> bool:
        return (self.failing is not None and self.passing is not None
                and self.passing - self.failing <= RESOLUTION * allowed(self.passing, self.settings))

    @property
    def value(self) -> float:
        if not self.done:
            raise CharacterisationError(f"{describe(self.probe)}: the search has not ended")
        return self.passing

    def wanted(self) -> list:
        if self.done:
            return []
        values = []
        if self.failing is None:
            values.append(self.low)
        if self.passing is None:
            values.append(self.high)
        if not values:
            values.append(0.5 * (self.failing + self.passing))
        return [(self.lead, value) for value in dict.fromkeys(values)]

    def take(self, outcomes: dict) -> None:
        for (_, value), passed in outcomes.items():
            self.runs += 1
            if passed:
                if self.failing is not None and value <= self.failing:
                    raise CharacterisationError(f"{describe(self.probe)}: passes at {value * 1e12:.5g} ps below a "
                                                f"failure at {self.failing * 1e12:.5g} ps")
                self.passing = value if self.passing is None else min(self.passing, value)
            else:
                if self.passing is not None and value >= self.passing:
                    raise CharacterisationError(f"{describe(self.probe)}: fails at {value * 1e12:.5g} ps above a "
                                                f"pass at {self.passing * 1e12:.5g} ps")
                self.failing = value if self.failing is None else max(self.failing, value)
        if self.runs > SEARCH_RUNS:
            raise CharacterisationError(f"{describe(self.probe)}: no result in {SEARCH_RUNS} runs")

        # widen a side that did not hold its outcome
        if self.failing is None or self.passing is None:
            at_limit = (self.failing is None and self.low <= -self.limit) or \
                       (self.passing is None and self.high >= self.limit)
            if at_limit:
                raise CharacterisationError(
                    f"{describe(self.probe)}: no failure and pass within the window of {self.limit * 1e12:.5g} ps "
                    f"either side of zero at a lead of {self.lead * 1e12:.5g} ps (failing "
                    f"{text(self.failing)}, passing {text(self.passing)})")
            self.step *= 2.0
            if self.failing is None:
                self.low = max(self.passing - self.step, -self.limit)
            if self.passing is None:
                self.high = min(self.failing + self.step, self.limit)


class Check:
    """Whether a probe's value lies in an interval: a failure at its lower end and a pass at its upper."""

    def __init__(self, probe: Probe, lead: float, low: float, high: float):
        if not low < high:
            raise CharacterisationError(f"{describe(probe)}: check interval {low!r} to {high!r} is empty")
        self.probe = probe
        self.lead = lead
        self.low, self.high = low, high
        self.outcomes: dict = {}

    @property
    def done(self) -> bool:
        return len(self.outcomes) == 2

    @property
    def inside(self) -> bool:
        if not self.done:
            raise CharacterisationError(f"{describe(self.probe)}: the check has not run")
        return not self.outcomes[self.low] and self.outcomes[self.high]

    def wanted(self) -> list:
        return [] if self.done else [(self.lead, self.low), (self.lead, self.high)]

    def take(self, outcomes: dict) -> None:
        for (_, value), passed in outcomes.items():
            self.outcomes[value] = passed


class Settle:
    """Lead at which a probe's value stops moving.

    A search at a lead is confirmed by a check at twice the lead over its
    bracket widened by SETTLE_SHARE of the bound. A failed confirmation
    doubles the lead and searches again, up to SETTLE_LEADS leads.
    """

    def __init__(self, probe: Probe, lead: float, limit: float, settings, start: tuple | None = None):
        self.probe = probe
        self.lead = lead
        self.limit = limit
        self.settings = settings
        self.search = Search(probe, lead, limit, settings, start)
        self.confirm: Check | None = None
        self.leads = 1
        self.moved: list = []            # (lead, value) of every search that did not settle

    @property
    def done(self) -> bool:
        return self.confirm is not None and self.confirm.done and self.confirm.inside

    def current(self):
        return self.confirm if self.search.done else self.search

    def wanted(self) -> list:
        return [] if self.done else self.current().wanted()

    def take(self, outcomes: dict) -> None:
        job = self.current()
        job.take(outcomes)
        if job is self.search and self.search.done:
            margin = SETTLE_SHARE * allowed(self.search.passing, self.settings)
            self.confirm = Check(self.probe, 2.0 * self.lead, self.search.failing - margin,
                                 self.search.passing + margin)
        elif job is self.confirm and self.confirm.done and not self.confirm.inside:
            self.moved.append((self.lead, self.search.value))
            if self.leads == SETTLE_LEADS:
                raise CharacterisationError(
                    f"{describe(self.probe)}: the value does not settle as the lead doubles "
                    f"{SETTLE_LEADS - 1} times (" + ", ".join(f"{value * 1e12:.5g} ps at {lead * 1e9:.4g} ns"
                                                              for lead, value in self.moved) + ")")
            value = self.search.value
            self.lead *= 2.0
            self.leads += 1
            self.search = Search(self.probe, self.lead, self.limit, self.settings,
                                 bound_interval(value, self.settings))
            self.confirm = None


def describe(probe: Probe) -> str:
    return (f"{probe.check} {probe.edge} clock slew {probe.clock_slew * 1e12:.4g} ps data slew "
            f"{probe.data_slew * 1e12:.4g} ps at {probe.point.label()}")


def text(value: float | None) -> str:
    return "none" if value is None else f"{value * 1e12:.5g} ps"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def cell_key(clock_slews: list, data_slews: list, row: int, column: int) -> tuple:
    """A table cell by its corner index values, which stay put when the axes grow."""
    return (clock_slews[row], clock_slews[row + 1], data_slews[column], data_slews[column + 1])


@dataclass
class ConstraintTable:
    """One setup or hold table of one point: its axes, entries and judged cells."""
    point:        object
    check:        str
    edge:         str
    clock_slews:  list
    data_slews:   list
    brackets:     dict = field(default_factory=dict)     # (clock slew, data slew): (failing, passing)
    starts:       dict = field(default_factory=dict)     # (clock slew, data slew): start bracket of a search
    judged:       dict = field(default_factory=dict)     # cell key: its points outside the bound, none when it passes
    lead:         float = 0.0                            # settled lead
    missed:       str = ""                               # text of a table left out
    worst:        dict = field(default_factory=dict)     # measured error of the worst failing point

    @property
    def name(self) -> str:
        return f"{self.check} {self.edge}_constraint"

    def cells(self) -> list:
        return [(row, column) for row in range(len(self.clock_slews) - 1)
                for column in range(len(self.data_slews) - 1)]

    def key(self, row: int, column: int) -> tuple:
        return cell_key(self.clock_slews, self.data_slews, row, column)

    def values(self, unit: float) -> np.ndarray:
        """Entries as written, in seconds, rows by clock slew."""
        return np.array([[written(self.brackets[(clock, data)][1], unit) for data in self.data_slews]
                         for clock in self.clock_slews])


class ConstraintSearch:
    """Setup and hold tables of every point, refined until every cell meets the arc bound.

    Each table starts from its stored axes and brackets, or from the slews
    given. Its lead is twice the lead at which its first entry settles. Every
    entry is searched at that lead (or its own window, when longer). A cell
    passes when its centre, its four edge midpoints and the centres of its
    four quarters all lie within the bound of the table's bilinear value
    there. A failing cell splits the intervals whose edge midpoints fail, or
    both when none of them fails. A table with a failing cell once the axes
    stop growing is left out, with the measured error of its worst failing
    point.
    """

    def __init__(self, runs, points: list, slews: list, stored: dict | None = None):
        self.runs = runs
        self.points = list(points)
        self.slews = [canonical(value) for value in slews]
        self.stored = stored or {}
        self.settings = runs.settings
        self.cell = runs.cell
        self.load = runs.settings.first_load
        self.unit = runs.header.time_unit
        self.references: dict = {}      # (point, clock slew, data slew, output edge, lead): clock-to-Q result
        self.outcomes: dict = {}        # (probe, lead, value): passed
        self.tables: dict = {}          # (point, check, edge): ConstraintTable
        self.settles: dict = {}         # (point, check, edge): Settle of the first entry
        self.probe_runs = 0

    # ------------------------------------------------------------------------
    # Requests
    # ------------------------------------------------------------------------

    def window(self, probe: Probe) -> float:
        return self.runs.window(probe.point, max(probe.clock_slew, probe.data_slew), self.load)

    def lead(self, probe: Probe) -> float:
        """The table's settled lead, or the probe's own window when that is longer."""
        return max(self.window(probe), self.tables[probe.table].lead)

    def context(self, probe: Probe, value: float, lead: float) -> str:
        return (f"{self.cell.name} {describe(probe)} separation {value * 1e12:.5g} ps lead "
                f"{lead * 1e12:.5g} ps")

    def reference_key(self, probe: Probe, lead: float) -> tuple:
        return (probe.point, probe.clock_slew, probe.data_slew, probe.output_edge, lead)

    def reference_request(self, probe: Probe, lead: float):
        edge = probe.output_edge
        context = (f"{self.cell.name} settled clock to {self.runs.flop.output} {edge}, clock slew "
                   f"{probe.clock_slew * 1e12:.4g} ps data slew {probe.data_slew * 1e12:.4g} ps lead "
                   f"{lead * 1e12:.5g} ps at {probe.point.label()}")
        return self.runs.clocked_request(probe.point, "delay", data_levels(edge), probe.clock_slew, probe.data_slew,
                                         self.load, context, lead=lead)

    def reference(self, probe: Probe, lead: float | None = None) -> dict:
        return self.references[self.reference_key(probe, self.lead(probe) if lead is None else lead)]

    def request(self, probe: Probe, value: float, lead: float | None = None):
        lead = self.lead(probe) if lead is None else lead
        window = self.reference(probe, lead)["window"]
        return self.runs.clocked_request(probe.point, "probe", probe.levels, probe.clock_slew, probe.data_slew,
                                         self.load, self.context(probe, value, lead), window=window,
                                         separation=probe.separation(value), lead=lead)

    # ------------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------------

    def run_references(self, keys: list) -> None:
        groups: dict = {}
        asked = set()
        for probe, lead in keys:
            key = self.reference_key(probe, lead)
            if key in self.references or key in asked:
                continue
            asked.add(key)
            groups.setdefault(probe.point.section, []).append((key, self.reference_request(probe, lead)))
        for key, result in self.runs.run_sections(groups).items():
            self.references[key] = {"delay": result[key[3]]["delay"], "window": result["window"]}

    def run_probes(self, keys: list) -> None:
        """Outcome of every (probe, lead, value) not yet run, all points at once."""
        keys = [key for key in dict.fromkeys(keys) if key not in self.outcomes]
        self.run_references([(probe, lead) for probe, lead, _ in keys])
        groups: dict = {}
        for probe, lead, value in keys:
            groups.setdefault(probe.point.section, []).append(((probe, lead, value),
                                                               self.request(probe, value, lead)))
        for (probe, lead, value), result in self.runs.run_sections(groups).items():
            self.outcomes[(probe, lead, value)] = passes(result, self.reference(probe, lead)["delay"])
        self.probe_runs += len(keys)

    def execute(self, jobs: list) -> None:
        """Every job to its end, one round of runs for all of them at a time."""
        active = [job for job in jobs if not job.done]
        while active:
            asked = {job: job.wanted() for job in active}
            self.run_probes([(job.probe, lead, value) for job, pairs in asked.items() for lead, value in pairs])
            for job, pairs in asked.items():
                job.take({(lead, value): self.outcomes[(job.probe, lead, value)] for lead, value in pairs})
            active = [job for job in active if not job.done]

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------

    def start_tables(self) -> None:
        for point in self.points:
            held = self.stored.get(point.name, {})
            for check in CHECKS:
                for edge in EDGES:
                    entry = held.get(f"{check} {edge}")
                    if entry is None:
                        table = ConstraintTable(point, check, edge, list(self.slews), list(self.slews))
                    else:
                        table = ConstraintTable(point, check, edge, list(entry["clock_slews"]),
                                                list(entry["data_slews"]), lead=entry["lead"])
                        for row, clock in enumerate(table.clock_slews):
                            for column, data in enumerate(table.data_slews):
                                table.starts[(clock, data)] = tuple(entry["brackets"][row][column])
                    self.tables[(point, check, edge)] = table

    def probe(self, table: ConstraintTable, clock: float, data: float) -> Probe:
        return Probe(table.point, table.check, table.edge, clock, data)

    def settle(self) -> None:
        """Lead of every table: twice the lead at which its first entry stops moving.

        The first entry has the fastest slews of both axes, so the shortest
        window. A stored table holds the doubled lead, so its check starts
        from half of it.
        """
        for key, table in self.tables.items():
            clock, data = table.clock_slews[0], table.data_slews[0]
            probe = self.probe(table, clock, data)
            window = self.window(probe)
            lead = max(window, 0.5 * table.lead)
            self.settles[key] = Settle(probe, lead, window, self.settings, table.starts.get((clock, data)))
        self.execute(list(self.settles.values()))
        for key, settle in self.settles.items():
            table = self.tables[key]
            table.lead = 2.0 * settle.lead
            table.starts.setdefault((settle.probe.clock_slew, settle.probe.data_slew),
                                    (settle.confirm.low, settle.confirm.high))

    def fill(self) -> None:
        """A search at every entry that has no value yet."""
        searches = {}
        for table in self.tables.values():
            for clock in table.clock_slews:
                for data in table.data_slews:
                    if (clock, data) in table.brackets:
                        continue
                    probe = self.probe(table, clock, data)
                    searches[(table.point, table.check, table.edge, clock, data)] = Search(
                        probe, self.lead(probe), self.window(probe), self.settings, table.starts.get((clock, data)))
        self.execute(list(searches.values()))
        for (point, check, edge, clock, data), search in searches.items():
            self.tables[(point, check, edge)].brackets[(clock, data)] = (search.failing, search.passing)

    def check_at(self, table: ConstraintTable, clock: float, data: float, guess: float) -> Check:
        probe = self.probe(table, clock, data)
        low, high = bound_interval(guess, self.settings)
        table.starts.setdefault((clock, data), (low, high))
        return Check(probe, self.lead(probe), low, high)

    def cell_points(self, table: ConstraintTable, row: int, column: int) -> list:
        """(axis, clock slew, data slew, table value) of the nine places judged in a cell.

        These are its centre, its four edge midpoints and the centres of its
        four quarters. The axis is "clock" for a midpoint between two clock
        slews, "data" for one between two data slews, "centre" for the
        centre and "quarter" for a quarter centre. Every value is the
        table's bilinear value from the entries as written, which on an edge
        is the linear interpolation along it.
        """
        values = table.values(self.unit)
        clocks, datas = table.clock_slews, table.data_slews
        clock, data = midpoint(clocks, row), midpoint(datas, column)

        def value(at_clock: float, at_data: float) -> float:
            return bilinear(clocks, datas, values, at_clock, at_data)

        points = [("centre", clock, data, value(clock, data))]
        for side in (column, column + 1):
            guess = linear(clocks[row:row + 2], values[row:row + 2, side], clock)
            points.append(("clock", clock, datas[side], guess))
        for side in (row, row + 1):
            guess = linear(datas[column:column + 2], values[side, column:column + 2], data)
            points.append(("data", clocks[side], data, guess))

        # quarter centres: the geometric middle of each half of both intervals
        quarter_clocks = (midpoint([clocks[row], clock], 0), midpoint([clock, clocks[row + 1]], 0))
        quarter_datas = (midpoint([datas[column], data], 0), midpoint([data, datas[column + 1]], 0))
        for quarter_clock in quarter_clocks:
            for quarter_data in quarter_datas:
                points.append(("quarter", quarter_clock, quarter_data, value(quarter_clock, quarter_data)))
        return points

    def judge(self) -> dict:
        """Checks at the nine places of every cell not judged yet; the failing cells of every table."""
        checks = {}
        for key, table in self.tables.items():
            for row, column in table.cells():
                if table.key(row, column) in table.judged:
                    continue
                checks[(key, row, column)] = [(point, self.check_at(table, *point[1:]))
                                              for point in self.cell_points(table, row, column)]
        self.execute([check for points in checks.values() for _, check in points])
        for (key, row, column), points in checks.items():
            table = self.tables[key]
            table.judged[table.key(row, column)] = [point for point, check in points if not check.inside]
        return {key: [(row, column) for row, column in table.cells() if table.judged[table.key(row, column)]]
                for key, table in self.tables.items()}

    def split(self, failing: dict) -> bool:
        """Intervals that the failing cells split; whether any axis grew."""
        grew = False
        for key, cells in failing.items():
            table = self.tables[key]
            split_clock, split_data = set(), set()
            for row, column in cells:
                # a cell whose edge midpoints pass splits both intervals
                axes = {point[0] for point in table.judged[table.key(row, column)]}
                if not axes & {"clock", "data"}:
                    axes = {"clock", "data"}
                if "clock" in axes:
                    split_clock.add(row)
                if "data" in axes:
                    split_data.add(column)

            # lowest intervals first, up to the axis limit
            old = (list(table.clock_slews), list(table.data_slews), table.values(self.unit))
            room = self.settings.max_points - len(table.clock_slews)
            for row in sorted(sorted(split_clock)[:max(room, 0)], reverse=True):
                table.clock_slews.insert(row + 1, midpoint(table.clock_slews, row))
                grew = True
            room = self.settings.max_points - len(table.data_slews)
            for column in sorted(sorted(split_data)[:max(room, 0)], reverse=True):
                table.data_slews.insert(column + 1, midpoint(table.data_slews, column))
                grew = True

            # a new entry starts from the bound interval of the old table's value there
            for clock in table.clock_slews:
                for data in table.data_slews:
                    if (clock, data) not in table.brackets and (clock, data) not in table.starts:
                        table.starts[(clock, data)] = bound_interval(bilinear(*old, clock, data), self.settings)
        return grew

    def measure(self, failing: dict) -> None:
        """Measured error of every failing point of the failing cells, and the text of each table left out."""
        searches = {}
        for key, cells in failing.items():
            table = self.tables[key]
            for row, column in cells:
                for _, clock, data, guess in table.judged[table.key(row, column)]:
                    if (key, clock, data) in searches:
                        continue
                    probe = self.probe(table, clock, data)
                    searches[(key, clock, data)] = (guess, Search(probe, self.lead(probe), self.window(probe),
                                                                  self.settings, bound_interval(guess, self.settings)))
        self.execute([search for _, search in searches.values()])
        for key, cells in failing.items():
            table = self.tables[key]
            errors = []
            for (where, clock, data), (guess, search) in searches.items():
                if where == key:
                    actual = search.value
                    errors.append((abs(guess - actual) / allowed(actual, self.settings), guess, actual, clock, data))
            ratio, guess, actual, clock, data = max(errors)
            table.worst = {"ratio": round(ratio, 4), "interpolated_ps": round(guess * 1e12, 4),
                           "simulated_ps": round(actual * 1e12, 4),
                           "clock_slew_ps": round(clock * 1e12, 4), "data_slew_ps": round(data * 1e12, 4)}
            table.missed = (f"{table.name} between grid points at {table.point.name}: interpolated "
                            f"{guess * 1e12:.4g} ps, simulated {actual * 1e12:.4g} ps at clock slew "
                            f"{table.worst['clock_slew_ps']:.4g} ps and data slew {table.worst['data_slew_ps']:.4g} ps "
                            f"({ratio:.2f} times the bound), {len(cells)} of {len(table.cells())} cells past the bound")

    def run(self) -> None:
        self.start_tables()
        self.settle()
        failing: dict = {}
        for round_number in range(ROUNDS + 1):
            self.fill()
            failing = {key: cells for key, cells in self.judge().items() if cells}
            log.info("%s: setup and hold round %d, %d of %d tables with a failing cell", self.cell.name,
                     round_number, len(failing), len(self.tables))
            if not failing or round_number == ROUNDS or not self.split(failing):
                break
        if failing:
            self.measure(failing)

    # ------------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------------

    @property
    def values(self) -> dict:
        """Probe: value of every grid entry."""
        return {self.probe(table, clock, data): bracket[1] for table in self.tables.values()
                for (clock, data), bracket in table.brackets.items()
                if clock in table.clock_slews and data in table.data_slews}

    def point_tables(self, point) -> dict:
        """(check, data edge): table of a point, every table that is not left out."""
        return {(check, edge): table for (where, check, edge), table in self.tables.items()
                if where == point and not table.missed}

    def missed(self) -> list:
        """(point name, check, edge, text) of every table left out."""
        return [(point.name, check, edge, table.missed) for (point, check, edge), table in self.tables.items()
                if table.missed]

    def stored_form(self) -> dict:
        """Axes, lead and brackets of every table, by point name, for the committed index."""
        form: dict = {}
        for (point, check, edge), table in self.tables.items():
            form.setdefault(point.name, {})[f"{check} {edge}"] = {
                "lead": table.lead, "clock_slews": list(table.clock_slews), "data_slews": list(table.data_slews),
                "brackets": [[list(table.brackets[(clock, data)]) for data in table.data_slews]
                             for clock in table.clock_slews]}
        return form

    def summary(self) -> dict:
        """Per point and table: the axes, the lead, the cells judged and any miss."""
        record: dict = {}
        for (point, check, edge), table in self.tables.items():
            record.setdefault(point.name, {})[table.name] = {
                "clock_slews": len(table.clock_slews), "data_slews": len(table.data_slews),
                "lead_s": table.lead, "cells_judged": len(table.judged),
                "final_cells": len(table.cells()), "left_out": bool(table.missed), "worst": table.worst}
        return record


def pending_key(cell: str, point: str, check: str, edge: str) -> str:
    """Key of a setup or hold table left out, as signoff/pending lists it."""
    return f"arc:{cell}:{check}:{edge}_constraint:{point}"
