# ----------------------------------------------------------------------------
# config.py
# Bench configuration files
# ----------------------------------------------------------------------------

import dataclasses
import os
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from dovet.characterise.flow import IndexSettings
from dovet.sweep import grid
from dovet.errors import ConfigError
from dovet.characterise.points import Point

TOP_KEYS = {"kit", "output", "cells", "full_cells", "models", "ngspice", "corner", "index", "sweep"}
CORNER_KEYS = {"name", "section", "temperature", "vdd"}


@dataclass(frozen=True)
class Bench:
    source:   str
    kit:      str
    cells:    tuple
    output:   Path
    points:   tuple
    typical:  str
    library:  str | None
    options:  tuple
    index:    IndexSettings
    sweep:    grid.SweepSettings | None = None
    full_cells: tuple = ()                # signed off by the full run only, not by CI

    @property
    def all_cells(self) -> tuple:
        return self.cells + self.full_cells


EMBEDDED = "embedded sky130.toml"


def default_text() -> str:
    return resources.files("dovet").joinpath("configs", "sky130.toml").read_text()


def load(path: str | None = None) -> Bench:
    if path is None:
        return parse(default_text(), EMBEDDED)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConfigError(f"cannot read configuration {path}: {error}") from None
    return parse(text, str(path))


def _require(table: dict, key: str, kind, source: str, where: str):
    if key not in table:
        raise ConfigError(f"{source}: {where} has no '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise ConfigError(f"{source}: {where} '{key}' must be {kind.__name__}, not {value!r}")
    return value


def parse(text: str, source: str) -> Bench:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: not valid TOML: {error}") from None
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise ConfigError(f"{source}: unknown keys {sorted(unknown)}")

    kit = _require(data, "kit", str, source, "the bench")
    cells = _require(data, "cells", list, source, "the bench")
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{source}: 'cells' must be a list of cell names")
    full_cells = data.get("full_cells", [])
    if not isinstance(full_cells, list) or not all(isinstance(cell, str) for cell in full_cells):
        raise ConfigError(f"{source}: 'full_cells' must be a list of cell names")
    twice = sorted({cell for cell in cells + full_cells if (cells + full_cells).count(cell) > 1})
    if twice:
        raise ConfigError(f"{source}: cells {twice} are given twice")
    output = Path(data.get("output", "build/lib"))

    models = data.get("models", {})
    if set(models) - {"typical", "library"}:
        raise ConfigError(f"{source}: unknown keys in [models]: {sorted(set(models) - {'typical', 'library'})}")
    library = models.get("library")
    if library is not None:
        library = os.path.expandvars(library)

    ngspice = data.get("ngspice", {})
    if set(ngspice) - {"options"}:
        raise ConfigError(f"{source}: unknown keys in [ngspice]")
    options = ngspice.get("options", [])
    if not isinstance(options, list) or not all(isinstance(option, str) for option in options):
        raise ConfigError(f"{source}: [ngspice] options must be a list of strings")

    corners = data.get("corner", [])
    if not corners:
        raise ConfigError(f"{source}: no [[corner]]")
    points = []
    for number, corner in enumerate(corners, start=1):
        where = f"corner {number}"
        if set(corner) - CORNER_KEYS:
            raise ConfigError(f"{source}: {where} has unknown keys {sorted(set(corner) - CORNER_KEYS)}")
        point = Point(_require(corner, "section", str, source, where),
                      _require(corner, "temperature", float, source, where),
                      _require(corner, "vdd", float, source, where))
        if point.vdd <= 0.0:
            raise ConfigError(f"{source}: {where} has a supply of {point.vdd} V")
        name = corner.get("name", point.name)
        if name != point.name:
            raise ConfigError(f"{source}: {where} is named '{name}' but its point is '{point.name}'")
        points.append(point)
    if len(set(points)) != len(points):
        raise ConfigError(f"{source}: a corner is given twice")

    index = data.get("index", {})
    fields = {field.name: field for field in dataclasses.fields(IndexSettings)}
    if set(index) - set(fields):
        raise ConfigError(f"{source}: unknown keys in [index]: {sorted(set(index) - set(fields))}")
    values = {}
    for key, value in index.items():
        kind = type(fields[key].default)
        values[key] = _require(index, key, kind, source, "[index]")
        if values[key] <= 0:
            raise ConfigError(f"{source}: [index] '{key}' must be positive")
    settings = IndexSettings(**values)
    if settings.size < 3:
        raise ConfigError(f"{source}: [index] size must be at least 3")

    sweep = grid.parse(data["sweep"], source) if "sweep" in data else None
    if sweep is not None and sweep.samples is not None:
        strangers = [name for name in sweep.samples.cells if name not in cells + full_cells]
        if strangers:
            raise ConfigError(f"{source}: [sweep.samples] names cells {strangers}, which the bench does not hold")

    return Bench(source=source, kit=kit, cells=tuple(cells), output=output, points=tuple(points),
                 typical=models.get("typical", "tt"), library=library, options=tuple(options), index=settings,
                 sweep=sweep, full_cells=tuple(full_cells))
