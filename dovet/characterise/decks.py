# ----------------------------------------------------------------------------
# decks.py
# Cell harness deck and the stimulus of one run
# ----------------------------------------------------------------------------

import functools
import hashlib
from dataclasses import dataclass
from importlib import resources
from string import Template

from dovet.errors import SimulationError
from dovet.kits.base import CellInfo, Kit, subckt_ports

TEMPLATE  = "cell"
TEMPLATES = ("cell", "sequential")

CHARGE_GAIN            = 1000.0
INTEGRATOR_CAPACITANCE = 1e-9
INTEGRATOR_RESISTANCE  = 1e6
CHARGE_SCALE           = INTEGRATOR_CAPACITANCE / CHARGE_GAIN


@functools.lru_cache(maxsize=None)
def template_text(name: str = TEMPLATE) -> str:
    if name not in TEMPLATES:
        raise SimulationError(f"no deck template '{name}'")
    return resources.files("dovet").joinpath("characterise", "decks", f"{name}.sp").read_text()


def node(pin: str) -> str:
    return pin.lower()


def supply_source(pin: str) -> str:
    return f"V{pin.lower()}"


def input_source(pin: str) -> str:
    return f"Vin_{pin.lower()}"


def load_element(pin: str) -> str:
    return f"Cload_{pin.lower()}"


def hold_source(pin: str) -> str:
    return f"Vhold_{pin.lower()}"


def gate_source(pin: str) -> str:
    return f"Vgate_{pin.lower()}"


def hold_node(pin: str) -> str:
    return f"hold_{pin.lower()}"


def gate_node(pin: str) -> str:
    return f"gate_{pin.lower()}"


number = "{:.12g}".format


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    """Every value of the harness that changes between runs.

    The worker loads the harness once and sets these by `alter`, so the
    rendered deck and the altered circuit hold the same values.
    """
    temperature: float
    supplies:    tuple                     # (pin, volts)
    inputs:      tuple                     # (pin, dc volts, PWL times and volts)
    loads:       tuple                     # (output pin, farads)
    holds:       tuple = ()                # (three-state output pin, level PWL, gate PWL)

    def alterations(self) -> list[tuple[str, object]]:
        """(device parameter, value) for every value of the stimulus."""
        items = [(f"@{supply_source(pin).lower()}[dc]", volts) for pin, volts in self.supplies]
        for pin, dc, pwl in self.inputs:
            items.append((f"@{input_source(pin).lower()}[dc]", dc))
            items.append((f"@{input_source(pin).lower()}[pwl]", tuple(pwl)))
        items += [(f"@{load_element(pin).lower()}[capacitance]", farads) for pin, farads in self.loads]
        for pin, level, gate in self.holds:
            for source, pwl in ((hold_source(pin), level), (gate_source(pin), gate)):
                items.append((f"@{source.lower()}[dc]", pwl[1]))
                items.append((f"@{source.lower()}[pwl]", tuple(pwl)))
        return items

    def input_corners(self) -> dict[str, list[tuple[float, float]]]:
        """(time, volts) at each PWL corner, keyed by the input node."""
        return {node(pin): list(zip(pwl[0::2], pwl[1::2])) for pin, _, pwl in self.inputs}

    def hold_corners(self) -> dict[str, list[tuple[float, float]]]:
        """(time, value) at each PWL corner of the hold sources, keyed by their nodes."""
        corners = {}
        for pin, level, gate in self.holds:
            corners[hold_node(pin)] = list(zip(level[0::2], level[1::2]))
            corners[gate_node(pin)] = list(zip(gate[0::2], gate[1::2]))
        return corners


def edge_pwl(start: float, final: float, edge: float, ramp: float, stop: float) -> tuple:
    """One ramp from start to final at `edge`, flat where the two are equal.

    Every input carries the same five corners, so an `alter` of the vector
    never changes its length.
    """
    return (0.0, start, edge, start, edge + ramp, final, stop, final, stop + ramp, final)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Harness:
    """One cell in the harness deck, at one model section."""

    template = TEMPLATE

    kit:      Kit
    cell:     CellInfo
    section:  str
    options:  tuple = ()

    @property
    def key(self) -> tuple[str, str]:
        return (self.cell.name, self.section)

    # The parts that stay fixed for a harness are worked out once, and a cache
    # key takes their digest in place of the deck of every request.
    @functools.cached_property
    def digest(self) -> str:
        fixed = self._fixed
        text = repr((self.cell.name, self.section, self.cell.inputs, [pin.name for pin in self.cell.outputs],
                     fixed["supply_pins"], sorted(fixed["static"].items()), fixed["template"].template,
                     fixed["holds"]))
        return hashlib.sha256(text.encode()).hexdigest()

    @functools.cached_property
    def ports(self) -> list[str]:
        return subckt_ports(self.kit.netlist, self.cell.name)

    def supply_pins(self) -> list[str]:
        return list(self._fixed["supply_pins"])

    def hold_pins(self) -> list[str]:
        """Three-state outputs, each with a hold element."""
        return list(self._fixed["holds"])

    @functools.cached_property
    def _fixed(self) -> dict:
        ports = self.ports
        missing = [port for port in ports
                   if port not in self.cell.supplies and port not in [pin.name for pin in self.cell.pins]]
        if missing:
            raise SimulationError(f"{self.cell.name}: netlist ports {missing} are not pins of the Liberty view")
        supply_pins = [port for port in ports if port in self.cell.supplies]
        holds = [pin.name for pin in self.cell.outputs if pin.three_state]

        # each integrator holds CHARGE_GAIN times the charge, well above chgtol
        integrators = []
        sources = [supply_source(pin) for pin in supply_pins if self.kit.supply_level(pin) == "vdd"]
        sources += [input_source(pin) for pin in self.cell.inputs]
        sources += [hold_source(pin) for pin in holds]
        for source in sources:
            name = source.lower()
            integrators += [f"Fq_{name} 0 q_{name} {source} {CHARGE_GAIN:g}",
                            f"Cq_{name} q_{name} 0 {INTEGRATOR_CAPACITANCE:g}",
                            f"Rq_{name} q_{name} 0 {INTEGRATOR_RESISTANCE:g}"]
        return {
            "supply_pins": tuple(supply_pins),
            "holds":       tuple(holds),
            "expected":    (set(supply_pins), set(self.cell.inputs), {pin.name for pin in self.cell.outputs},
                            set(holds)),
            "template":    Template(template_text(self.template)),
            "static": {
                "cell":        self.cell.name,
                "models":      "\n".join(self.kit.model_lines(self.section)),
                "netlist":     str(self.kit.netlist),
                "options":     "\n".join(self.kit.option_lines() + [f".options {option}" for option in self.options]),
                "integrators": "\n".join(integrators),
                "nodes":       " ".join(node(port) for port in ports),
            },
        }

    def supplies(self) -> list[tuple[str, str]]:
        """(pin, "vdd" or "gnd") for every supply and well pin of the cell."""
        return [(pin, self.kit.supply_level(pin)) for pin in self.supply_pins()]

    def default_stimulus(self) -> Stimulus:
        """The values the harness is loaded with; every run alters all of them."""
        vdd = self.kit.header.nom_voltage
        supplies = tuple((pin, vdd if self.kit.supply_level(pin) == "vdd" else 0.0) for pin in self.supply_pins())
        inputs = tuple((pin, 0.0, edge_pwl(0.0, 0.0, 2e-11, 1e-11, 1e-9)) for pin in self.cell.inputs)
        loads = tuple((pin.name, 1e-15) for pin in self.cell.outputs)
        holds = tuple((pin, edge_pwl(0.0, 0.0, 2e-11, 1e-11, 1e-9), edge_pwl(0.0, 0.0, 2e-11, 1e-11, 1e-9))
                      for pin in self.hold_pins())
        return Stimulus(25.0, supplies, inputs, loads, holds)

    def render(self, stimulus: Stimulus, analysis: str = "") -> str:
        """The deck exactly as it runs, with every value written in."""
        fixed = self._fixed
        supplies = dict(stimulus.supplies)
        inputs = {pin: (dc, pwl) for pin, dc, pwl in stimulus.inputs}
        loads = dict(stimulus.loads)
        holds = {pin: (level, gate) for pin, level, gate in stimulus.holds}
        if (set(supplies), set(inputs), set(loads), set(holds)) != fixed["expected"]:
            raise SimulationError(f"{self.cell.name}: the stimulus does not name every supply, input, load "
                                  f"and hold of the harness")

        supply_lines = [f"{supply_source(pin)} {node(pin)} 0 DC {number(supplies[pin])}"
                        for pin in fixed["supply_pins"]]
        input_lines = []
        for pin in self.cell.inputs:
            dc, pwl = inputs[pin]
            corners = " ".join(map(number, pwl))
            input_lines.append(f"{input_source(pin)} {node(pin)} 0 DC {number(dc)} PWL({corners})")
        load_lines = [f"{load_element(pin.name)} {node(pin.name)} 0 {number(loads[pin.name])}"
                      for pin in self.cell.outputs]
        hold_lines = []
        for pin in fixed["holds"]:
            level, gate = holds[pin]
            hold_lines += [f"{hold_source(pin)} {hold_node(pin)} 0 DC {number(level[1])} "
                           f"PWL({' '.join(map(number, level))})",
                           f"{gate_source(pin)} {gate_node(pin)} 0 DC {number(gate[1])} "
                           f"PWL({' '.join(map(number, gate))})",
                           f"Bhold_{pin.lower()} {node(pin)} {hold_node(pin)} "
                           f"I = v({gate_node(pin)}) * (v({node(pin)}) - v({hold_node(pin)}))"]

        substitutions = dict(fixed["static"])
        substitutions.update({
            "supplies":    "\n".join(supply_lines),
            "inputs":      "\n".join(input_lines),
            "loads":       "\n".join(load_lines),
            "holds":       "\n".join(hold_lines),
            "temperature": number(stimulus.temperature),
            "analysis":    analysis,
        })
        return fixed["template"].substitute(substitutions)
