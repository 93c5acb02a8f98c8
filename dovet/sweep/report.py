# ----------------------------------------------------------------------------
# report.py
# Markdown report of a sweep and its full-cache rerun
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from dovet import side_state
from dovet.errors import DovetError


class ReportError(DovetError):
    """A sweep report cannot be written from the files given."""


RUN_KEYS     = ("simulations", "seconds", "cache", "jobs", "runs")
FIGURES_KEYS = ("arcs", "lines", "points", "gate")
ARC_KEYS     = ("cell", "arc", "tables", "fits")

# Aims of the default sweep of four cells on 8 cores
AIM_EMPTY_MINUTES   = 45.0
AIM_FULL_SECONDS    = 60.0
AIM_SIGNOFF_MINUTES = 20.0
SIGNOFF_COMMAND     = "signoff run signoff/sky130-sweep.toml"


def load(path: Path, keys=RUN_KEYS + FIGURES_KEYS) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    for key in keys:
        if key not in data:
            raise ReportError(f"{path} has no '{key}'")
    if data.get("ci_sample"):
        raise ReportError(f"{path} is a CI sample, not a sweep")
    for arc in data["arcs"] if "arcs" in keys else []:
        for key in ARC_KEYS:
            if not isinstance(arc, dict) or key not in arc:
                raise ReportError(f"{path}: an arc has no '{key}'")
        absent = [name for name in data["lines"] if name not in arc["fits"]]
        if absent:
            raise ReportError(f"{path}: {arc['cell']} {arc['arc']} has no fit on {', '.join(absent)}")
    return data


# ----------------------------------------------------------------------------
# Sign-off of the sweep libraries
# ----------------------------------------------------------------------------

def point_groups(points: list[dict]) -> dict:
    """Groups of each point: its lines, or what it is when it lies on none."""
    groups = {}
    for point in points:
        if point["lines"]:
            groups[point["point"]] = list(point["lines"])
        elif point["extrapolated"]:
            groups[point["point"]] = ["extrapolated"]
        else:
            groups[point["point"]] = ["locked corner"]
    return groups


def signoff_checks(data, path) -> dict:
    """Status, items and seconds of every check of a signoff report already read; `path` names it in errors."""
    verdict = data.get("verdict") if isinstance(data, dict) else None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(verdict, str) or not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path} has no verdict or no checks")
    found = {}
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise ReportError(f"{path}: check {name} has no status or no list of items")
        if "seconds" not in check:
            raise ReportError(f"{path}: check {name} gives no seconds")
        try:
            seconds = float(check["seconds"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: check {name} gives seconds of {check.get('seconds')!r}") from None
        found[name] = {"status": check["status"], "items": check["items"], "seconds": seconds}
    return found


def signoff_figures(path: Path, points: list[dict]) -> dict:
    """Verdict, checks with their item counts, and the worst delay item against its slowest state by group.

    Every point of the sweep must have delay items, and every delay item
    must stand at a point of the sweep.
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    counts = {name: dict(check, items=len(check["items"])) for name, check in signoff_checks(data, path).items()}
    try:
        items = side_state.report_delay_items(data, path)
    except side_state.ReportError as error:
        raise ReportError(str(error)) from None

    groups = point_groups(points)
    worst: dict = {}
    judged = set()
    for item in items:
        corner = item["name"].split("/")[1]
        if corner not in groups:
            raise ReportError(f"{path}: delay item {item['name']} stands at {corner}, which is no point of the sweep")
        judged.add(corner)
        slowest, short, _ = side_state.shortfall(item)
        ratio = short / max(side_state.RELATIVE * abs(slowest), side_state.ABSOLUTE)
        found = {"item": item["name"], "table_ps": item["table_ps"], "slowest_ps": slowest, "short_ps": short,
                 "ratio": ratio}
        for group in groups[corner]:
            if group not in worst or ratio > worst[group]["ratio"]:
                worst[group] = found
    unjudged = sorted(set(groups) - judged)
    if unjudged:
        raise ReportError(f"{path}: no delay item at {', '.join(unjudged)}")
    return {"verdict": data["verdict"], "checks": counts, "delay_items": len(items), "corners": len(judged),
            "worst": worst}


def ps_per(value: float) -> str:
    return f"{value * 1e12:.5g}"


def render(first: dict, rerun: dict, commit: tuple, command: str, cores: int, samples: list,
           note: str = "", signoff: dict | None = None, signoff_minutes: float | None = None,
           signoff_commit: str = "") -> str:
    """Run figures of both runs; fits, residuals and held-out errors of the rerun.

    The rerun reads every result of the first run from the cache, so its
    figures are those of the first run's ngspice runs.
    """
    if rerun["cache"]["misses"] or rerun["simulations"]:
        raise ReportError("the rerun simulated again, so it was not a full-cache run")
    figures = rerun
    names = list(figures["lines"])
    lines = [
        "<!-- Generated by python -m dovet.sweep.report from the sweep.json files of the two runs. -->",
        "",
        "# DOVET sweep of the default sky130 bench",
        "",
        "## 1. Runs",
        "",
        f"Both runs were `{command}` on {cores} cores. The first ran at commit {commit[0]} with an empty cache, "
        f"and the second at commit {commit[1]} with the cache that the first had filled. The cache key covers "
        "the harness, every value of a run's request and the code that renders and measures the decks, so the "
        "second run could take a result only where these were unchanged. The figures of both runs are given in "
        "the table below." + (f" {note}" if note else ""),
        "",
        "| Run | ngspice runs | Cache hits | Cache misses | Wall time |",
        "|---|---|---|---|---|",
        f"| empty cache | {first['simulations']} | {first['cache']['hits']} | {first['cache']['misses']} | "
        f"{first['seconds'] / 60:.1f} min |",
        f"| full cache | {rerun['simulations']} | {rerun['cache']['hits']} | {rerun['cache']['misses']} | "
        f"{rerun['seconds']:.1f} s |",
        "",
        "The ngspice runs of the first run per cell are listed in the next table, held-out runs included, with "
        "the index points of each cell's index, at which every state runs on the 5 by 5 lattice. The fits, "
        "residuals and held-out errors below are those of the second run, which took every result of the first "
        "from the cache.",
        "",
        "| Cell | ngspice runs | Index points |",
        "|---|---|---|",
    ]
    index_points = rerun.get("index_points", {})
    lines += [f"| {cell} | {runs} | {' and '.join(index_points.get(cell, ['not recorded']))} |"
              for cell, runs in first["runs"].items()]
    lines += ["", "## 2. Points", "",
              f"The sweep wrote {sum(1 for point in figures['points'] if 'library' in point)} libraries, one per "
              "point. Its lines and held-out points are given in the table below.", "",
              "| Line | Points | First | Last | Held-out points |", "|---|---|---|---|---|"]
    for name, line in figures["lines"].items():
        lines.append(f"| {line['label']} | {len(line['points'])} | {line['points'][0]} | {line['points'][-1]} | "
                     f"{', '.join(line['held_out'])} |")
    extrapolated = [point for point in figures["points"] if point["extrapolated"]]
    if extrapolated:
        lines += ["", "These points lie outside the model range of -40 to 125 C. They were run and written, "
                  "and their libraries say so, but they enter no fit: "
                  + ", ".join(f"{point['point']} ({point['note']})" for point in extrapolated) + "."]
    corners = [point["point"] for point in figures["points"] if not point["lines"] and not point["extrapolated"]]
    if corners:
        lines += ["", "These locked corners lie on no line. They were characterised with the same index for the "
                  "sign-off of Section 7 and enter no fit: " + ", ".join(corners) + "."]

    lines += fit_sections(figures, names)

    section = 7
    if signoff is not None:
        lines += signoff_section(signoff, signoff_minutes, signoff_commit, cores, first, rerun)
        section = 8
    if samples:
        lines += ["", f"## {section}. Sample libraries", "",
                  "The second run also wrote these libraries, committed under liberty/ at the commit of that run and "
                  "since written again by `dovet sweep --samples`: "
                  + ", ".join(f"`{name}`" for name in samples) + "."]
    return "\n".join(lines) + "\n"


def powers(variable: str, order: int) -> str:
    unit = "C" if variable == "temperature" else "V"
    names = [f"ps/{unit}^{power}" if power > 1 else (f"ps/{unit}" if power == 1 else "ps")
             for power in range(order, -1, -1)]
    return ", ".join(names)


def coefficients_text(values: list) -> str:
    return ", ".join(ps_per(value) for value in values)


def fit_sections(figures: dict, names: list) -> list[str]:
    """Orders, centre coefficients, residuals and held-out errors, the chosen order beside the paper's form."""
    variables = {name: figures["lines"][name]["variable"] for name in names}
    lines = ["", "## 3. Fit orders", "",
             "Every arc takes on each line the lowest order, from the paper's form (first order in T, second in V) "
             "up to the third, whose leave-one-out error at every interior fit point and every entry of both delay "
             "tables is within half the bound (2.5 % or 1 ps). End points are always fitted and never left out, "
             "and the held-out points play no part. When no order passes, the third is taken and the held-out "
             "gate decides. The worst leave-one-out error of each order tried is listed in the table below as a "
             "multiple of half the bound.", "",
             "| Cell | Arc | Line | Paper's order | Chosen order | Leave-one-out by order | Within half the bound |",
             "|---|---|---|---|---|---|---|"]
    for arc in figures["arcs"]:
        for name in names:
            fit = arc["fits"][name]
            tried = ", ".join(f"{item['order']}: {item['ratio']:.2f}" for item in fit["leave_one_out"])
            lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {name} | {fit['paper_order']} | {fit['order']} | "
                         f"{tried} | {'yes' if fit['order_passed'] else 'no, third order taken'} |")

    lines += ["", "## 4. Fits at the centre entry", "",
              "The coefficients of every arc at the centre entry of its first index are listed in the table below, "
              "highest power first, in ps and ps per C or V to each power. The chosen order stands beside the "
              "paper's form, D(T) = alpha0 T + alpha1 on a T line and D(V) = beta0 V^2 + beta1 V + beta2 on the V "
              "line. A fit marked no in the last column is left out of the fitted model.", "",
              "| Cell | Arc | Table | Slew (ps) | Load (fF) | Line | Order | Chosen coefficients | Units | "
              "Paper's coefficients | In fitted model |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for arc in figures["arcs"]:
        for table, item in arc["tables"].items():
            for name in names:
                fit = arc["fits"][name]
                lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {table} | {item['centre_slew_ps']:g} | "
                             f"{item['centre_load_ff']:g} | {name} | {fit['order']} | "
                             f"{coefficients_text(item['coefficients'][name])} | "
                             f"{powers(variables[name], fit['order'])} | "
                             f"{coefficients_text(item['paper_coefficients'][name])} | "
                             f"{'yes' if fit['fitted_model'] else 'no'} |")

    lines += ["", "## 5. Residuals", "",
              "The mean and worst relative residual and the worst absolute residual over every entry of both delay "
              "tables are listed in the table below for the chosen order and the paper's form. A relative residual "
              "is large where a delay lies near zero, which happens at the largest input slew and the smallest "
              "load.", "",
              "| Cell | Arc | Line | Chosen mean % | Chosen worst % | Chosen worst ps | Paper's mean % | "
              "Paper's worst % | Paper's worst ps |", "|---|---|---|---|---|---|---|---|---|"]
    for arc in figures["arcs"]:
        for name in names:
            fit = arc["fits"][name]
            cells = [f"{figures_of[key]:{form}}" for figures_of in (fit["residuals"], fit["paper_residuals"])
                     for key, form in (("mean_pct", ".2f"), ("worst_pct", ".2f"), ("worst_ps", ".3g"))]
            lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {name} | " + " | ".join(cells) + " |")

    lines += ["", "## 6. Held-out points", "",
              "The worst error of every fit at its line's held-out points, over every side state and the five "
              "entries, is listed in the table below for the chosen order and the paper's form, with the table, "
              "point and entry where the chosen order's worst lies. The bound is 5 % or 2 ps, whichever is larger. "
              "The gate judges the chosen order, and a fit past the bound is left out of the fitted model and "
              "stands in signoff/pending.", "",
              "| Cell | Arc | Line | Order | Error % | Error ps | Multiple of bound | Paper's error % | "
              "Paper's multiple of bound | Table | Point | Slew (ps) | Load (fF) | In fitted model |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for arc in figures["arcs"]:
        for name in names:
            fit = arc["fits"][name]
            held, paper = fit["heldout"], fit["paper_heldout"]
            lines.append(f"| {short(arc['cell'])} | {arc['arc']} | {name} | {fit['order']} | "
                         f"{held['error_pct']:+.2f} | {held['error_ps']:+.3g} | {held['ratio']:.2f} | "
                         f"{paper['error_pct']:+.2f} | {paper['ratio']:.2f} | {held['table']} | {held['point']} | "
                         f"{held['slew_ps']:g} | {held['load_ff']:g} | {'yes' if fit['fitted_model'] else 'no'} |")
    paper_misses = sum(1 for arc in figures["arcs"] for name in names
                       if arc["fits"][name]["paper_heldout"]["ratio"] > 1.0)
    total = len(names) * len(figures["arcs"])
    gate = figures["gate"]
    verdict = "passed" if gate["passed"] else "failed"
    left_out = gate["fits"] - gate["judged"]
    by_line = ", ".join(f"{count} on {name}" for name, count in gate["judged_by_line"].items())
    lines += ["", f"The gate {verdict} over {gate['judged']} of {gate['fits']} fits of the fitted model ({by_line}), "
              f"and {left_out} of {gate['fits']} are left out of it. The paper's form misses the bound "
              f"in {paper_misses} of {total} fits."]
    if gate["failures"]:
        lines += ["It reported:", ""] + [f"- {failure}" for failure in gate["failures"]]
    if gate["listed"]:
        lines += ["", "The fits left out of the fitted model are listed in the table below with the figure of "
                  "their row in signoff/pending and the figure measured in this run.", "",
                  "| Row | Row's multiple of bound | Measured multiple of bound |", "|---|---|---|"]
        lines += [f"| `{item['key']}` | {'none' if item['row'] is None else format(item['row'], '.2f')} | "
                  f"{item['measured']:.2f} |" for item in gate["listed"]]
    if gate.get("absent"):
        lines += ["", "Arcs left out of the libraries by refinement, each with its row, so none of their fits is "
                  "judged: " + ", ".join(f"`{key}`" for key in gate["absent"]) + "."]
    return lines


def signoff_section(signoff: dict, minutes: float | None, commit: str, cores: int, first: dict,
                    rerun: dict) -> list[str]:
    if minutes is None:
        raise ReportError("the sign-off's wall time is needed beside its report")
    lines = ["", "## 7. Sign-off", "",
             f"`{SIGNOFF_COMMAND}` judged the {signoff['corners']} libraries of the rerun at commit {commit}, "
             f"on {cores} cores, in {minutes:.1f} minutes. Its verdict was SIGNOFF {signoff['verdict']}. Its "
             "checks are listed in the table below with their items and the seconds that each reported.", "",
             "| Check | Status | Items | Seconds |", "|---|---|---|---|"]
    for name, check in signoff["checks"].items():
        lines.append(f"| {name} | {check['status']} | {check['items']} | {check['seconds']:.1f} |")
    lines += ["", f"The side-state check (`python -m dovet.side_state`) read its {signoff['delay_items']} delay items. "
              "The item whose table lies furthest below the slowest side state that signoff ran is given in the "
              "table below for each line. The bound is 5 % or 2 ps, whichever is larger, and a negative shortfall "
              "means that the table lies above every state.", "",
              "| Line | Item | Table (ps) | Slowest state (ps) | Shortfall (ps) | Multiple of bound |",
              "|---|---|---|---|---|---|"]
    for group, worst in signoff["worst"].items():
        lines.append(f"| {group} | {worst['item']} | {worst['table_ps']:.4g} | {worst['slowest_ps']:.4g} | "
                     f"{worst['short_ps']:+.3g} | {worst['ratio']:+.2f} |")
    aims = [("empty-cache sweep", first["seconds"] / 60.0, AIM_EMPTY_MINUTES, "min"),
            ("full-cache sweep", rerun["seconds"], AIM_FULL_SECONDS, "s"),
            ("sign-off of every library", minutes, AIM_SIGNOFF_MINUTES, "min")]
    lines += ["", f"The aims of the default sweep of four cells on {cores} cores are compared with these runs in "
              "the table below.", "", "| Step | Measured | Aim | Met |", "|---|---|---|---|"]
    for name, value, aim, unit in aims:
        lines.append(f"| {name} | {value:.1f} {unit} | {aim:g} {unit} | {'yes' if value <= aim else 'no'} |")
    return lines


def short(cell: str) -> str:
    return cell.replace("sky130_fd_sc_hd__", "")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dovet.sweep.report")
    parser.add_argument("first", help="sweep.json of the run with an empty cache")
    parser.add_argument("rerun", help="sweep.json of the run with a full cache")
    parser.add_argument("--commit", required=True, nargs=2, metavar=("FIRST", "RERUN"),
                        help="commits of the two runs")
    parser.add_argument("--command", required=True)
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--samples", nargs="*", default=[], help="names of the libraries committed under liberty/")
    parser.add_argument("--note", default="", help="a sentence on the conditions of the runs")
    parser.add_argument("--signoff", help="signoff's report.json of the sweep libraries")
    parser.add_argument("--signoff-minutes", type=float, help="wall time of that sign-off")
    parser.add_argument("--signoff-commit", default="", help="commit of the sign-off run")
    arguments = parser.parse_args(argv)
    try:
        rerun = load(Path(arguments.rerun))
        signoff = signoff_figures(Path(arguments.signoff), rerun["points"]) if arguments.signoff else None
        text = render(load(Path(arguments.first), RUN_KEYS), rerun, tuple(arguments.commit),
                      arguments.command, arguments.cores, arguments.samples, arguments.note, signoff,
                      arguments.signoff_minutes, arguments.signoff_commit)
    except ReportError as error:
        print(f"sweep_report: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
