# ----------------------------------------------------------------------------
# decks.py
# Harness decks rendered from the templates
# ----------------------------------------------------------------------------

import hashlib
from dataclasses import dataclass
from importlib import resources
from string import Template

from dovet.errors import SimulationError
from dovet.kits.base import CellInfo, Kit, subckt_ports

TEMPLATES = ("delay", "capacitance", "leakage")

CHARGE_GAIN            = 1000.0
INTEGRATOR_CAPACITANCE = 1e-9
INTEGRATOR_RESISTANCE  = 1e6
CHARGE_SCALE           = INTEGRATOR_CAPACITANCE / CHARGE_GAIN


def template_text(name: str) -> str:
    if name not in TEMPLATES:
        raise SimulationError(f"no deck template '{name}'")
    return resources.files("dovet").joinpath("decks", f"{name}.sp").read_text()


def templates_digest() -> str:
    hasher = hashlib.sha256()
    for name in TEMPLATES:
        hasher.update(template_text(name).encode())
    for module in ("measure.py", "worker.py", "decks.py", "session.py"):
        hasher.update(resources.files("dovet").joinpath(module).read_bytes())
    return hasher.hexdigest()


def node(pin: str) -> str:
    return pin.lower()


def supply_source(pin: str) -> str:
    return f"V{pin.lower()}"


def input_source(pin: str) -> str:
    return f"Vin_{pin.lower()}"


@dataclass(frozen=True)
class Harness:
    """One cell in one deck template, at one model section."""

    kit:      Kit
    cell:     CellInfo
    section:  str
    template: str
    options:  tuple = ()

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.cell.name, self.section, self.template)

    @property
    def ports(self) -> list[str]:
        return subckt_ports(self.kit.netlist, self.cell.name)

    def supplies(self) -> list[tuple[str, str]]:
        """(source vector, level) for every supply and well pin of the cell."""
        pins = [port for port in self.ports if port in self.cell.supplies]
        return [(f"{supply_source(pin)}#branch", self.kit.supply_level(pin)) for pin in pins]

    def parameter_defaults(self, vdd: float) -> dict[str, float]:
        values = {"vdd": vdd}
        if self.template == "leakage":
            values.update({f"level_{pin.lower()}": 0.0 for pin in self.cell.inputs})
            return values
        values.update({"ramp_rise": 1e-11, "ramp_fall": 1e-11, "first_edge": 2e-11, "second_edge": 1e-9})
        for pin in self.cell.inputs:
            values[f"low_{pin.lower()}"] = 0.0
            values[f"high_{pin.lower()}"] = 0.0
        for pin in self.cell.outputs:
            values[f"load_{pin.name.lower()}"] = 1e-15
        return values

    def render(self, values: dict[str, float], temperature: float, analysis: str = "") -> str:
        """The deck exactly as it runs, with every parameter written in."""
        ports = self.ports
        missing = [port for port in ports
                   if port not in self.cell.supplies and port not in [pin.name for pin in self.cell.pins]]
        if missing:
            raise SimulationError(f"{self.cell.name}: netlist ports {missing} are not pins of the Liberty view")

        fixed = {"vdd", "ramp_rise", "ramp_fall", "first_edge", "second_edge"}
        own = [name for name in values if name not in fixed]
        parameters = "\n".join(f".param {name}={values[name]:.12g}" for name in own)

        supplies = []
        for pin in [port for port in ports if port in self.cell.supplies]:
            level = "{vdd}" if self.kit.supply_level(pin) == "vdd" else "0"
            supplies.append(f"{supply_source(pin)} {node(pin)} 0 {level}")

        inputs = []
        for pin in self.cell.inputs:
            name = pin.lower()
            if self.template == "leakage":
                inputs.append(f"{input_source(pin)} {node(pin)} 0 {{level_{name}}}")
                continue
            inputs.append(
                f"{input_source(pin)} {node(pin)} 0 PWL(0 {{low_{name}}} {{first_edge}} {{low_{name}}} "
                f"{{first_edge+ramp_rise}} {{high_{name}}} {{second_edge}} {{high_{name}}} "
                f"{{second_edge+ramp_fall}} {{low_{name}}})")

        loads = [f"Cload_{pin.name.lower()} {node(pin.name)} 0 {{load_{pin.name.lower()}}}"
                 for pin in self.cell.outputs]

        # each integrator holds CHARGE_GAIN times the charge, well above chgtol
        integrators = []
        if self.template != "leakage":
            sources = [supply_source(pin) for pin in ports
                       if pin in self.cell.supplies and self.kit.supply_level(pin) == "vdd"]
            sources += [input_source(pin) for pin in self.cell.inputs]
            for source in sources:
                name = source.lower()
                integrators += [f"Fq_{name} 0 q_{name} {source} {CHARGE_GAIN:g}",
                                f"Cq_{name} q_{name} 0 {INTEGRATOR_CAPACITANCE:g}",
                                f"Rq_{name} q_{name} 0 {INTEGRATOR_RESISTANCE:g}"]

        substitutions = {
            "cell":        self.cell.name,
            "models":      "\n".join(self.kit.model_lines(self.section)),
            "netlist":     str(self.kit.netlist),
            "options":     "\n".join(self.kit.option_lines() + [f".options {option}" for option in self.options]),
            "parameters":  parameters,
            "supplies":    "\n".join(supplies),
            "inputs":      "\n".join(inputs),
            "loads":       "\n".join(loads),
            "integrators": "\n".join(integrators),
            "nodes":       " ".join(node(port) for port in ports),
            "temperature": f"{temperature:.12g}",
            "analysis":    analysis,
        }
        for name in fixed:
            if name in values:
                substitutions[name] = f"{values[name]:.12g}"
        try:
            return Template(template_text(self.template)).substitute(substitutions)
        except KeyError as error:
            raise SimulationError(f"deck template {self.template} needs a value for {error}") from None
