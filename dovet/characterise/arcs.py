# ----------------------------------------------------------------------------
# arcs.py
# Timing arcs of a cell and the edges they are measured on
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from dovet.errors import CharacterisationError
from dovet.kits.base import CellInfo
from dovet.characterise.logic import (NEGATIVE, NON_UNATE, POSITIVE, arc_sense, parse_function, sensitising_states,
                         sum_of_products)
from dovet.characterise.three_state import FIGURES, TIMING_TYPES, driven, enable_arcs, three_state_expression
from dovet.characterise.worker import EDGES, Edges

# halves of a binate arc, each written as a unate timing group with its when
GROUPS = {"positive": POSITIVE, "negative": NEGATIVE}

# what may follow INPUT to OUTPUT in an arc name
SUFFIXES = tuple(GROUPS) + TIMING_TYPES

# timing type of a flip-flop's clock-to-output arc, written non_unate as the kit writes it
CLOCK_EDGE = "rising_edge"


def arc_name(input_pin: str, output_pin: str, suffix: str = "") -> str:
    """Name of an arc: 'A to Y', 'A to SUM positive' for a half of a binate arc, 'TE_B to Z three_state_enable'."""
    if suffix and suffix not in SUFFIXES:
        raise CharacterisationError(f"arc {input_pin} to {output_pin}: '{suffix}' is neither a half of a binate "
                                    "arc nor a three-state timing type")
    return f"{input_pin} to {output_pin}" + (f" {suffix}" if suffix else "")


def name_parts(name: str) -> tuple[str, str, str]:
    """Input, output and suffix of an arc name; the suffix is empty for a combinational unate arc."""
    input_pin, separator, rest = name.partition(" to ")
    output_pin, _, suffix = rest.partition(" ")
    if not separator or not input_pin or not output_pin or " " in suffix or (suffix and suffix not in SUFFIXES):
        raise CharacterisationError(f"'{name}' is not an arc name (INPUT to OUTPUT, then a half of a binate arc "
                                    "or a three-state timing type)")
    return input_pin, output_pin, suffix


def timing_arc_name(related: str, pin: str, sense: str, when: str, timing_type: str = "combinational") -> str:
    """Arc name of a written timing group.

    A three-state group is named by its timing type, and a combinational one
    with a when is a half of a binate arc, named by its sense.
    """
    if timing_type in TIMING_TYPES:
        return arc_name(related, pin, timing_type)
    if not when:
        return arc_name(related, pin)
    halves = [group for group, value in GROUPS.items() if value == sense]
    if not halves:
        raise CharacterisationError(f"timing group {related} to {pin} has a when but timing_sense '{sense}'")
    return arc_name(related, pin, halves[0])


@dataclass(frozen=True)
class Arc:
    input:       str
    output:      str
    states:      tuple
    group:       str = ""                  # positive or negative for a half of a binate arc
    timing_type: str = "combinational"

    # Arcs key every run of a sweep, so the hash skips the side states: equal
    # arcs share their pins, half and timing type, which keeps it true to the
    # generated equality.
    def __hash__(self) -> int:
        return hash((self.input, self.output, self.group, self.timing_type))

    @property
    def name(self) -> str:
        suffix = self.group or (self.timing_type if self.timing_type in TIMING_TYPES else "")
        return arc_name(self.input, self.output, suffix)

    @property
    def figures(self) -> tuple:
        """Figures that the arc's runs give and its tables hold."""
        return FIGURES["combinational" if self.timing_type == CLOCK_EDGE else self.timing_type]

    def input_edges(self, state_index: int) -> tuple:
        """Input edges run in a state: both, or the one edge of an enable or disable arc."""
        if self.timing_type in TIMING_TYPES:
            return (self.states[state_index].input_edge,)
        return EDGES

    @property
    def sense(self) -> str:
        if self.timing_type == CLOCK_EDGE:
            return NON_UNATE
        return arc_sense(self.states)

    @property
    def when(self) -> str:
        """Liberty when of a half of a binate arc: any of its side states; empty for every other arc."""
        if not self.group:
            return ""
        return sum_of_products([state.state for state in self.states])

    def output_edge(self, state_index: int, input_edge: str) -> str:
        if self.timing_type in TIMING_TYPES:
            state = self.states[state_index]
            if input_edge != state.input_edge:
                raise CharacterisationError(f"arc {self.name} runs the input {state.input_edge} only, "
                                            f"not the {input_edge}")
            return state.output_edge
        positive = self.states[state_index].sense == "positive_unate"
        if positive:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def cell_arcs(cell: CellInfo) -> list[Arc]:
    """Every input to output arc with its sensitising side states.

    A three-state output's arcs run only in states that leave its driver on,
    and its enable pins give an enable and a disable arc each.
    """
    arcs = []
    inputs = cell.inputs
    for output in cell.outputs:
        if not output.function:
            raise CharacterisationError(f"{cell.name}: output {output.name} has no function")
        function = parse_function(output.function)
        expression = three_state_expression(output)
        for pin in inputs:
            if pin not in function.variables:
                continue
            states = tuple(state for state in sensitising_states(function, inputs, pin)
                           if driven(expression, state.state.as_dict()))
            if not states:
                continue
            if arc_sense(states) != NON_UNATE:
                arcs.append(Arc(pin, output.name, states))
                continue
            for group, sense in GROUPS.items():
                arcs.append(Arc(pin, output.name, tuple(item for item in states if item.sense == sense), group))
        if expression is not None:
            try:
                arcs += [Arc(pin, output.name, states, timing_type=timing_type)
                         for pin, timing_type, states in enable_arcs(function, expression, inputs)]
            except CharacterisationError as error:
                raise CharacterisationError(f"{cell.name} output {output.name}: {error}") from None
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
