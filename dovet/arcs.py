# ----------------------------------------------------------------------------
# arcs.py
# Timing arcs of a cell and the edges they are measured on
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from dovet.errors import CharacterisationError
from dovet.kits.base import CellInfo
from dovet.logic import arc_sense, parse_function, sensitising_states
from dovet.three_state import FIGURES, TIMING_TYPES, driven, enable_arcs, three_state_expression
from dovet.worker import EDGES, Edges


@dataclass(frozen=True)
class Arc:
    input:       str
    output:      str
    states:      tuple
    timing_type: str = "combinational"

    # Arcs key every run of a sweep, so the hash skips the side states: equal
    # arcs share their pins, which keeps it true to the generated equality.
    def __hash__(self) -> int:
        return hash((self.input, self.output, self.timing_type))

    @property
    def name(self) -> str:
        if self.timing_type in TIMING_TYPES:
            return f"{self.input} to {self.output} {self.timing_type}"
        return f"{self.input} to {self.output}"

    @property
    def figures(self) -> tuple:
        """Figures that the arc's runs give and its tables hold."""
        return FIGURES[self.timing_type]

    def input_edges(self, state_index: int) -> tuple:
        """Input edges run in a state: both, or the one edge of an enable or disable arc."""
        if self.timing_type in TIMING_TYPES:
            return (self.states[state_index].input_edge,)
        return EDGES

    @property
    def sense(self) -> str:
        return arc_sense(self.states)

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
            arc = Arc(pin, output.name, states)
            if arc.sense == "non_unate":
                raise CharacterisationError(f"{cell.name}: arc {arc.name} is binate, "
                                            "which this bench does not write yet")
            arcs.append(arc)
        if expression is not None:
            try:
                arcs += [Arc(pin, output.name, states, timing_type)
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
