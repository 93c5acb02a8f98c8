# ----------------------------------------------------------------------------
# arcs.py
# Timing arcs of a cell and the edges they are measured on
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from dovet.errors import CharacterisationError
from dovet.kits.base import CellInfo
from dovet.logic import (NEGATIVE, NON_UNATE, POSITIVE, arc_sense, parse_function, sensitising_states,
                         sum_of_products)
from dovet.worker import EDGES, Edges

# halves of a binate arc, each written as a unate timing group with its when
GROUPS = {"positive": POSITIVE, "negative": NEGATIVE}


def arc_name(input_pin: str, output_pin: str, group: str = "") -> str:
    """Name of an arc: 'A to Y', or 'A to SUM positive' for a half of a binate arc."""
    if group and group not in GROUPS:
        raise CharacterisationError(f"arc {input_pin} to {output_pin}: '{group}' is not a half of a binate arc")
    return f"{input_pin} to {output_pin}" + (f" {group}" if group else "")


def name_parts(name: str) -> tuple[str, str, str]:
    """Input, output and half of an arc name; the half is empty for a unate arc."""
    input_pin, separator, rest = name.partition(" to ")
    output_pin, _, group = rest.partition(" ")
    if not separator or not input_pin or not output_pin or " " in group or (group and group not in GROUPS):
        raise CharacterisationError(f"'{name}' is not an arc name (INPUT to OUTPUT, and a half of a binate arc)")
    return input_pin, output_pin, group


def timing_arc_name(related: str, pin: str, sense: str, when: str) -> str:
    """Arc name of a written timing group: one with a when is a half of a binate arc, named by its sense."""
    if not when:
        return arc_name(related, pin)
    halves = [group for group, value in GROUPS.items() if value == sense]
    if not halves:
        raise CharacterisationError(f"timing group {related} to {pin} has a when but timing_sense '{sense}'")
    return arc_name(related, pin, halves[0])


@dataclass(frozen=True)
class Arc:
    input:  str
    output: str
    states: tuple
    group:  str = ""          # positive or negative for a half of a binate arc

    # Arcs key every run of a sweep, so the hash skips the side states: equal
    # arcs share their pins and half, which keeps it true to the generated equality.
    def __hash__(self) -> int:
        return hash((self.input, self.output, self.group))

    @property
    def name(self) -> str:
        return arc_name(self.input, self.output, self.group)

    @property
    def sense(self) -> str:
        return arc_sense(self.states)

    @property
    def when(self) -> str:
        """Liberty when of a half of a binate arc: any of its side states; empty for a unate arc."""
        if not self.group:
            return ""
        return sum_of_products([state.state for state in self.states])

    def output_edge(self, state_index: int, input_edge: str) -> str:
        positive = self.states[state_index].sense == "positive_unate"
        if positive:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def cell_arcs(cell: CellInfo) -> list[Arc]:
    """Every input to output arc with its sensitising side states."""
    arcs = []
    inputs = cell.inputs
    for output in cell.outputs:
        if not output.function:
            raise CharacterisationError(f"{cell.name}: output {output.name} has no function")
        function = parse_function(output.function)
        for pin in inputs:
            if pin not in function.variables:
                continue
            states = tuple(sensitising_states(function, inputs, pin))
            if not states:
                continue
            if arc_sense(states) != NON_UNATE:
                arcs.append(Arc(pin, output.name, states))
                continue
            for group, sense in GROUPS.items():
                arcs.append(Arc(pin, output.name, tuple(item for item in states if item.sense == sense), group))
    if not arcs:
        raise CharacterisationError(f"{cell.name}: no sensitisable arc")
    return arcs


def header_edges(header) -> Edges:
    """Thresholds of the kit header as the worker measures them."""
    return Edges(header.input_threshold_rise, header.input_threshold_fall,
                 header.output_threshold_rise, header.output_threshold_fall,
                 header.slew_lower_rise, header.slew_upper_rise,
                 header.slew_lower_fall, header.slew_upper_fall,
                 header.slew_derate)
