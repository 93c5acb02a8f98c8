# ----------------------------------------------------------------------------
# flipflop.py
# Clock to Q, constraints and pins of a flip-flop
# ----------------------------------------------------------------------------

import dataclasses
import functools
import itertools
import logging
from dataclasses import dataclass

import numpy as np

from dovet.characterise.arcs import CLOCK_EDGE, EDGES, Arc
from dovet.characterise.constraints import CHECKS, START_SIZE, ConstraintSearch
from dovet.characterise.flow import CellFlow, CellModel
from dovet.errors import CharacterisationError
from dovet.kits.base import _read_kit_liberty
from dovet.characterise.liberty import TABLES, number, row
from dovet.liberty_reader import extract_cell
from dovet.characterise.logic import POSITIVE, Sensitisation, SideState
from dovet.characterise.runs import StateRuns, canonical
from dovet.characterise.sequential import ClockedRequest, FlopHarness, data_levels
from dovet.characterise.tables import TableFill

log = logging.getLogger("dovet")


# ----------------------------------------------------------------------------
# Flip-flop of the kit Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Flop:
    """A rising-edge D flip-flop as its kit Liberty gives it."""
    state:   str                 # ff ("IQ", "IQ_N")
    inverse: str
    clock:   str                 # clocked_on
    data:    str                 # next_state
    output:  str                 # the pin whose function is the state


def read_flop(kit, cell) -> Flop | None:
    """The ff group of a cell, or None for a cell without one."""
    return _read_flop(kit.header_liberty, cell)


# every flow asks for the ff group more than once, and the kit Liberty is large
@functools.lru_cache(maxsize=64)
def _read_flop(path, cell) -> Flop | None:
    group = _read_kit_liberty(path, lambda text: extract_cell(text, cell.name, str(path)), f"cell {cell.name}")
    found = group.find("ff")
    if not found:
        return None
    if len(found) > 1 or len(found[0].arguments) != 2:
        raise CharacterisationError(f"{cell.name}: ff groups {[item.arguments for item in found]} are not one "
                                    "pair of state names")
    ff = found[0]
    state, inverse = (name.strip('"') for name in ff.arguments)
    clock = ff.attributes.get("clocked_on", "").strip('"')
    data = ff.attributes.get("next_state", "").strip('"')
    inputs = cell.inputs
    extra = sorted(set(ff.attributes) - {"clocked_on", "next_state"})
    if clock not in inputs or data not in inputs or extra or len(inputs) != 2:
        raise CharacterisationError(f"{cell.name}: this bench characterises a rising-edge D flip-flop with a "
                                    f"clock and a data pin alone, not ff {ff.attributes}")
    outputs = [pin.name for pin in cell.outputs if pin.function == state]
    if len(outputs) != 1 or len(cell.outputs) != 1:
        raise CharacterisationError(f"{cell.name}: one output with function \"{state}\" is needed, the outputs "
                                    f"are {[(pin.name, pin.function) for pin in cell.outputs]}")
    return Flop(state, inverse, clock, data, outputs[0])


def clock_arc(flop: Flop) -> Arc:
    """Clock to output, with the data as the figure's edge rather than a side state.

    The arc's one state is positive: its "rise" run is the clock edge that
    stores a 1, its "fall" run the one that stores a 0, so the bench's
    index set-up, refinement and covering states apply to it unchanged. Its
    timing type makes it a rising_edge group, non_unate, as the kit writes it.
    """
    return Arc(flop.clock, flop.output, (Sensitisation(SideState(()), POSITIVE),), timing_type=CLOCK_EDGE)


# ----------------------------------------------------------------------------
# Clock-to-Q runs
# ----------------------------------------------------------------------------

class ClockRuns(StateRuns):
    """Runs of the clock arc: each "input edge" is the output edge that the stored data gives."""

    def __init__(self, kit, cell, settings, runner, options: tuple = ()):
        super().__init__(kit, cell, settings, runner, options)
        self.flop = read_flop(kit, cell)
        if self.flop is None:
            raise CharacterisationError(f"{cell.name}: no ff group, so no clock arc")

    def harness(self, section: str) -> FlopHarness:
        if section not in self.harnesses:
            self.harnesses[section] = FlopHarness(self.kit, self.cell, section, self.options,
                                                  clock=self.flop.clock, data=self.flop.data)
        return self.harnesses[section]

    def clocked_request(self, point, kind: str, levels: tuple, clock_slew: float, data_slew: float, load: float,
                        context: str, window: float | None = None, separation: float | None = None,
                        clock_levels: tuple = (1, 0, 1), lead: float | None = None) -> ClockedRequest:
        clock_rise, clock_fall = self.ramps(clock_slew)
        data_rise, data_fall = self.ramps(data_slew)
        window = self.window(point, max(clock_slew, data_slew), load) if window is None else window
        return ClockedRequest(
            context=context, kind=kind, temperature=point.temperature, vdd=point.vdd, clock=self.flop.clock,
            data=self.flop.data, output=self.flop.output, data_levels=levels,
            ramps=(clock_rise, clock_fall, data_rise, data_fall), window=window,
            lead=window if lead is None else lead, edges=self.edges,
            clock_levels=clock_levels, separation=separation, loads={self.flop.output: load},
            supplies=self.supplies(point.section), transition=self.expected_transition(point, load))

    def switch_request(self, point, arc, state, slew, load, kind="delay", input_edges=EDGES) -> ClockedRequest:
        """The clock-to-Q run of one output edge, data settled `lead` before the clock."""
        if len(input_edges) != 1 or input_edges[0] not in EDGES or kind != "delay":
            raise CharacterisationError(f"{self.cell.name}: a clock-to-Q run is one delay run of one output edge, "
                                        f"not {kind} {input_edges!r}")
        edge = input_edges[0]
        context = self.context(point, arc, state, slew, load) + f", output {edge}"
        return self.clocked_request(point, "delay", data_levels(edge), slew, self.settings.reference_slew, load,
                                    context)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def leakage_states(flop: Flop) -> list[tuple[str, dict]]:
    """Every clock, data and stored level, with its Liberty when string."""
    states = []
    for clock, data, stored in itertools.product((0, 1), repeat=3):
        levels = {flop.clock: clock, flop.data: data, flop.output: stored}
        when = "&".join(name if level else f"!{name}" for name, level in levels.items())
        states.append((when, levels))
    return states


class ClockFill(TableFill):
    """Tables of the clock arc, and the pins of a flip-flop from clocked runs."""

    def pins(self) -> tuple[dict, dict]:
        """Capacitance (rise, fall) of the clock and the data, and leakage in every stored state.

        The clock's charge is the mean over the runs that store a 1 and a 0,
        each data edge comes from the run that moves the data that way, and
        a DC operating point cannot set the stored level, so leakage is read
        in a transient after a priming edge.
        """
        runs = self.runs
        flop = runs.flop
        settings = self.settings
        slew, load = settings.capacitance_slew, settings.capacitance_load
        groups: dict = {}
        for point in self.points:
            group = groups.setdefault(point.section, [])
            for edge in EDGES:
                context = f"{self.cell.name} capacitance, output {edge} at {point.label()}"
                request = runs.clocked_request(point, "capacitance", data_levels(edge), slew, slew, load, context)
                group.append((("capacitance", point, edge), request))
            for when, levels in leakage_states(flop):
                context = f"{self.cell.name} leakage {when} at {point.label()}"
                stored, clock, data = levels[flop.output], levels[flop.clock], levels[flop.data]
                request = runs.clocked_request(point, "leakage", (stored, data, data), slew, slew,
                                               settings.first_load, context, clock_levels=(1, clock, clock))
                group.append((("leakage", point, when), request))
        results = runs.run_sections(groups)

        capacitance, leakage = {}, {}
        for point in self.points:
            clock = [results[("capacitance", point, edge)]["clock"] for edge in EDGES]
            data = {}
            for edge in EDGES:
                data.update(results[("capacitance", point, edge)]["data"])
            capacitance[(point, flop.clock)] = (float(np.mean([item["rise"] for item in clock])),
                                                float(np.mean([item["fall"] for item in clock])))
            capacitance[(point, flop.data)] = (data["rise"], data["fall"])
            for when, _ in leakage_states(flop):
                leakage[(point, when)] = results[("leakage", point, when)]["power"]
        return capacitance, leakage


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ConstraintGrid:
    """A setup or hold table as written: rows by clock slew, columns by data slew, in seconds."""
    clock_slews: tuple
    data_slews:  tuple
    values:      np.ndarray


@dataclass
class FlopModel(CellModel):
    """A cell model with the flip-flop's state and its setup and hold tables."""
    flop:              Flop | None = None
    constraints:       dict = dataclasses.field(default_factory=dict)   # (check, data edge): ConstraintGrid
    constraint_missed: list = dataclasses.field(default_factory=list)   # (check, data edge, text)


class FlopFlow(CellFlow):
    """A flip-flop: the clock arc as every arc of the bench, then setup and hold at every point."""

    runs_type = ClockRuns
    fill_type = ClockFill

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.search: ConstraintSearch | None = None

    @staticmethod
    def arcs_of(kit, cell) -> list[Arc]:
        flop = read_flop(kit, cell)
        if flop is None:
            raise CharacterisationError(f"{cell.name}: no ff group")
        return [clock_arc(flop)]

    def constraint_slews(self) -> list:
        """First, middle and last slew of the clock arc's first index."""
        slews = self.index.first_index(self.arcs[0])[0]
        chosen = [canonical(value) for value in (slews[0], slews[len(slews) // 2], slews[-1])]
        if len(set(chosen)) != START_SIZE:
            raise CharacterisationError(f"{self.cell.name}: constraint slews {chosen} are not {START_SIZE} apart")
        return chosen

    def stored_constraints(self) -> dict:
        """Setup and hold tables that the committed index holds, by point name."""
        if self.stored is None:
            return {}
        return self.stored.get("constraints") or {}

    def constraints(self, points) -> ConstraintSearch:
        log.info("%s: setup and hold at %d points", self.cell.name, len(points))
        search = ConstraintSearch(self.state_runs, points, self.constraint_slews(), self.stored_constraints())
        search.run()
        return search

    def build_index(self) -> None:
        """The clock arc's index, then setup and hold at the bench's own points."""
        super().build_index()
        if self.points:
            self.search = self.constraints(self.points)

    def index_entry(self) -> dict:
        entry = super().index_entry()
        if self.search is not None:
            entry["constraints"] = self.search.stored_form()
        return entry

    @property
    def constraint_missed(self) -> list:
        """(point name, check, data edge, text) of every table left out."""
        search = getattr(self, "search", None)
        return search.missed() if search is not None else []

    def finish(self) -> list[CellModel]:
        models = super().finish()
        # an index refined in this run has searched the same points already
        if self.search is None or self.search.points != self.points:
            self.search = self.constraints(self.points)
        unit = self.kit.header.time_unit
        flop = self.state_runs.flop
        result = []
        for model in models:
            grids = {key: ConstraintGrid(tuple(table.clock_slews), tuple(table.data_slews), table.values(unit))
                     for key, table in self.search.point_tables(model.point).items()}
            missed = [(check, edge, text) for name, check, edge, text in self.search.missed()
                      if name == model.point.name]
            result.append(FlopModel(**{item.name: getattr(model, item.name) for item in dataclasses.fields(CellModel)},
                                    flop=flop, constraints=grids, constraint_missed=missed))
        return result


def flow_type(kit, cell) -> type:
    """FlopFlow for a cell with an ff group, CellFlow for any other."""
    return FlopFlow if read_flop(kit, cell) is not None else CellFlow


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def constraint_template(model: FlopModel, check: str, edge: str) -> str:
    return f"constraint_{model.cell.name}_{model.flop.data}_{model.flop.clock}_{check}_{edge}"


def write_templates(writer, model: FlopModel) -> None:
    """One template a setup or hold table, clock slew by data slew, since each table has its own axes."""
    for check in CHECKS:
        for edge in EDGES:
            grid = model.constraints.get((check, edge))
            if grid is None:
                continue
            writer.emit(1, f'lu_table_template ("{constraint_template(model, check, edge)}") {{')
            writer.emit(2, "variable_1 : related_pin_transition;")
            writer.emit(2, "variable_2 : constrained_pin_transition;")
            writer.emit(2, f'index_1 ("{row(writer.time(grid.clock_slews))}");')
            writer.emit(2, f'index_2 ("{row(writer.time(grid.data_slews))}");')
            writer.emit(1, "}")


def write_cell(writer, model: FlopModel) -> None:
    """A flip-flop cell: its ff group, a clock pin, setup and hold on the data, a rising_edge arc on the output."""
    cell, flop = model.cell, model.flop
    writer.cell_head(model)
    writer.emit(2, f'ff ("{flop.state}", "{flop.inverse}") {{')
    writer.emit(3, f'clocked_on : "{flop.clock}";')
    writer.emit(3, f'next_state : "{flop.data}";')
    writer.emit(2, "}")
    writer.pg_pins(cell)
    power, ground = writer.kit.related_supplies(cell)

    # inputs
    for name in (flop.clock, flop.data):
        writer.emit(2, f'pin ("{name}") {{')
        writer.emit(3, "direction : input;")
        if name == flop.clock:
            writer.emit(3, "clock : true;")
        writer.capacitances(*model.capacitance[name])
        writer.emit(3, f"related_power_pin : {power};")
        writer.emit(3, f"related_ground_pin : {ground};")
        if name == flop.data:
            for check in CHECKS:
                write_constraint(writer, model, check)
        writer.emit(2, "}")

    # output
    output = cell.pin(flop.output)
    writer.emit(2, f'pin ("{output.name}") {{')
    writer.emit(3, "direction : output;")
    writer.emit(3, f'function : "{output.function}";')
    writer.emit(3, f"max_capacitance : {number(writer.capacitance(model.max_capacitance[output.name]))};")
    writer.emit(3, f"related_power_pin : {power};")
    writer.emit(3, f"related_ground_pin : {ground};")
    for table in model.arcs:
        writer.emit(3, "timing () {")
        writer.emit(4, f'related_pin : "{table.arc.input}";')
        writer.emit(4, f"timing_sense : {table.arc.sense};")
        writer.emit(4, f"timing_type : {table.arc.timing_type};")
        writer.delay_tables(cell.name, table, TABLES)
        writer.emit(3, "}")
    for table in model.arcs:
        writer.internal_power(cell.name, table)
    writer.emit(2, "}")
    writer.emit(1, "}")


def write_constraint(writer, model: FlopModel, check: str) -> None:
    """One setup or hold group: rise_constraint for the data rising, fall_constraint for it falling.

    A table left out is not written, and a group with neither table is not written at all.
    """
    edges = [edge for edge in EDGES if (check, edge) in model.constraints]
    if not edges:
        return
    writer.emit(3, "timing () {")
    writer.emit(4, f'related_pin : "{model.flop.clock}";')
    writer.emit(4, f"timing_type : {check};")
    for edge in edges:
        grid = model.constraints[(check, edge)]
        values = np.asarray(grid.values)
        if values.shape != (len(grid.clock_slews), len(grid.data_slews)):
            raise CharacterisationError(f"{model.cell.name} {check} {edge}: table shape {values.shape} does not "
                                        "match its index")
        writer.emit(4, f'{edge}_constraint ("{constraint_template(model, check, edge)}") {{')
        writer.values(5, writer.time(values))
        writer.emit(4, "}")
    writer.emit(3, "}")
