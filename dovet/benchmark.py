# ----------------------------------------------------------------------------
# benchmark.py
# CI time benchmark report from a finished CI run
# ----------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

from dovet.characterise.bench import missed_arcs

CI_MINUTES        = 60
KIT_SHARES        = (("sky130", 18), ("sg13g2", 14), ("ASAP7", 14))     # minutes on 2 cores
AIM_RUNS          = 20000
AIM_CELL_RUNS     = ("sky130_fd_sc_hd__a222oi_1", 12000)
AIM_STEP_MINUTES  = 9
AIM_TOTAL_MINUTES = 25
AIM_CORE_SECONDS  = 0.05

START_KEYS = ("build_before", "cores", "home_entries")


def read_times(path: Path) -> dict:
    times = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" ")
        if not value.strip().isdigit():
            raise SystemExit(f"benchmark: garbled line in {path}: {line!r}")
        times[name] = int(value)
    for name in ("tests", "signoff", "heldout", "total"):
        if name not in times:
            raise SystemExit(f"benchmark: {path} has no '{name}' step")
    return times


def read_start(path: Path) -> dict:
    """What a run started from, as .ci/run wrote it; empty when the run wrote no such file."""
    if not path.exists():
        return {}
    start = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" ")
        if name not in START_KEYS or name in start or not value.strip().isdigit():
            raise SystemExit(f"benchmark: garbled line in {path}: {line!r}")
        start[name] = int(value)
    return start


def start_text(run: dict) -> str:
    """A sentence of what the run's start file gives, or nothing."""
    start = run["start"]
    facts = []
    if "cores" in start:
        facts.append(f"on {start['cores']} cores as nproc gave them in the run")
    if "home_entries" in start:
        facts.append("with an empty HOME" if start["home_entries"] == 0 else
                     f"with {start['home_entries']} entries in HOME")
    if "build_before" in start:
        facts.append("in a clone with no build folder before it" if start["build_before"] == 0 else
                     "in a clone that held a build folder before it")
    return f"The run of commit {run['commit']} ran {', '.join(facts)}." if facts else ""


def measure(clone: Path, cores: int) -> dict:
    """Figures of one finished .ci/run in its clone."""
    times = read_times(clone / "build" / "ci_times.txt")
    start = read_start(clone / "build" / "ci_start.txt")
    if "cores" in start and start["cores"] != cores:
        raise SystemExit(f"benchmark: the run had {start['cores']} cores, but --cores names {cores}")
    report = json.loads((clone / "build" / "report.json").read_text())
    hits = report.get("cache", {}).get("hits")
    if hits is None:
        raise SystemExit("benchmark: report.json does not give its cache hits")
    if hits:
        raise SystemExit(f"benchmark: the run took {hits} results from the cache, so it does not time an empty one")
    timing = report.get("timing")
    if not timing:
        raise SystemExit("benchmark: report.json has no timing")
    sample_path = clone / "build" / "sweep_ci" / "ci_sample.json"
    try:
        sample = json.loads(sample_path.read_text())
        sample_runs, sample_hits = sample["simulations"], sample["cache"]["hits"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"benchmark: cannot read the held-out runs from {sample_path}: {error!r}") from None
    cells = report.get("cells")
    if not cells:
        raise SystemExit("benchmark: report.json lists no cell")

    # a report that counts runs by output edge comes from runs of one input edge
    single = {"edge_runs" in cell for cell in cells}
    if len(single) != 1:
        raise SystemExit("benchmark: report.json counts runs by output edge for some cells only")
    commit = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    runs = report["simulations"]
    seconds = report["seconds"]
    return {"commit": commit, "single_edge": single.pop(), "times": times, "start": start, "report": report,
            "timing": timing,
            "runs": runs, "seconds": seconds, "core_per_run": seconds * cores / runs,
            "transients": timing["transients"], "core_per_transient": seconds * cores / timing["transients"],
            "sample_runs": sample_runs, "sample_hits": sample_hits}


def figure_rows(run: dict, cores: int) -> list[tuple[str, str]]:
    times, timing, report = run["times"], run["timing"], run["report"]
    seconds, runs = run["seconds"], run["runs"]
    return [
        ("ngspice runs of the characterisation step", f"{runs}"),
        ("input edges simulated a run", "1" if run["single_edge"] else "2"),
        ("transient analyses (window retries included)", f"{timing['transients']:.0f}"),
        ("model parses (one per worker process)", f"{report['model_parses']}"),
        ("characterisation step, wall time", f"{seconds:.0f} s ({seconds / 60:.1f} min)"),
        (f"core time per ngspice run (wall time x {cores} cores / runs)", f"{run['core_per_run']:.3f} s"),
        ("core time per transient analysis", f"{run['core_per_transient']:.3f} s"),
        ("worker time in model parses, run set-up and tran",
         f"{timing['parse']:.0f} s, {timing['apply']:.0f} s, {timing['tran']:.0f} s"),
        ("share of the cores busy in the characterisation step", f"{timing['core_share']:.1%}"),
        ("test command (venv install, characterisation and pytest)", f"{times['tests']} s"),
        ("signoff run", f"{times['signoff']} s"),
        ("held-out gate on the CI sample", f"{run['sample_runs']} ngspice runs and {run['sample_hits']} results "
                                           f"from the run's cache in {times['heldout']} s"),
        (".ci/run as a whole", f"{times['total']} s ({times['total'] / 60:.1f} min)"),
    ]


def aims(run: dict, cores: int) -> list[tuple[str, str, bool]]:
    """(aim, figure, met) for the run-cost aims of the CI characterisation."""
    seconds = run["seconds"]
    cell, cell_aim = AIM_CELL_RUNS
    cell_runs = next((item["runs"] for item in run["report"]["cells"] if item["cell"] == cell), None)
    if cell_runs is None:
        raise SystemExit(f"benchmark: report.json has no runs of {cell}")
    return [
        (f"at most {AIM_RUNS} ngspice runs in the characterisation step", f"{run['runs']}", run["runs"] <= AIM_RUNS),
        (f"at most {cell_aim} ngspice runs of {cell}", f"{cell_runs}", cell_runs <= cell_aim),
        (f"the characterisation step within {AIM_STEP_MINUTES} minutes on {cores} cores", f"{seconds / 60:.1f} min",
         seconds <= AIM_STEP_MINUTES * 60),
        (f".ci/run within {AIM_TOTAL_MINUTES} minutes on {cores} cores",
         f"{run['times']['total'] / 60:.1f} min", run["times"]["total"] <= AIM_TOTAL_MINUTES * 60),
        (f"at most {AIM_CORE_SECONDS} core seconds an ngspice run", f"{run['core_per_run']:.3f} s",
         run["core_per_run"] <= AIM_CORE_SECONDS),
    ]


def cell_rows(run: dict) -> dict:
    """Runs of each cell, and by output edge where the run counts them."""
    rows = {}
    for cell in run["report"]["cells"]:
        edges = cell.get("edge_runs")
        rows[cell["cell"]] = (cell["runs"], edges.get("rise") if edges else None, edges.get("fall") if edges else None)
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the CI time benchmark report")
    parser.add_argument("--clone", required=True, help="folder of the clone that ran .ci/run")
    parser.add_argument("--before", help="folder of a clone of an earlier commit that ran .ci/run the same way")
    parser.add_argument("--cores", required=True, help="cores the run was pinned to, as given to taskset")
    parser.add_argument("--before-cores", help="cores the earlier run was pinned to (default: --cores)")
    parser.add_argument("--note", default="", help="a sentence on what else the machine ran meanwhile")
    parser.add_argument("--output", default="reports/ci_benchmark.md")
    arguments = parser.parse_args(argv)

    cores = len(arguments.cores.split(","))
    before_cores = arguments.before_cores or arguments.cores
    if len(before_cores.split(",")) != cores:
        raise SystemExit("benchmark: both runs must be held to the same number of cores")
    after = measure(Path(arguments.clone), cores)
    before = measure(Path(arguments.before), cores) if arguments.before else None
    runs = [run for run in (before, after) if run is not None]
    names = " and ".join(f"commit {run['commit']}" for run in runs)
    header = "| Figure | " + " | ".join(f"{'Before' if run is before else 'After'} ({run['commit']})"
                                       for run in runs) + " |"
    rule = "|---|" + "---|" * len(runs)

    lines = [
        "# CI time benchmark",
        "",
        "Generated by `python -m dovet.benchmark` from the files that each run of `.ci/run` left in its clone "
        "(`build/ci_times.txt`, `build/report.json` and `build/sweep_ci/ci_sample.json`).",
        "",
        "## 1. Runs",
        "",
        (f"The runs are `bash .ci/run` at {names}, each in a clone of its own. Each report.json gives 0 cache "
        f"hits, so every deck was simulated. The machine has {os.cpu_count()} cores, and each run was held to "
        f"{cores} of them "
        + (f"(cores {before_cores} for commit {before['commit']} and {arguments.cores} for commit {after['commit']}). "
           if before else f"(cores {arguments.cores}). ")
        + "".join(f"{text} " for text in (start_text(run) for run in runs) if text)
        + (f"{arguments.note} " if arguments.note else "")
        + ("A run of the earlier commit simulated both input edges of a side state in one ngspice run, and a run of "
           "the later one simulates the one input edge whose output edge it serves, so the transient analyses "
           "compare the two." if before and before["single_edge"] != after["single_edge"] else "")).rstrip(),
        "",
        "## 2. Figures",
        "",
        "The figures of the runs are given in the table below.",
        "",
        header,
        rule,
    ]
    columns = [figure_rows(run, cores) for run in runs]
    for position, (title, _) in enumerate(columns[-1]):
        lines.append(f"| {title} | " + " | ".join(column[position][1] for column in columns) + " |")
    lines += ["", "The runs of each cell are given in the next table, with the runs of the later commit by the "
                  "output edge they serve.", ""]
    lines.append("| Cell | " + " | ".join(f"runs ({run['commit']})" for run in runs) + " | output rise | output fall |")
    lines.append("|---|" + "---|" * (len(runs) + 2))
    tables = [cell_rows(run) for run in runs]
    for cell in tables[-1]:
        counts = [str(table[cell][0]) if cell in table else "-" for table in tables]
        _, rise, fall = tables[-1][cell]
        lines.append(f"| {cell} | " + " | ".join(counts) + f" | {rise if rise is not None else '-'} | "
                     f"{fall if fall is not None else '-'} |")
    lines += [
        "",
        "## 3. Index of every arc",
        "",
        f"The index that the run of commit {after['commit']} used for every arc is given in the table below, with "
        "the largest output slew of the arc at the slowest point against the end of its slew axis. The covering "
        "states are given by output edge: those carried to every point from the index points' covers, and the "
        "fewest and most states that a point ran.",
        "",
        "| Cell | Arc | States | Carried, output rise | Carried, output fall | Covering states a point | Slew points "
        "| Load points | Largest output slew at the slowest point | Slew axis end |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in after["report"]["cells"]:
        for arc in cell["arcs"]:
            covers = arc.get("covering_states")
            if covers is None:
                raise SystemExit(f"benchmark: {cell['cell']} {arc['arc']} has no covering states in report.json")
            fewest = min(record["fewest"] for record in covers.values())
            most = max(record["most"] for record in covers.values())
            carried = [", ".join(covers[edge]["carried"]) or "none" for edge in ("rise", "fall")]
            lines.append(f"| {cell['cell']} | {arc['arc']} | {arc['states']} | {carried[0]} | {carried[1]} | "
                         f"{fewest} to {most} | {arc['slew_points']} | {arc['load_points']} | "
                         f"{arc['slowest_output_slew_ns']:.3f} ns | {arc['slew_axis_end_ns']:.3f} ns |")
    lines += ["", "## 4. Aims", "", f"The aims of the run cost are judged on the run of commit {after['commit']} "
                                    "in the table below.", "", "| Aim | Figure | Met |", "|---|---|---|"]
    for aim, figure, met in aims(after, cores):
        lines.append(f"| {aim} | {figure} | {'yes' if met else 'no'} |")
    total = after["times"]["total"] / 60
    shares = ", ".join(f"{kit} {minutes}" for kit, minutes in KIT_SHARES)
    lines += [
        "",
        f"CI's {CI_MINUTES} minutes on 2 cores are shared by kit ({shares} minutes, with up to 5 for the install and "
        f"the rest as margin). The later run of the sky130 CI took {total:.1f} minutes with its install, "
        f"{total - KIT_SHARES[0][1]:+.1f} against the sky130 share, and leaves {CI_MINUTES - total:.1f} minutes "
        "for the other kits.",
    ]
    missed = missed_arcs(after["report"])
    lines.append("")
    lines.append("Arcs left out of the libraries in the later run: " +
                 ("; ".join(f"{cell} {item['arc']} ({item['error']})" for cell, item in missed) if missed
                  else "none."))
    lines.append("")
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(output.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
