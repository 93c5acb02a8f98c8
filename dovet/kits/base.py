# ----------------------------------------------------------------------------
# base.py
# Kit adapter base, Liberty header and cell views
# ----------------------------------------------------------------------------

import functools
import hashlib
import math
import os
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from dovet.errors import KitError
from dovet.liberty_reader import LibertyError, extract_cell, parse_liberty_header

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

UNIT_PATTERN = re.compile(r"^\s*([0-9.eE+-]+)\s*([fpnumk]?)(s|v|w|a|ohm|f)\s*$", re.IGNORECASE)


def parse_unit(text: str, expected: str, source: str) -> float:
    match = UNIT_PATTERN.match(text.strip().strip('"'))
    if not match or match.group(3).lower() != expected:
        raise KitError(f"{source}: unit '{text}' is not a {expected} unit")
    prefix = match.group(2)
    prefix = prefix if prefix in ("k", "K") else prefix.lower()
    return float(match.group(1)) * SCALE[prefix.lower()]


def capacitance_unit(library, source: str) -> float:
    """Farads of a library's capacitive_load_unit."""
    loads = library.complex_values("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2:
        raise KitError(f"{source}: library header has no valid 'capacitive_load_unit'")
    value, unit = loads[0][0], loads[0][1].strip().strip('"').lower()
    if unit[-1:] != "f":
        raise KitError(f"{source}: capacitive_load_unit {loads[0]} is not a capacitance")
    try:
        return float(value) * SCALE[unit[:-1]]
    except (ValueError, KeyError):
        raise KitError(f"{source}: capacitive_load_unit {loads[0]} is not a capacitance") from None


def library_units(library, source: str) -> tuple[float, float]:
    """Seconds of a library's time_unit and farads of its capacitive_load_unit."""
    if "time_unit" not in library.attributes:
        raise KitError(f"{source}: library header has no 'time_unit'")
    return parse_unit(library.attributes["time_unit"], "s", source), capacitance_unit(library, source)


# ----------------------------------------------------------------------------
# Liberty header of a kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Header:
    source:                 str
    nom_voltage:            float
    nom_temperature:        float
    input_threshold_rise:   float
    input_threshold_fall:   float
    output_threshold_rise:  float
    output_threshold_fall:  float
    slew_lower_rise:        float
    slew_lower_fall:        float
    slew_upper_rise:        float
    slew_upper_fall:        float
    slew_derate:            float
    default_max_transition: float
    time_unit:              float
    voltage_unit:           float
    capacitance_unit:       float
    leakage_power_unit:     float
    current_unit:           float
    resistance_unit:        float
    unit_text:              dict = field(default_factory=dict, compare=False)

    @property
    def energy_unit(self) -> float:
        return self.capacitance_unit * self.voltage_unit ** 2

    def thresholds(self, edge: str) -> tuple[float, float, float]:
        """Delay threshold and slew thresholds of an edge, as fractions of the swing."""
        if edge == "rise":
            return self.output_threshold_rise, self.slew_lower_rise, self.slew_upper_rise
        if edge == "fall":
            return self.output_threshold_fall, self.slew_lower_fall, self.slew_upper_fall
        raise KitError(f"unknown edge '{edge}'")

    def input_threshold(self, edge: str) -> float:
        return self.input_threshold_rise if edge == "rise" else self.input_threshold_fall

    def ramp_time(self, slew: float, edge: str) -> float:
        """Full 0 to 100 % ramp whose threshold-to-threshold time matches a Liberty slew."""
        _, lower, upper = self.thresholds(edge)
        return slew * self.slew_derate / (upper - lower)


HEADER_PERCENTS = {
    "input_threshold_rise":  "input_threshold_pct_rise",
    "input_threshold_fall":  "input_threshold_pct_fall",
    "output_threshold_rise": "output_threshold_pct_rise",
    "output_threshold_fall": "output_threshold_pct_fall",
    "slew_lower_rise":       "slew_lower_threshold_pct_rise",
    "slew_lower_fall":       "slew_lower_threshold_pct_fall",
    "slew_upper_rise":       "slew_upper_threshold_pct_rise",
    "slew_upper_fall":       "slew_upper_threshold_pct_fall",
}


def _number(attributes: dict, key: str, source: str) -> float:
    if key not in attributes:
        raise KitError(f"{source}: library header has no '{key}'")
    try:
        value = float(attributes[key].strip('"'))
    except ValueError:
        raise KitError(f"{source}: '{key}' is not a number: {attributes[key]!r}") from None
    if not math.isfinite(value):
        raise KitError(f"{source}: '{key}' is not a finite number: {attributes[key]!r}")
    return value


def _read_kit_liberty(path: Path, parse, what: str):
    """Parse part of a shipped Liberty file; any fault is a KitError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit Liberty {path}: {error}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise KitError(f"garbled kit Liberty {what}: {error}") from None


def read_header(path: Path) -> Header:
    """Read units, thresholds, derate and nominal conditions of a shipped Liberty file."""
    source = str(path)
    library = _read_kit_liberty(path, lambda text: parse_liberty_header(text, source), "header")
    attributes = library.attributes

    # Thresholds in percent. Neither rail can serve, because a waveform that
    # starts or settles on a rail never crosses it.
    fractions = {}
    for name, key in HEADER_PERCENTS.items():
        value = _number(attributes, key, source)
        if not 0.0 < value < 100.0:
            raise KitError(f"{source}: '{key}' = {value} must lie strictly between 0 and 100 %")
        fractions[name] = value / 100.0
    for edge in ("rise", "fall"):
        if fractions[f"slew_lower_{edge}"] >= fractions[f"slew_upper_{edge}"]:
            raise KitError(f"{source}: slew thresholds of the {edge} edge are not ordered")

    # units
    units = {}
    texts = {}
    for name, key, kind in (("time_unit", "time_unit", "s"), ("voltage_unit", "voltage_unit", "v"),
                            ("leakage_power_unit", "leakage_power_unit", "w"),
                            ("current_unit", "current_unit", "a"),
                            ("resistance_unit", "pulling_resistance_unit", "ohm")):
        if key not in attributes:
            raise KitError(f"{source}: library header has no '{key}'")
        texts[key] = attributes[key].strip('"')
        units[name] = parse_unit(attributes[key], kind, source)
    units["capacitance_unit"] = capacitance_unit(library, source)
    loads = library.complex_values("capacitive_load_unit")
    texts["capacitive_load_unit"] = (loads[0][0], loads[0][1])

    derate = _number(attributes, "slew_derate_from_library", source)
    if not 0.0 < derate <= 1.0:
        raise KitError(f"{source}: slew_derate_from_library = {derate} lies outside (0, 1]")
    nominal = _number(attributes, "nom_voltage", source)
    if nominal <= 0.0:
        raise KitError(f"{source}: nom_voltage = {nominal} is not positive")
    transition = _number(attributes, "default_max_transition", source)
    if transition <= 0.0:
        raise KitError(f"{source}: default_max_transition = {transition} is not positive")

    return Header(source=source, nom_voltage=nominal,
                  nom_temperature=_number(attributes, "nom_temperature", source),
                  slew_derate=derate, default_max_transition=transition * units["time_unit"],
                  unit_text=texts, **fractions, **units)


# ----------------------------------------------------------------------------
# Cell view from the kit Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PinInfo:
    name:        str
    direction:   str
    function:    str | None = None
    three_state: str | None = None


@dataclass(frozen=True)
class CellInfo:
    name:     str
    area:     float
    pins:     tuple[PinInfo, ...]
    supplies: tuple[str, ...]

    @property
    def inputs(self) -> list[str]:
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list[PinInfo]:
        return [pin for pin in self.pins if pin.direction == "output"]

    def pin(self, name: str) -> PinInfo:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"cell {self.name} has no pin {name}")


def read_cell(path: Path, name: str) -> CellInfo:
    """Pins, function and area of one cell; no table is read."""
    group = _read_kit_liberty(path, lambda text: extract_cell(text, name, str(path)), f"cell {name}")
    if "area" not in group.attributes:
        raise KitError(f"kit Liberty {path}: cell {name} has no area")
    pins = []
    for pin in group.find("pin"):
        direction = pin.attributes.get("direction", "").strip('"')
        if direction not in ("input", "output", "inout"):
            raise KitError(f"kit Liberty {path}: pin {name}/{pin.name} has direction '{direction}'")
        function = pin.attributes.get("function")
        three_state = pin.attributes.get("three_state")
        pins.append(PinInfo(pin.name, direction,
                            function.strip('"') if function else None,
                            three_state.strip('"') if three_state else None))
    supplies = tuple(pg.name for pg in group.find("pg_pin"))
    return CellInfo(name, float(group.attributes["area"]), tuple(pins), supplies)


# ----------------------------------------------------------------------------
# Adapter
# ----------------------------------------------------------------------------

class Kit:
    """What a bench needs to know about one process kit."""

    name:   str = ""
    short:  str = ""
    corners: tuple[str, ...] = ()

    def __init__(self, model_library: str | None = None, pdk_root: str | None = None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"kit {self.name}: PDK_ROOT is not set")
        self.pdk_root = Path(root)
        self._model_library = Path(os.path.expandvars(model_library)) if model_library else None

    # paths, overridden per kit
    @property
    def model_library(self) -> Path:
        raise NotImplementedError

    @property
    def netlist(self) -> Path:
        raise NotImplementedError

    @property
    def header_liberty(self) -> Path:
        raise NotImplementedError

    def model_lines(self, section: str) -> list[str]:
        raise NotImplementedError

    def option_lines(self) -> list[str]:
        return []

    def supply_level(self, pin: str) -> str:
        """'vdd' or 'gnd' for a supply or well pin."""
        raise NotImplementedError

    # files whose content a run depends on
    def input_files(self) -> list[Path]:
        return [self.model_library, self.netlist]

    def read_as_library(self, path: Path) -> bool:
        """Whether the deck names a file of input_files with `.lib FILE SECTION` rather than `.include`."""
        return path == self.model_library

    def osdi_modules(self) -> list[Path]:
        """Compiled Verilog-A models that the kit loads besides ngspice's own init file."""
        return []

    def init_files(self) -> list[Path]:
        """ngspice init files of the kit, such as a .spiceinit, whose content its runs depend on."""
        return []

    def check_files(self) -> None:
        for path in [self.model_library, self.netlist, self.header_liberty]:
            if not path.is_file():
                raise KitError(f"kit {self.name}: missing file {path}")

    @cached_property
    def header(self) -> Header:
        return read_header(self.header_liberty)

    def cell(self, name: str) -> CellInfo:
        return read_cell(self.header_liberty, name)

    def digest(self) -> str:
        hasher = hashlib.sha256()
        for path in self.input_files():
            hasher.update(str(path).encode())
            hasher.update(path.read_bytes())
        return hasher.hexdigest()


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of a subcircuit in a SPICE netlist, continuation lines joined."""
    try:
        status = Path(netlist).stat()
    except OSError as error:
        raise KitError(f"cannot read netlist {netlist}: {error}") from None
    return list(_subckt_ports(str(netlist), status.st_mtime_ns, status.st_size, cell))


# every deck rendered reads the port order, so it is kept while the file stays the same
@functools.lru_cache(maxsize=256)
def _subckt_ports(netlist: str, modified: int, size: int, cell: str) -> tuple[str, ...]:
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read netlist {netlist}: {error}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return tuple(port for port in ports if "=" not in port)
    raise KitError(f"netlist {netlist} has no subcircuit {cell}")
