# DOVET

DOVET (Delay Over Voltage and Extreme Temperature) is a regression bench for standard-cell timing over temperature and supply. It characterises cells of sky130_fd_sc_hd with ngspice 45, driven in-process through libngspice, and writes one small Liberty library for every operating point. The kit models are parsed once per worker process, and temperature, supply, input slew, load and side-input states are changed inside that session.

Every number in a written library comes from the bench's own ngspice runs. No table is taken from a shipped library. The kit's shipped Liberty header supplies the nominal voltage, thresholds, slew derate, default_max_transition and units.

## 1. Tools

The tools listed below must be on PATH. The kits are read from `$PDK_ROOT`.

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation (the shared library is loaded through ctypes) |
| Yosys | maps a small design onto each written library |
| OpenSTA (`sta`) | reads each written library, run by `signoff` |
| `signoff` | the project's sign-off: only a last line of SIGNOFF PASS is signed off |
| Python 3.11 | the `dovet` package, with numpy and tqdm from PyPI |

## 2. Set-up on a fresh machine

The main job characterises the cells of the embedded default configuration (`configs/sky130.toml`) at the four sign-off corners, writes the libraries under `build/lib` and prints a short report:

```
python3 -m venv .venv && .venv/bin/pip install -q -e . && .venv/bin/dovet run
```

The tests need those libraries, so the test command writes them first (results are cached under `build/cache`, so a second run simulates only what changed):

<!-- test command -->
```
python3 -m venv .venv && .venv/bin/pip install -q -e ".[test]" && .venv/bin/dovet run --quiet && .venv/bin/python -m pytest -q
```
<!-- end -->

CI runs `bash .ci/run`, which calls the test command above, then `signoff run signoff/sky130.toml` on the libraries just written and the side-state check on its report, and prints `signoff/pending`.

## 3. Commands

The commands of `dovet` are listed below.

| Command | Action |
|---|---|
| `dovet run [CONFIG]` | characterise a bench, write one library per point, print and save the report (`build/report.json`) |
| `dovet run --jobs N` | N lanes, each running one ngspice worker at a time (default: the number of cores) |
| `dovet run --no-cache` | simulate every deck again |
| `dovet header [CONFIG]` | print the kit header values that the bench uses |

## 4. Sign-off

`signoff run signoff/sky130.toml` judges the written libraries: OpenSTA and Yosys read them, their delays and slews are compared with fresh ngspice runs, and the tables are compared with the kit's own at the corners where the kit ships one. Items that are not met yet stand in `signoff/pending`, one row each with its reason.

A library writes one timing group per arc with no `when`, so each delay table must be that of the slowest sensitising side state. Signoff runs the side states at its sample points but passed tables below the slowest of them (row `dovet:tool:side_state`), so CI reads its arcs items again:

```
.venv/bin/python -m dovet.side_state build/signoff/sky130/report.json
```

The check fails when a delay table lies below the largest ngspice delay of its item by more than 5 % and more than 2 ps, and when the report is missing or cannot be read.

Each table's slew axis ends 10 % past the kit's default_max_transition. Every library keeps default_max_transition and a max_capacitance on each output, so OpenSTA reports a net whose slew would leave the tables as a violation of `report_check_types -max_slew -violators`. `report_checks` alone extrapolates past the axis without a message. `tests/test_slew_guard.py` shows the violation on the library written at tt_n40C_1v20.

## 5. Reports

`reports/ci_benchmark.md` gives the ngspice runs and wall times of one CI run on 2 cores, with the index chosen for every arc, and names the commit and command that made it. `reports/pool_benchmark.md` gives the core seconds a run, split into model parse, run set-up and transient analysis, and the share of the cores used, for one cell before and after the reset-free runs and the shared queue of the worker pool. `doc/design_review.rst` holds the review findings of the plan and the test or run that covers each.
