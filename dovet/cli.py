# ----------------------------------------------------------------------------
# cli.py
# The dovet command
# ----------------------------------------------------------------------------

import argparse
import logging
import os
import sys
from pathlib import Path

from dovet.errors import DovetError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dovet", description="Delay over voltage and extreme temperature")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise a bench and write its libraries")
    run.add_argument("config", nargs="?", help="bench configuration (default: the embedded sky130 bench)")
    run.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                     help="lanes, each running one ngspice worker at a time (default: the cores this process may use)")
    run.add_argument("--cells", nargs="+", help="characterise only these cells of the bench")
    run.add_argument("--output", help="folder of the written libraries")
    run.add_argument("--report", default="build/report.json", help="JSON report")
    run.add_argument("--quiet", action="store_true", help="no progress bar")
    run.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    run.add_argument("--pending", help="list whose arc rows with a point leave that arc out of the point's "
                                        "library (default: signoff/pending where it exists)")

    sweep = commands.add_parser("sweep", help="T and V sweep, line fits and the held-out gate")
    sweep.add_argument("config", nargs="?", help="bench configuration (default: the embedded sky130 bench)")
    sweep.add_argument("--steps", choices=("default", "paper"), default="default",
                       help="line steps: the configuration's, or the paper's 1 C and 10 mV")
    sweep.add_argument("--ci-sample", action="store_true",
                       help="every fourth point of each line and its last, the five entries only, no library")
    sweep.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                       help="lanes, each running one ngspice worker at a time (default: the cores this process may use)")
    sweep.add_argument("--cells", nargs="+", help="sweep only these cells of the bench")
    sweep.add_argument("--output", default="build/sweep", help="folder of the libraries and reports")
    sweep.add_argument("--pending", default="signoff/pending",
                       help="the committed list whose fit:CELL:INPUT:OUTPUT:LINE rows leave fits out of the fitted "
                            "model and whose arc:CELL:INPUT:OUTPUT rows leave arcs out of the libraries")
    sweep.add_argument("--signoff", default="signoff/sky130-sweep.toml",
                       help="signoff configuration written for every library of the sweep")
    sweep.add_argument("--limits", default="signoff/sky130.limits.toml",
                       help="locked limits file that the signoff configuration includes")
    sweep.add_argument("--samples", action="store_true",
                       help="write the committed samples of [sweep.samples] alone, judged at every cell centre")
    sweep.add_argument("--signoff-only", action="store_true",
                       help="write the signoff configuration of the sweep's libraries and run nothing")
    sweep.add_argument("--check", action="store_true",
                       help="with --signoff-only, compare the signoff configuration with the generator's output "
                            "and write nothing")
    sweep.add_argument("--quiet", action="store_true", help="no progress bar")
    sweep.add_argument("--no-cache", action="store_true", help="simulate every deck again")

    index = commands.add_parser("index", help="find the index points, refine there and write the committed index")
    index.add_argument("config", nargs="?", help="bench configuration (default: the embedded sky130 bench)")
    index.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                       help="lanes, each running one ngspice worker at a time (default: the cores this process may use)")
    index.add_argument("--output", help="index file (default: index/BENCH.json beside the configuration)")
    index.add_argument("--quiet", action="store_true", help="no progress bar")
    index.add_argument("--no-cache", action="store_true", help="simulate every deck again")

    full = commands.add_parser("signoff-full",
                               help="characterise the CI cells and the full run's cells for signoff/KIT-full.toml")
    full.add_argument("config", nargs="?", help="bench configuration (default: the embedded sky130 bench)")
    full.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                      help="lanes, each running one ngspice worker at a time (default: the cores this process may use)")
    full.add_argument("--output", default="build/full/lib", help="folder of the written libraries")
    full.add_argument("--report", default="build/full/report.json", help="JSON report")
    full.add_argument("--quiet", action="store_true", help="no progress bar")
    full.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    full.add_argument("--pending", help="list whose arc rows with a point leave that arc out of the point's "
                                         "library (default: signoff/pending where it exists)")

    compare = commands.add_parser("compare", help="compare two bench configurations arc by arc")
    compare.add_argument("reference", help="reference bench configuration, whose index both take")
    compare.add_argument("candidate", help="candidate bench configuration")
    compare.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                         help="lanes, each running one ngspice worker at a time (default: the cores this process "
                              "may use)")
    compare.add_argument("--cells", nargs="+", help="compare only these cells of the reference")
    compare.add_argument("--points", nargs="+",
                         help="compare only at these corners of the reference, each with the candidate's point of "
                              "the same T and V")
    compare.add_argument("--output", default="build/compare",
                         help="folder of compare.txt, compare.json and compare.png")
    compare.add_argument("--quiet", action="store_true", help="no progress bar")
    compare.add_argument("--no-cache", action="store_true",
                         help="simulate every deck of the candidate again; the reference still reads the cache")

    header = commands.add_parser("header", help="print the kit header that a bench reads")
    header.add_argument("config", nargs="?")

    arguments = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(asctime)s %(message)s", datefmt="%H:%M:%S")
    try:
        if arguments.command == "run":
            return command_run(arguments)
        if arguments.command == "sweep":
            return command_sweep(arguments)
        if arguments.command == "index":
            return command_index(arguments)
        if arguments.command == "signoff-full":
            return command_signoff_full(arguments)
        if arguments.command == "compare":
            return command_compare(arguments)
        if arguments.command == "header":
            return command_header(arguments)
    except DovetError as error:
        print(f"dovet: {error}", file=sys.stderr)
        return 2
    return 1


CACHE = Path("build/cache/results.sqlite")


def load_bench(arguments):
    """The bench of a command's configuration, narrowed to its --cells."""
    import dataclasses

    from dovet import config
    from dovet.errors import ConfigError

    bench = config.load(arguments.config)
    if arguments.cells:
        unknown = set(arguments.cells) - set(bench.all_cells)
        if unknown:
            raise ConfigError(f"cells {sorted(unknown)} are not in {bench.source}")
        bench = dataclasses.replace(bench, cells=tuple(arguments.cells), full_cells=())
    return bench


def command_run(arguments) -> int:
    import dataclasses

    from tqdm import tqdm

    from dovet.characterise import bench as bench_module

    from dovet.listed import leave_out_listed, report_listed, run_listing

    bench = load_bench(arguments)
    if arguments.output:
        bench = dataclasses.replace(bench, output=Path(arguments.output))
    listed = run_listing(arguments.pending)
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        outcome = bench_module.characterise(bench, arguments.jobs, progress=progress,
                                            cache_path=None if arguments.no_cache else CACHE)
    removed = leave_out_listed(outcome, listed)
    data = bench_module.summary(outcome)
    report_listed(data, removed)
    bench_module.write_report(data, Path(arguments.report))
    print(bench_module.report_text(data))
    return 0


def command_signoff_full(arguments) -> int:
    """Every cell of the bench at its corners, the full run's cells with the CI cells, for its own sign-off."""
    import dataclasses

    from tqdm import tqdm

    from dovet.characterise import bench as bench_module
    from dovet import config
    from dovet.sampling_check import SamplingError, git_state

    # the commit of the code that writes the libraries, which the short report names
    try:
        commit, dirty = git_state()
    except SamplingError as error:
        print(f"dovet: {error}", file=sys.stderr)
        return 2
    from dovet.listed import leave_out_listed, report_listed, run_listing

    bench = config.load(arguments.config)
    full = dataclasses.replace(bench, cells=bench.all_cells, full_cells=(), output=Path(arguments.output))
    listed = run_listing(arguments.pending)
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        outcome = bench_module.characterise(full, arguments.jobs, progress=progress, index_bench=bench,
                                            cache_path=None if arguments.no_cache else CACHE)
    removed = leave_out_listed(outcome, listed)
    data = bench_module.summary(outcome)
    report_listed(data, removed)
    data["commit"], data["dirty"] = commit, dirty
    bench_module.write_report(data, Path(arguments.report))
    print(bench_module.report_text(data))
    return 0


def command_compare(arguments) -> int:
    """Exit status 1 when an arc is flagged, 0 when none is."""
    import dataclasses

    from tqdm import tqdm

    from dovet import config
    from dovet.compare import pair, report
    from dovet.errors import ConfigError

    reference = config.load(arguments.reference)
    candidate = config.load(arguments.candidate)
    if arguments.cells:
        unknown = set(arguments.cells) - set(reference.all_cells)
        if unknown:
            raise ConfigError(f"cells {sorted(unknown)} are not in {reference.source}")
        reference = dataclasses.replace(reference, cells=tuple(arguments.cells), full_cells=())
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        pairing = pair.compare(reference, candidate, arguments.jobs, progress=progress, cache_path=CACHE,
                               candidate_cache=not arguments.no_cache, points=arguments.points)
    data = report.write(pairing, Path(arguments.output))
    print(report.text(pairing, data))
    print(f"report: {Path(arguments.output) / 'compare.txt'}, {Path(arguments.output) / 'compare.png'}")
    return 1 if data["flagged"] else 0


def command_index(arguments) -> int:
    import json

    from tqdm import tqdm

    from dovet.characterise import bench as bench_module
    from dovet import config

    bench = config.load(arguments.config)
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        path = bench_module.build_index(bench, arguments.jobs, progress=progress,
                                        cache_path=None if arguments.no_cache else CACHE,
                                        target=Path(arguments.output) if arguments.output else None)
    data = json.loads(path.read_text())
    for cell, entry in data["cells"].items():
        points = " and ".join(f"{point['section']} {point['temperature']:g} C {point['vdd']:g} V"
                              for point in entry["index_points"])
        print(f"{cell}: index points {points}")
        for arc, record in entry["arcs"].items():
            verdict = record["verdict"]
            state = f"left out: {verdict['text']}" if verdict["left_out"] else "kept"
            carried = "; ".join(f"{edge} {', '.join(labels) or '-'}" for edge, labels in record["carried"].items())
            print(f"  {arc:10} {len(record['slews']):2d} x {len(record['loads']):2d}, worst {verdict['worst']:.3f} "
                  f"of the arc bound, {state}, carried {carried}")
    print(f"index: {path}")
    return 0


def command_sweep(arguments) -> int:
    import json

    from tqdm import tqdm

    from dovet.listed import listed_arcs
    from dovet.sweep import run as sweep_module
    from dovet.pending import PendingError, read_rows

    bench = load_bench(arguments)
    if arguments.check and not arguments.signoff_only:
        print("dovet: --check compares the signoff configuration, so it needs --signoff-only", file=sys.stderr)
        return 2
    if arguments.signoff_only:
        return signoff_only(arguments, bench)
    if arguments.samples:
        return command_samples(arguments, bench)

    # exclusions are read before any run
    pending = Path(arguments.pending)
    try:
        rows = read_rows(pending.read_text(), str(pending))
        exclusions = sweep_module.exclusions_from(rows)
        arc_rows = sweep_module.left_out_arcs_from(rows)
        arc_point_rows = sweep_module.point_arcs_from(rows)
    except OSError as error:
        print(f"dovet: cannot read {pending}: {error}", file=sys.stderr)
        return 2
    except PendingError as error:
        print(f"dovet: {error}", file=sys.stderr)
        return 2
    # a row off the configuration fails; one of a cell that --cells leaves out is not this run's to judge
    from dovet import config

    lines = {line.name for line in bench.sweep.lines} if bench.sweep else set()
    try:
        sweep_module.rows_off_bench(exclusions, arc_rows, config.load(arguments.config).all_cells, lines,
                                    arc_point_rows)
    except sweep_module.GateError as error:
        print(f"dovet: {pending}: {error}", file=sys.stderr)
        return 2
    swept = bench.cells if arguments.ci_sample else bench.all_cells
    exclusions = {fit: reason for fit, reason in exclusions.items() if fit[0] in swept}

    output = Path(arguments.output)
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        outcome = sweep_module.run(bench, arguments.jobs, steps=arguments.steps, sample=arguments.ci_sample,
                                   progress=progress, output=output / "lib", exclusions=exclusions,
                                   arc_rows=arc_rows, arc_point_rows=arc_point_rows, listed=listed_arcs(pending),
                                   cache_path=None if arguments.no_cache else CACHE)
    data = sweep_module.summary(outcome)
    data["config"] = bench.source
    data["cells"] = list(swept)
    name = "ci_sample" if arguments.ci_sample else "sweep"
    output.mkdir(parents=True, exist_ok=True)
    (output / f"{name}.json").write_text(json.dumps(data, indent=2) + "\n")
    text = sweep_module.report_text(data)
    (output / f"{name}.txt").write_text(text)
    print(text, end="")

    # the libraries stand whatever the gate says, so their sign-off is written either way
    if not arguments.ci_sample:
        from dovet.sweep import signoff as sweep_signoff

        target, text = sweep_signoff_text(arguments, bench, outcome.libraries)
        sweep_signoff.write(target, text)
        print(f"signoff configuration: {target}")
    return 0 if data["gate"]["passed"] else 1


def command_samples(arguments, bench) -> int:
    """The committed sample libraries, written on the committed index, and the report of their run."""
    from tqdm import tqdm

    from dovet.characterise import bench as bench_module
    from dovet.sweep.samples import write_samples

    output = Path(arguments.output)
    with tqdm(desc="simulations", unit="run", disable=arguments.quiet or None) as progress:
        outcome, written = write_samples(bench, arguments.jobs, output, progress=progress,
                                         cache_path=None if arguments.no_cache else CACHE)
    data = bench_module.summary(outcome)
    data["libraries"] = {name: str(path) for name, path in written.items()}
    bench_module.write_report(data, output / "samples.json")
    print(bench_module.report_text(data), end="")
    return 0


def sweep_signoff_text(arguments, bench, written=None) -> tuple:
    """Path and text of the signoff configuration of a sweep's libraries.

    A sweep that ran hands in the libraries it wrote, and they must lie where
    the configuration names them.
    """
    from dovet.sweep import signoff as sweep_signoff
    from dovet.kits import get_kit

    kit = get_kit(bench.kit, model_library=bench.library)
    points, libraries = sweep_signoff.sweep_libraries(bench, kit, Path(arguments.output) / "lib", arguments.steps)
    if written is not None:
        moved = sorted(name for name in set(written) | set(libraries)
                       if Path(written.get(name, "")) != libraries.get(name))
        if moved:
            raise sweep_signoff.SweepSignoffError(f"the sweep wrote the libraries of {moved} elsewhere than its "
                                                  "signoff configuration names them")
    target = Path(arguments.signoff)
    return target, sweep_signoff.render(points, libraries, bench.all_cells, Path(arguments.limits),
                                        sweep_command(arguments), target.name)


def signoff_only(arguments, bench) -> int:
    """The sweep's signoff configuration written, or with --check compared, without a run."""
    import difflib

    target, text = sweep_signoff_text(arguments, bench)
    if not arguments.check:
        from dovet.sweep import signoff as sweep_signoff

        sweep_signoff.write(target, text)
        print(f"signoff configuration: {target}")
        return 0
    try:
        committed = target.read_text()
    except OSError as error:
        print(f"dovet: cannot read {target}: {error.strerror}", file=sys.stderr)
        return 1
    if committed == text:
        print(f"signoff configuration {target} is the generator's output")
        return 0
    sys.stdout.writelines(difflib.unified_diff(committed.splitlines(keepends=True), text.splitlines(keepends=True),
                                               str(target), "generated"))
    print(f"dovet: {target} differs from the generator's output; `{sweep_command(arguments)} --signoff-only` "
          "writes it anew", file=sys.stderr)
    return 1


def sweep_command(arguments) -> str:
    """The command line of a sweep as the signoff configuration names it."""
    words = ["dovet", "sweep"]
    if arguments.config:
        words.append(arguments.config)
    if arguments.steps != "default":
        words += ["--steps", arguments.steps]
    if arguments.cells:
        words += ["--cells", *arguments.cells]
    if arguments.output != "build/sweep":
        words += ["--output", arguments.output]
    if arguments.limits != "signoff/sky130.limits.toml":
        words += ["--limits", arguments.limits]
    return " ".join(words)


def command_header(arguments) -> int:
    from dovet import config
    from dovet.kits import get_kit

    bench = config.load(arguments.config)
    kit = get_kit(bench.kit, model_library=bench.library)
    header = kit.header
    for name in ("source", "nom_voltage", "nom_temperature", "input_threshold_rise", "input_threshold_fall",
                 "output_threshold_rise", "output_threshold_fall", "slew_lower_rise", "slew_upper_rise",
                 "slew_lower_fall", "slew_upper_fall", "slew_derate", "default_max_transition", "time_unit",
                 "voltage_unit", "capacitance_unit", "leakage_power_unit"):
        print(f"{name:24} {getattr(header, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
