# ----------------------------------------------------------------------------
# arcs.py
# Timing arcs of a cell and the edges they are measured on
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from dovet.errors import CharacterisationError
from dovet.kits.base import CellInfo
from dovet.logic import arc_sense, parse_function, sensitising_states
from dovet.worker import EDGES, Edges


@dataclass(frozen=True)
class Arc:
    input:  str
    output: str
    states: tuple

    # Arcs key every run of a sweep, so the hash skips the side states: equal
    # arcs share their pins, which keeps it true to the generated equality.
    def __hash__(self) -> int:
        return hash((self.input, self.output))

    @property
    def name(self) -> str:
        return f"{self.input} to {self.output}"

    @property
    def sense(self) -> str:
        return arc_sense(self.states)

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
            arc = Arc(pin, output.name, states)
            if arc.sense == "non_unate":
                raise CharacterisationError(f"{cell.name}: arc {arc.name} is binate, "
                                            "which this bench does not write yet")
            arcs.append(arc)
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
