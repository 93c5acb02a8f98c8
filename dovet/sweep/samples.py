# ----------------------------------------------------------------------------
# samples.py
# Committed sample libraries of the sweep
# ----------------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

from dovet.errors import ConfigError
from dovet.sweep import grid

GENERATOR = "`dovet sweep --samples`"


def sample_path(folder: Path, kit, point) -> Path:
    """Where a committed sample lies: one flat folder, named as the library."""
    from dovet.characterise.liberty import library_name

    return Path(folder) / f"{library_name(kit, point)}.lib"


def write_samples(bench, jobs: int, output: Path, progress=None, cache_path=None):
    """The sample cells at the sample points on the bench's committed index, each library judged at every cell
    centre like any written library, then copied into the samples folder.

    Returns the characterisation outcome and the paths written.
    """
    from dovet.characterise import bench as bench_module
    from dovet.characterise.liberty import write_library
    from dovet.kits import get_kit

    if bench.sweep is None or bench.sweep.samples is None:
        raise ConfigError(f"{bench.source} has no [sweep.samples]")
    samples = bench.sweep.samples
    kit = get_kit(bench.kit, model_library=bench.library)
    points = grid.sample_points(bench.sweep, kit.header.nom_voltage)
    staged = Path(output) / "samples"
    swept = dataclasses.replace(bench, points=points, cells=samples.cells, full_cells=(), output=staged)
    outcome = bench_module.characterise(swept, jobs, progress=progress, cache_path=cache_path, index_bench=bench)
    folder = Path(samples.output)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for point in points:
        # written again with the command that makes them named in the file
        staged_path = write_library(kit, point, outcome.models[point.name], staged, generator=GENERATOR)
        target = sample_path(folder, kit, point)
        shutil.copyfile(staged_path, target)
        written[point.name] = target
    return outcome, written
