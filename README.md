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
| Python 3.11 | the `dovet` package, with numpy and tqdm from PyPI, and for the tests pytest, pytest-xdist (two test processes, each file on one) and InSpice 1.5 (a second ngspice session that runs the product's own decks; InSpice 1.6 does not import on Python 3.11) |

## 2. Set-up on a fresh machine

The main job characterises the CI cells of the embedded default configuration (`configs/sky130.toml`) at the four sign-off corners, writes the libraries under `build/lib` and prints a short report:

```
python3 -m venv .venv && .venv/bin/pip install -q -e . && .venv/bin/dovet run
```

The tests need those libraries, so the test command writes them first (results are cached under `build/cache`, so a second run simulates only what changed):

<!-- test command -->
```
python3 -m venv .venv && .venv/bin/pip install -q -e ".[test]" && .venv/bin/dovet run --quiet && .venv/bin/python -m pytest -q -n 2 --dist loadfile
```
<!-- end -->

Five test files read what `dovet run` writes under `build/`. `tests/test_report.py` reads `build/report.json` and the libraries it names, `tests/test_mapping.py` maps a design onto every `build/lib/*/*.lib`, `tests/test_slew_guard.py` reads `build/lib/tt_n40C_1v20/dovet_sky130_tt_n40C_1v20.lib`, and `tests/test_constraint_centres.py` and `tests/test_cell_centres.py` read the report, the libraries and the result cache `build/cache`, so that their runs at the judged places of every cell of the flip-flop's setup and hold tables and at the cell centres of every delay and slew table are the run's own and are not simulated again. `tests/test_cell_centres.py` also runs every cell centre of the committed samples under `liberty/` (Section 6), which `dovet run` does not write. Without `dovet run`, every test that reads them fails with a message that names `dovet run`.

CI runs `bash .ci/run`, which calls the test command above, then compares `signoff/sky130-sweep.toml` with its generator's output (`dovet sweep --signoff-only --check`), then `signoff run signoff/sky130.toml` on the libraries just written and the side-state check on its report, then the held-out gate on the CI sample (`dovet sweep --ci-sample`), and prints `signoff/pending`.

## 3. Commands

The commands of `dovet` are listed below.

| Command | Action |
|---|---|
| `dovet run [CONFIG]` | characterise a bench, write one library per point, print and save the report (`build/report.json`) |
| `dovet run --jobs N` | N lanes, each running one ngspice worker at a time (default: the number of cores) |
| `dovet run --no-cache` | simulate every deck again |
| `dovet index [CONFIG]` | find the index points, refine there and at the judged points (the bench's corners and the points of the committed samples), refine a flip-flop's setup and hold tables at the bench's corners and write the committed index `configs/index/BENCH.json` |
| `dovet signoff-full [CONFIG]` | characterise the CI cells and the full run's cells (`full_cells`) at the bench's corners and write their libraries under `build/full/lib` |
| `dovet compare REFERENCE CANDIDATE` | characterise both configurations on the reference's index, pair every table entry and flag the arcs that shift (Section 10); exit status 1 when an arc is flagged |
| `dovet header [CONFIG]` | print the kit header values that the bench uses |
| `dovet sweep [CONFIG]` | sweep the T and V lines, write one library per point, fit every arc and judge the held-out points (`build/sweep`) |
| `dovet sweep --steps paper` | the same with 1 C and 10 mV steps |
| `dovet sweep --ci-sample` | the held-out gate on every fourth point of each line and its last (at least six points a line), the five entries of each table only, no library |
| `dovet sweep --samples` | write the committed samples of `[sweep.samples]` alone, on the committed index, into their folder (`liberty/`), with the report `build/sweep/samples.json` |
| `dovet sweep --signoff-only [--check]` | write the sweep's signoff configuration without a run, or compare the committed one with it and fail on any difference |
| `dovet sweep --signoff FILE --limits FILE` | where the sweep writes its signoff configuration, and the locked limits that it includes (default `signoff/sky130-sweep.toml` and `signoff/sky130.limits.toml`) |

## 4. Index and side states

Every bench keeps one index per cell and arc, and the index of the default bench is committed as `configs/index/sky130.json`. `dovet index` writes it, and the file says so in its first key. The index points are the fastest and the slowest point, by the largest output slew at default_max_transition and the maximum load, over the points of the default sweep and the bench's corners together (tt_025C_1v95 and tt_n40C_1v20 for every sky130 cell). The file holds the index points, the maximum load of every output, the largest output slew of every search point, the axes of every arc, the labels of its side states in arc order, its carried states by output edge, its covering states at every search point by output edge, its verdict (the worst error of the final grid at the index points as a multiple of the arc bound, and whether the arc is left out) and the record of its refinement, with the worst error of the final grid at every refined point (`judged`). For a flip-flop it also holds the axes, the lead and the bracket of every entry of each setup and hold table at the bench's own points (Section 8). A digest of what decided them is stored beside them, in six parts: the content of the model library and netlist and of every file they include (not their paths), the header values used, the ngspice version string, the code, the index settings with the model section, ngspice options and the judged points, and the list of points. The code part takes the content of every module of `dovet/characterise` and of `dovet/kits` (the kit adapter), every deck template (`dovet/characterise/decks/*.sp`), the kit's ngspice init files (none for sky130) and its OSDI modules. Each folder is listed and sorted by name, and a folder, module or template that is missing or cannot be read stops the digest with an error. `dovet run`, `dovet sweep` and CI read the file, leave out the arcs that it leaves out, and refuse a file whose digest differs from their own, with a message that names the parts that differ and the command that makes the file again. Before any run they also refuse a file whose side-state labels of an arc differ from those of the cell's arc, for example an arc that gained a state, with a message that names the cell, the arc and the labels that differ. A configuration without a committed index (`index/NAME.json` beside it) refines at run time and writes its index to `build/index/NAME.json`.

Refinement runs at the index points and at the judged points: the bench's corners and the points of the committed samples (`[sweep.samples]`, Section 6), tt_n55C_1v80, tt_025C_1v45 and tt_125C_1v20 for the default bench. At each of them the centre of every table cell, the geometric middle of both intervals, runs in the point's covering states, and its delay and slew are compared with the bilinear value of the four entries around it against half the arc bound (2.5 % or 1 ps, whichever is larger). A failing cell has its four edge midpoints run, and the intervals whose edges fail against linear interpolation are split at their geometric middle, or both when no edge fails. Refinement stops when no cell fails, when an axis holds 15 points, or after four passes. The final grid is then judged against the arc bound of 5 % or 2 ps at every refined point. An arc that misses at an index point is left out of every library; a miss at another point leaves it out of that point's library alone, as below. In the committed index (`dovet index` on 8 lanes with an empty cache at 8a9133d, 59.5 minutes) the worst cell centre of the final grid lies at 0.42 to 0.70 of the arc bound at each refined point, the largest at tt_n55C_1v80 (inv_1 A to Y), and no arc is left out.

Every library is judged between its grid points when it is written. At every point of `dovet run`, `dovet sweep`, `dovet sweep --samples` and `dovet signoff-full`, and of a comparison, every cell centre of every delay and slew table of every arc (the enable and disable arcs of a three-state output among them) runs in the point's covering states and is compared with the table's bilinear value there against the arc bound. An arc that misses at any centre is left out of that point's library alone. The report lists it under `missed_at_points` with its worst centre (the table, the interpolated and simulated values and the multiple of the bound), and `signoff/pending` must list it as `arc:CELL:INPUT:OUTPUT:POINT` with its measured error (`tests/test_report.py`). `dovet run`, `dovet sweep` and `dovet signoff-full` also leave out of a point's library every arc that the pending list (`--pending FILE`, by default `signoff/pending` where the run's folder holds one) lists at that point, for a model that signoff's own runs find past the bound where the bench's judgement keeps it, and write that library again. The report gives such an arc under `missed_at_points` with the row's reason (`dovet/listed.py`, `tests/test_listed.py`). The judgement's runs stay in the cache, where `tests/test_cell_centres.py` reads them. `tests/test_centre_judgement.py` holds the judgement on an analytic buffer (an error 1.02 and 0.98 times the bound at a point that is no index point, the worst of two cells in both orders, a centre that is not a number, and refinement at a judged point), and the planted fault `index_points_judged` (`tests/faults/index_points_judged.patch`), which judges the index points alone, fails it.

A library writes one timing group per unate arc with no `when`, so each delay table must be that of the slowest sensitising side state. A binate arc (fa_1 A, B and CIN to SUM, mux4_2 S0 and S1 to X) is written as two unate timing groups, one positive and one negative, each with a `when` that holds in exactly its own side states, written as the fewest products of literals (for example `(!B&!CIN) | (B&CIN)` for A to SUM positive). Each half is an arc of its own, named `A to SUM positive` and `A to SUM negative`, with its own index, and a row of the pending list names it with the half after the output (`arc:CELL:A:SUM:positive`). Every table of a half is that of the slowest of its own states. An ngspice run simulates one input edge of one side state, the edge whose output edge it serves. At every point every state runs at the nine probe entries of each arc (first, middle and last slew by first, middle and last load of the first 7 by 7 index), and at the index points on a 5 by 5 lattice of the first index (the probes and the geometric midpoints between them). These are the screening entries of the point. For each output edge, every entry of the point then runs the covering states: the fewest states whose largest delay and largest output slew each lie within 1 % or 0.3 ps of the largest over all states at every screening entry. The cover is found exactly by trying the sets of states in order of size, and among the covers of the smallest size the one with the least worst shortfall is taken. A state in the cover of an index point joins the cover of its arc and output edge at every point. Every entry, the screening entries included, takes the largest delay and the largest slew over the covering states, and the internal energy of the state with the largest delay.

`dovet index` screens every search point in this way, and the committed index stores the covering states of every search point, arc and output edge, with the largest output slew of every search point, which sets the point's window slope. `dovet run`, `dovet sweep`, `dovet sweep --ci-sample` (its flip-flop window slopes) and `dovet signoff-full` take both from the file at every point that it holds, run only the stored states at every entry there, and run no screening run and no largest-slew run there. A stored state that the arc does not have or that does not move the output edge, a cover that is empty or lacks a carried state, and a point or output edge without a cover are refused. A point that the file does not hold (a point of `--steps paper` off the default lines), a configuration without a committed index and the candidate of a comparison screen at run time and run their largest slews. A configuration without a committed index screens every search point, so that the file it writes under `build/index` is the one `dovet index` writes.

A state that is slower than the cover only between the screening entries of a point is never run there, so its table is written low without an error. No screen can see such a state, and only signoff's items between grid points judge such an entry. `tests/test_refinement.py` holds three such cases as listed misses (row `dovet:between_lattice`).

## 5. Sign-off

`signoff run signoff/sky130.toml` judges the written libraries: OpenSTA and Yosys read them, their delays and slews are compared with fresh ngspice runs, and the tables are compared with the kit's own at the corners where the kit ships one. Items that are not met yet stand in `signoff/pending`, one row each with its reason.

Signoff runs the side states at its sample points but passed tables below the slowest of them (row `dovet:tool:side_state`), so CI reads its arcs items again:

```
.venv/bin/python -m dovet.side_state build/signoff/sky130/report.json
```

The check reads the delay items on the grid, between grid points and at sharp bends (`.../bendN`), and fails on an item kind it does not know. It fails when a delay table lies below the largest ngspice delay of its item by more than 5 % and more than 2 ps, and when the report is missing or cannot be read.

The bench's `cells` are the CI sample of seven cells (inv_1, buf_1, nand2_1, a222oi_1, fa_1, ebufn_2 and dfxtp_1), which CI characterises and signs off at every run and which holds every arc type of the kit. The one cell of `full_cells`, mux4_2, is signed off by the full run alone, which writes every cell of the bench and signs them off at the same corners. The full run is:

```
.venv/bin/dovet signoff-full --jobs 8
signoff run signoff/sky130-full.toml
.venv/bin/python -m dovet.side_state build/signoff/sky130-full/report.json
.venv/bin/python -m dovet.full_report
```

The last command writes `reports/signoff_full.md` from the two reports of the run, with the commit, the verdict, every check and, for every cell, the delay item that lies furthest below the slowest side state. `dovet index` and `dovet sweep` take the full run's cells too, and `dovet sweep --ci-sample` the CI cells alone.

The planted faults of the project are `[[fault]]` entries of `signoff/sky130.toml`, each a patch in `tests/faults` that signoff applies to a copy of the project. `pinned_temperature.patch` runs every deck at 27 C whatever its point. Its own test, `tests/test_sweep_runs.py`, sweeps inv_1 with `--no-cache` and compares the fitted temperature slope at the centre entry with a hand-written deck run at -40 C and 125 C, within 10 %.

Each table's slew axis ends 10 % past the kit's default_max_transition. Every library keeps default_max_transition and a max_capacitance on each output, so OpenSTA reports a net whose slew would leave the tables as a violation of `report_check_types -max_slew -violators`. `report_checks` alone extrapolates past the axis without a message. `tests/test_slew_guard.py` shows the violation on the library written at tt_n40C_1v20.

## 6. Sweep and fits

`dovet sweep` runs the lines of the configuration's `[sweep]` table in one pool of ngspice workers and writes one library per point under `build/sweep/lib`. The default sky130 lines are listed in the table below. The T lines run at the header's nom_voltage and at 1.20 V, and the V line at 25 C.

| Line | Points | Step (paper) | Held-out points |
|---|---|---|---|
| t_nominal | -40 to 125 C at 1.80 V | 5 C (1 C) | -37.5, 37.5 and 122.5 C |
| v_reference | 1.45 to 1.95 V at 25 C | 25 mV (10 mV) | 1.4625, 1.7125 and 1.9375 V |
| t_low | -40 to 125 C at 1.20 V | 15 C (1 C) | -32.5, 42.5 and 117.5 C |

The points -55 C and 150 C at 1.80 V lie outside the model range. They are run, and their libraries, report rows and log say "extrapolated" with the temperature. They enter no fit.

Every cell and arc keeps the index of Section 4 for the whole sweep, and the fit reads the written libraries back and refuses one whose index differs. Every delay table entry is fitted by least squares on each line with a polynomial in T or V. The order is chosen once for each arc and line, from the paper's form (first order on a T line, D(T) = alpha0 T + alpha1, and second order on the V line, D(V) = beta0 V^2 + beta1 V + beta2) up to the third order. The fitted model takes the lowest order whose leave-one-out error is within half the bound (2.5 % or 1 ps, whichever is larger) at every interior fit point and every entry of both delay tables. Each interior point is left out in turn and predicted by the fit of the others. End points are always fitted and never left out, because predicting one is an extrapolation. When no order passes, the third order is taken and the held-out gate decides. The held-out points play no part in the choice. A line needs six points, which the third order needs with one point left out and one to spare.

The held-out points are simulated directly in every side state at the four corner entries and the centre entry of the first 7 by 7 index, which refinement keeps. A fit (one arc on one line) passes when its worst error there is at most 5 % or 2 ps, whichever is larger. The paper's form is fitted and judged beside the chosen order as a study, and the report gives both, but only the chosen order is gated.

The gate fails when a fit misses, when an expected fit is absent, and when a line has no fit left to judge. Fits that miss are left out of the fitted model and stand in `signoff/pending` under the key `fit:CELL:INPUT:OUTPUT:LINE` with their measured error. The row gives the multiple of the bound for each kind of run that reads it, each followed by its run in brackets (for example `1.09 times the bound of 5 % or 2 ps (dovet sweep --ci-sample at 461fcff)`). A listed fit is measured all the same, its figure is printed beside its row's, and the gate fails when the row gives no figure for the run or one more than 10 % off the measured one. A listed fit that comes within the bound is noted as well. An arc that the index leaves out of the libraries has no fit, and it needs its row `arc:CELL:INPUT:OUTPUT`, or the gate fails. The gate takes the arcs left out from the index, and fails as well on an absent arc that the index keeps and on an arc row of an arc that the index keeps. The list is read before any run, and a `fit:` row whose cell or line the configuration does not hold, or an `arc:` row whose cell it does not hold, stops the sweep with the row named. A row of an arc that its cell does not have fails the gate. CI runs the gate on the CI sample (`dovet sweep --ci-sample`). The sample takes every fourth point of each line and its last, and a line that would keep fewer than six points takes every third or every second point instead. The sample holds out the midpoints of the first, the middle and the last of its own intervals on each line (-30, 50 and 122.5 C on t_nominal, 1.50, 1.70 and 1.90 V on v_reference, and -25, 65 and 117.5 C on t_low), because the configured held-out points lie 2.5 C or 12.5 mV from a sample point. At every fit point and held-out point the sample runs, fits and judges the side states that are slowest at 25 C and V_nom for either output edge. It takes the maximum loads and the arcs left out from the committed index.

An arc that the judgement of cell centres or a listed row (Section 4) leaves out of the library of any point of a line has no fit on any line, since that line would lack the point. A listed arc at a corner that no line holds is left out of that corner's library alone. The gate then needs a row `arc:CELL:INPUT:OUTPUT:POINT` in `signoff/pending` for each such point, and fails without one.

The committed samples are the sweep libraries of the points and cells of `[sweep.samples]`: inv_1, buf_1, nand2_1 and a222oi_1 at tt_025C_1v45, tt_125C_1v20 and tt_n55C_1v80, committed under `liberty/`. `dovet sweep --samples` writes them on the committed index, judges every cell centre like any written library, and names itself in their second line. The index refines at their points.

Every library of the sweep is signed off as well. `dovet sweep` writes `signoff/sky130-sweep.toml`, which includes the locked `signoff/sky130.limits.toml` and gives every sweep point as a corner. The file is generated and committed, and its first lines name the command that wrote it. Its library paths are those of the library writer under the sweep's `--output` folder, so `dovet sweep --signoff-only` writes the same file from the configuration alone, and a sweep that wrote a library elsewhere fails. Included corners add up, so the sweep also characterises every corner of the bench that none of its lines holds (ss_n40C_1v60), with the same index, and that library enters no fit. The sign-off and the side-state check on its report are steps of their own after the sweep:

```
.venv/bin/dovet sweep --jobs 8
signoff run signoff/sky130-sweep.toml
.venv/bin/python -m dovet.side_state build/signoff/sky130-sweep/report.json
```

`python -m dovet.sweep.report` writes `reports/sweep.md` from the `sweep.json` of an empty-cache run and of a full-cache rerun, and with `--signoff build/signoff/sky130-sweep/report.json` it adds the sign-off's verdict, the item count of every check and, for each line, the delay item whose table lies furthest below the slowest side state that signoff ran. It fails when a point of the sweep has no delay item or an item stands at a corner that is no point of the sweep.

Results are cached in SQLite under `build/cache`. The key is the SHA-256 of three parts. The first is the environment: the content of every model file that the decks include (followed where ngspice 45 finds it: a file named by `.lib FILE SECTION` at its real path, so a link's includes come from its target's folder, and a file named by `.include` at the path as written), ngspice's init file and the modules it loads, libngspice itself, and the content of the files that the index digest's code part takes (Section 4). Both digests hash a file that is read twice once for each way ngspice names it (the real path for `.lib`, the path as written for `.include`), so two links to one file in two folders are hashed with the neighbours of each. ngspice 45 also adds the folder of every file it reads to sourcepath and looks for a relative name there before the including file's own folder. Neither digest follows that search, which `tests/test_index_file.py` holds as a listed miss. In one ngspice 45 run under strace that read the five sky130 model sections and the cell netlist, every model file opened was one that the digests follow. The second is the harness of the cell and model section (models, netlist, options and the fixed deck lines). The third is every value of the request (temperature, supply, ramps, window, side pins, loads, thresholds, edges and samples), but not its context label, which only names the run. The deck is rendered from these parts alone, so equal keys give equal decks. Lookups take 500 keys a query. Each batch of runs is stored in its own transaction as soon as it finishes, so a sweep that is killed keeps every finished batch and a rerun goes on from there.

## 7. Reports

`reports/sweep.md` gives the default sweep of the four cells on 8 cores, with an empty and a full cache: runs, wall time, the order chosen for every fit with the leave-one-out figure of each order tried, the coefficients at the centre entry, the residuals and the held-out errors of the chosen order beside those of the paper's form, the sign-off of every sweep library with its time, and the aims, and names the commits and commands that made it. `reports/signoff_full.md` gives the full run's sign-off of all eight cells at the four locked corners: its commit and run, the verdict, every check, and for every cell its arcs and the delay item furthest below the slowest side state. `reports/ci_benchmark.md` gives the ngspice runs and wall times of a CI run on 2 cores before and after the committed covers and step control, with the index and the covering states of every arc, and names the commits and command that made it. `reports/release_1.md` gives release 1 from one 2-core run of `.ci/run`: its step times, the cells and checks of its sign-off, the worst held-out error of every arc and the outcome of the four comparison proofs (`python -m dovet.release_report --build DIR --commit COMMIT`, which reads the `build/` folder of that run). `reports/pool_benchmark.md` gives the core seconds a run and a transient analysis, split into model parse, run set-up and transient analysis, and the share of the cores used, for a222oi_1 alone on 2 lanes before and after step control. `reports/edge_sampling.md` compares the step-controlled transient of every switching run and of the flip-flop's clock-to-Q runs with a reference of 4000 uniform steps on the same deck and window, at the four corners and the largest-slew entry of every table, cell, arc, output edge and side state at the locked corners (`python -m dovet.sampling_check`, after `dovet run`). Delay and slew must lie within 0.5 % or 0.5 ps of the reference and internal energy within 1 % or 0.1 fJ, whichever is larger in each case. `doc/design_review.rst` holds the review findings of the plan and the test or run that covers each.

## 8. Flip-flops

A cell whose kit Liberty gives an `ff` group is characterised by `dovet/characterise/flipflop.py`, with the worker's side in `dovet/characterise/sequential.py` and a deck template of its own, `dovet/characterise/decks/sequential.sp`. The first such cell is sky130_fd_sc_hd__dfxtp_1 (`ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }`, Q with function "IQ"), in the CI sample (Section 5). `tests/cases/dfxtp.toml` runs it alone at the four sign-off corners and refines at run time.

A DC operating point does not fix the state of a latch (design review, finding 28): at tt, 25 C and 1.80 V the DC point with CLK = 0 and D = 0 holds Q at 1.8 V. ngspice cannot alter an `.ic` card in a loaded session, so every run of a flip-flop sets its state in the same transient. CLK rises once with D at the level that Q must start from (the priming edge), falls a settling window later, D moves to its settled level a window after that, and the measured CLK rise follows another window later. The clock carries eight PWL corners and the data six, all rewritten by every run. Every run checks that Q lies within 10 % of the rail the priming edge set when the measured clock edge begins, and raises when it does not; `tests/test_flipflop_peer.py` shows Q at 0 V there for a Q rise at -40 C and at 25 C.

The figures of a flip-flop and their definitions are listed in the table below. Delays and slews use the kit header's thresholds, as for every arc.

| Figure | Definition | Liberty |
|---|---|---|
| Clock to Q | CLK input threshold crossing to Q output threshold crossing, the data settled one settling window before the clock; tables over the CLK slew and the Q load, with the bench's index set-up, refinement and covering states | timing_type rising_edge, related_pin CLK, on Q |
| Setup time | the D-to-CLK separation, between their threshold crossings, at which clock-to-Q has grown by 10 % over its value with D settled long before | setup_rising, rise_constraint for D rising and fall_constraint for D falling |
| Hold time | the CLK-to-D separation at which clock-to-Q has grown by 10 % over its value with D settled long before | hold_rising, rise_constraint and fall_constraint |
| Pin capacitance | charge from the CLK source over its measured rise and its fall (mean of the runs that store a 1 and a 0), and from the D source over its settled edge with CLK low | capacitance, rise_capacitance, fall_capacitance |
| Leakage | supply power 20 us after the last edge of a transient that stores Q first, in each of the eight states of CLK, D and Q; the run raises when the power moves by more than 0.5 % over the last tenth of that hold | leakage_power with when, cell_leakage_power as the mean |
| Internal energy | supply energy from the measured clock edge to the end of the window, less the static power before the edge and C V^2 of a rising Q, as for a combinational arc | internal_power, related_pin CLK, on Q |

A setup probe stores the old data level with the priming edge and looks for the new one, and a hold probe stores the new level and looks for the old one, so that a capture moves Q in both. A probe ends in a capture (Q within 0.1 % of the other rail) or in no capture (Q within 0.1 % of the rail it started from), and both are results (design review, finding 2). Q anywhere else at the end after five doubled windows, an input or supply off its level, or Q off its start rail when the measured edge begins raises. A probe passes when it captures with a clock-to-Q at most 1.1 times the settled one, run with the same lead.

The lead is the time from the end of the settled data edge (two data ramps after it starts) to the measured clock edge, and the old level must stand long enough for the latches to settle. Each table finds its lead at each point from its first entry, which has the fastest slews of both axes and so the shortest settling window W. The entry is searched with a lead of W and checked at twice that lead over its bracket widened by a quarter of the arc bound, a failure at the lower end and a pass at the upper. When the check fails, the lead doubles and the entry is searched again, and after four doublings the run raises. The table is then searched at twice the lead that passed, or at an entry's own window where that is longer.

A search starts from minus and plus W, or from an interval around a known value, and widens a side that does not hold its outcome, doubling the step, up to W. It raises when no failure and pass lie within that range, and after 40 runs. It then halves the bracket until it spans at most 5 % of the arc bound at its passing end (0.1 ps for values under 40 ps), and the passing end is written.

Each of the four tables has axes of its own, the CLK slew (related_pin_transition) by the D slew (constrained_pin_transition), with 0.5 fF on Q (the index's first load). The axes start from the first, middle and last slew of the clock arc's first index. Every cell is judged at nine places, from the entries as written to the file: its centre, the geometric middle of both intervals, against the table's bilinear value there; its four edge midpoints, the geometric middle of one interval at an entry of the other axis, against the linear interpolation along the edge; and the centres of its four quarters, the geometric middle of each half of both intervals, against the table's bilinear value there. Each place is checked against the arc bound of 5 % or 2 ps around that value, and a cell passes when all nine pass. A failing cell splits the intervals whose edge midpoints fail at their geometric middle, or both when none of its edge midpoints fails. A new entry starts its search from the bound interval around the old table's value there. Refinement stops when every cell passes, when an axis holds 15 slews, or after eight rounds. A table with a cell that still fails is left out of the library, and the report names it with the measured error of its worst failing place.

`dovet index` refines the tables at the bench's own points and the committed index holds their axes, their leads and the bracket of every entry. `dovet run` starts each search from that bracket, so an unchanged entry costs two probes, and checks the nine places of every cell again. A point that the index does not hold, such as a sweep point, refines from the three start slews.

The tables of the default bench at the four locked corners are listed below, as the committed index holds them (`dovet index` on 8 lanes with an empty cache at 1da831d, 90.2 minutes), with the CLK slews by the D slews and the lead. At that commit every place judged in every cell of every table passed after five rounds of splitting, and no table is left out; `tests/test_constraint_centres.py` judges every quarter centre again on the libraries that `dovet run` writes from it. A table can still miss inside a quarter: a probe of the centres of the sixteen sub-quarters of every cell (11136 places at the four corners) found 4 misses at ss_n40C_1v60, up to 1.07 times the bound, in the setup_rising rise and hold_rising fall tables, which stay in that library (row `dovet:dfxtp_1:between_quarters` of `signoff/pending`).

| Corner | setup_rising rise | setup_rising fall | hold_rising rise | hold_rising fall |
|---|---|---|---|---|
| tt_025C_1v80 | 8 by 6, 0.310 ns | 9 by 6, 0.310 ns | 7 by 8, 1.240 ns | 9 by 7, 0.620 ns |
| tt_100C_1v80 | 7 by 6, 0.292 ns | 9 by 7, 0.292 ns | 7 by 8, 1.169 ns | 9 by 7, 0.585 ns |
| ss_n40C_1v60 | 9 by 8, 0.515 ns | 9 by 6, 0.515 ns | 8 by 7, 2.059 ns | 8 by 7, 1.030 ns |
| tt_n40C_1v20 | 9 by 7, 1.628 ns | 10 by 5, 1.628 ns | 9 by 9, 3.256 ns | 8 by 6, 1.628 ns |

The tests that judge these tables are listed below.

| Test | What it runs |
|---|---|
| `tests/test_constraint_centres.py` | every cell centre, every cell edge midpoint and every quarter centre of every table written at the four locked corners, and CLK 21.3 ps by D 5 ps and 44.0 ps by 10.3 ps of the two rise tables, against the bound interval around the table's value there, with the table's lead; and the first entry of every table with the old level standing eight windows |
| `tests/test_flipflop_peer.py` | one setup and one hold value at tt_025C_1v80 against a separately written deck (`tests/cases/peer_dfxtp_1_constraint.sp`) run by the ngspice program 2 ps either side of the found value |
| `tests/test_constraints.py` | the search, the settling check and the refinement on an analytic flip-flop, with a centre, an edge midpoint and the lower and the upper quarter centre of the first cell 1.95 and 2.05 ps from a table of zeros, and the quarter centres of a table whose entries all differ against a hand calculation; the planted faults `centre_only_judged` (`tests/faults/centre_only_judged.patch`), which judges a cell at its centre alone, and `quarters_unjudged` (`tests/faults/quarters_unjudged.patch`), which leaves the quarter centres out, fail it |

A leakage reading 200 ns after the last edge was still moving by 5 % over the last tenth of the hold at tt, 25 C and 1.80 V; after 20 us it moved by less than 0.1 % at every corner tried (tt at -40, 25 and 125 C and 1.80 V, at -40 and 125 C and 1.20 V, ss at -40 C and 1.60 V).

The CLK-to-Q tables are written with no `when`, and min_pulse_width and the internal power of a clock edge that does not move Q are not built (row `dovet:dfxtp_1:min_pulse_width` of `signoff/pending`).

## 9. Three-state outputs

An output with a `three_state` expression (sky130_fd_sc_hd__ebufn_2: Z with function A, high-Z while TE_B = 1) is characterised by `dovet/characterise/three_state.py` with the bench's own flow. ebufn_2 is in the CI sample (Section 5). Its data arc (A to Z) runs only in side states that leave the driver on, and each pin of the expression gives a three_state_enable and a three_state_disable arc (`TE_B to Z three_state_enable`, `TE_B to Z three_state_disable`), each state with the one input edge that serves it.

Every three-state output carries a hold element in the harness: a current g (v(Z) - v(hold)) whose conductance g and level are sources that each run sets. It is zero in every run but those below, so the other arcs see the cell alone. The uses of the element are given in the table below.

| Run | Hold element | Outcome |
|---|---|---|
| three_state_enable, idle start | 10 mS to the other rail through the operating point, let go between 5 and 10 ps, before the edge at 20 ps | Z starts at the other rail and crosses as for a delay |
| three_state_enable, start after a drive | off in the operating point, where TE_B enables the driver and it drives Z to the rail of the edge's end; TE_B disables from 1 ns, 10 mS to the other rail from 1.1 ns, let go 10 ps before the edge at 6 ns | Z starts at the driven rail, sits at the other rail when the edge begins and crosses as for a delay |
| three_state_disable | 300 kohm to vdd / 2 throughout, the resistive pull to mid-rail | Z leaves its rail and settles at mid-rail, the declared outcome |
| Z capacitance | 10 mS driving Z through the swing, with the driver off (TE_B = 1) | charge over the swing, rise and fall apart |

The enable delay runs from the TE_B threshold crossing to Z's output threshold crossing. The disable delay runs from the TE_B threshold crossing to Z's move of 10 % of the swing from its rail. Its transition is Z's move from its rail to mid-rail, between the slew thresholds taken as shares of that move, because OpenSTA warns of a three_state_disable group without one. It is mostly the pull's time constant and is no slew of the driver (1.6 to 59 ns at tt_025C_1v80).

The OpenSTA on this machine (sta 3.1.0) gives a pin the worst slew of all arcs into it, so it takes this transition as the slew of Z on every path through A to Z, even with TE_B held at 0 by set_case_analysis, and such paths already miss the 10 % path bound on these libraries. An OpenSTA change titled "dcalc: no slew merge for constant disabled arcs" is meant to leave out the slew of an arc whose source pin is held constant; sta 3.1.0 still merges it in the probe below, and no build with that change was tried here. The table below gives OpenSTA's path delay against a transistor run of the same netlist at the four locked corners, as OpenSTA over ngspice less 1, for the input's rise and fall. The chain holds nine CI cells (inv_1, buf_1, nand2_1, a222oi_1 A1 to Y, fa_1 A to COUT, ebufn_2 A to Z, inv_1, buf_1, nand2_1), every net loaded by two inv_1 inputs and 3 fF, a 50 ps input slew, every side input in the slowest state of its arc and TE_B at 0. The figures come from a probe at 1efa60d on the libraries of `dovet run`, whose script is not in the repository. In the second column a copy of each library has only ebufn_2's two three_state_disable transition groups written as scalar 0, and OpenSTA's slew at Z falls from 5.4 to 7.0 ns to 0.06 to 0.94 ns.

| Corner | As written | Disable transitions 0 | buf_1 in place of ebufn_2 |
|---|---|---|---|
| tt_025C_1v80 | +128.1 %, +16.9 % | -0.2 %, +0.4 % | -1.1 %, -1.8 % |
| tt_100C_1v80 | +94.4 %, +16.9 % | +0.0 %, +0.3 % | -1.0 %, -1.9 % |
| ss_n40C_1v60 | +157.6 %, +50.2 % | -1.1 %, +2.2 % | -1.8 %, -0.1 % |
| tt_n40C_1v20 | +62.5 %, +28.1 % | -2.6 %, +3.6 % | -3.3 %, +1.0 % |

The disable delay is mostly the pull's time to move Z by 10 % of the swing once the driver has let go, so it grows with the load. At tt_025C_1v80 and a TE_B slew of 5 ps, cell_rise runs from 0.48 ns at 0.5 fF to 9.5 ns at 138 fF, and cell_fall from 0.71 ns to 9.3 ns. At 138 fF the pull's time on the load and Z's pin capacitance (0.22 times 300 kohm times 140.9 fF, 9.43 ns) is 99 % of cell_rise at 5 ps. At small loads the pull's time on the pin capacitance of 2.83 fF falls short of the delay. In an ngspice run with Z high at 5 ps and 0.5 fF, the TE_B edge couples charge onto Z, which rises to 2.04 V, the pull sees 5.2 to 5.9 fF, and the delay is 707.7 ps against the table's cell_fall of 707.8 ps; no run with Z low measured this. With Z held 10 % of the swing from its rail, the driver's current into Z falls to a tenth within 19 to 100 ps of the TE_B crossing at TE_B slews of 5 and 91 ps at the four locked corners. These runs are probes at 1efa60d, whose scripts are not in the repository. At TE_B slews up to 91 ps the smallest disable delay of the four locked corners is 0.40 ns, at least 4 times that turn-off. At slow TE_B slews and low supply the driver lets go before TE_B reaches its threshold crossing, from which the delay runs, so cell_fall is negative at 0.5 fF from 799 ps at tt_n40C_1v20 (-0.57 ns at 1650 ps) and at 1650 ps at ss_n40C_1v60 (-0.09 ns). A disable run takes its largest step from its expected delay (the pull's time to move Z by 10 % of the swing) and not from Z's slow move to mid-rail (Section 11). A uniform step of stop / 500 put the disable delay at 100 ps and 10 fF 2.3 % off a separately written deck.

A disable run whose Z does not start within 5 % of its rail, or does not settle at mid-rail, raises, and so does an enable run whose Z is not at the other rail when the edge begins. The pull of 300 kohm holds the driven Z within 2.4 % of its rail at every bench corner (the weakest driver is the pull-up at tt, -40 C and 1.20 V). Every enable entry runs two starts and takes the larger delay and the larger transition of the two, as it does over side states. The idle start is a DC operating point with the driver off. The start after a drive is a bus hand-over 5 ns after the disable, in the order of signoff's own enable run (drive, disable, pull); side inputs keep their levels throughout. After it, the floating nodes between the stacked output transistors still hold the drive's charge, so Z's move through the stack begins more slowly. In a probe of 32 entries (both edges at the four locked corners, each at a TE_B slew and load of 1650 ps and 0.5 fF, 387 ps and 0.5 fF, 5 ps and 0.5 fF, and 5 ps and 137 fF), the idle start gave the longer delay at every entry and the start after a drive the longer rise transition at every entry, by up to 7.5 % at 1650 ps; the fall transitions of the two starts lie within 3.4 % of each other, either way. An enable run after a drive whose Z does not start at the driven rail raises as well. Signoff's enable item of ebufn_2 between grid points at ss_n40C_1v60 (TE_B slew 1379 ps, 0.7152 fF, Z rising) gives 125.4 ps against the table's 126.2 ps (`signoff run` on the libraries that `dovet run` wrote at the code of 338bed2 with the index that `dovet index` wrote on that code). The table below gives ebufn_2's enable figures of the two starts at 0.5 fF at the four locked corners, from that probe, which ran the product's enable requests on the code of 338bed2 and whose script is not in the repository: the rise transition at a TE_B slew of 1.65 ns, where the two differ most, and the rise delay at 387 ps.

| Corner | Rise transition at 1.65 ns, idle / after a drive | Rise delay at 387 ps, idle / after a drive |
|---|---|---|
| tt_025C_1v80 | 181.00 / 191.19 ps | 131.90 / 128.39 ps |
| tt_100C_1v80 | 218.79 / 232.06 ps | 86.84 / 82.98 ps |
| ss_n40C_1v60 | 127.46 / 137.01 ps | 267.34 / 262.07 ps |
| tt_n40C_1v20 | 170.65 / 180.94 ps | 457.64 / 447.64 ps |

A quicker hand-over leaves the nodes further from their idle levels and lengthens the rise transition further. With the hand deck of `tests/test_enable_history.py` at 1.65 ns and 0.5 fF, a measured edge 0.35 ns after the disable gives 207.66, 251.92, 151.24 and 199.01 ps at the four corners in the order above, 8.7 % to 10.4 % past the same deck's edge 5 ns after the disable; with the edge 1 ns after the disable the gap is 3.5 % to 4.6 % (a probe that ran that deck at these edge times, whose script is not in the repository). The tables do not hold the quicker hand-overs, and row `dovet:ebufn_2:quick_handover` lists them. The enable and disable arcs carry no internal power, because the hold and pull currents pass through the supplies. `tests/test_three_state_peer.py` compares the disable and enable delays and the Z capacitance at tt_025C_1v80 with separately written decks run by the ngspice program. `tests/test_inspice_peer.py` runs the product's own deck of a disable delay (100 ps, 10 fF), and of dfxtp_1's settled clock-to-Q and the probes 2 ps either side of one setup and one hold value, through InSpice (the `inspice` package of the test dependencies) on the same libngspice at tt_025C_1v80, and compares the figures measured from InSpice's vectors with the product's.

## 10. Configuration comparison

`dovet compare REFERENCE CANDIDATE` characterises two bench configurations of one kit and pairs every entry of their delay and transition tables by cell, arc, table, slew, load and (T, V) point. Both run on the reference's index (its committed index, checked against the reference's digest alone, or the one that it refines at run time), so every entry means the same slew and load on both sides, and a candidate point pairs with the reference point of the same temperature and supply whatever its model section. At every point pair and output edge both configurations run the union of their own covering states, so that a state that is slowest in one configuration alone does not turn into a shift. The reference takes its covering states from its committed index at the points that the file holds, and the candidate screens every point in its own configuration. The reference reads the cache. `--no-cache` simulates every deck of the candidate again.

The shift of an entry is (candidate - reference) / |reference|, so a delay that is negative (a slow input ramp into a small load) keeps the sign of the difference. An arc is flagged when any of its entries moves by more than 5 % of the reference and more than 2 ps, that is, by more than the larger of the two. The worst entry of an arc is the one whose difference is the largest multiple of that limit, because a delay near zero shifts by thousands of percent for a few picoseconds. The command prints a text histogram of the worst shift of every arc, the worst entry of each arc with its table, and the flagged arcs by name, and writes the same under `--output` (default `build/compare`) as `compare.txt`, `compare.json` (with the worst entry of every table) and `compare.png`. It exits with status 1 when an arc is flagged, 0 when none is and 2 on an error. The internal power tables, pin capacitances, leakage and the setup and hold tables are not compared.

The example below compares the ss model section with the default bench for inv_1 at tt_025C_1v80. `--points` takes reference corners, each with the candidate point of the same T and V, and the index is still that of the whole reference bench.

```
.venv/bin/dovet compare dovet/configs/sky130.toml tests/cases/compare/ss.toml \
    --cells sky130_fd_sc_hd__inv_1 --points tt_025C_1v80
```

The four proofs of `tests/test_compare_proofs.py` run on inv_1 and a222oi_1 at tt_025C_1v80 against the default bench, whose entries the test command has already simulated. They are listed in the table below.

| Candidate | Expected |
|---|---|
| the default bench itself, `--no-cache` | every deck simulated again, no arc flagged |
| `tests/cases/compare/ss.toml` (ss section) | all seven arcs flagged, inv_1's rise slower |
| `tests/cases/compare/reltol.toml` (reltol 1e-4) | the arcs that move are named in the report |
| a copy of the combined model library made at test time, with the tt threshold shift of the hvt pFET at -50 mV in place of 0 | the arcs that move are named, inv_1's rise slower and its fall faster |

The model copy links every file of the kit into a temporary folder but the library file, which is copied, and the parameter file, which is copied with its one line changed. ngspice reads the includes of a linked file from the folder of the link's target, so a linked library file would read the kit's own parameters.

## 11. Transient step control

Every switching and clocked run takes ngspice's own truncation-error control with `.options chgtol=1e-18 trtol=0.5` in both deck templates, under a largest step set for each run. The default chgtol of 1e-14 C is larger than the charge of a femtofarad node, and at that value (with trtol 7) the control put the 38.7 ps output slew of buf_1 A to X rise at 1650 ps and 0.5 fF, tt_100C_1v80, 74 % long. ngspice 45 holds one largest step for a whole analysis, so it is set from the run itself. The largest step is the smaller of a hundredth of the run's stop time and a third of the output transition expected at the entry, which is the point's output slope (its largest output slew over the smallest maximum load) times the load, and at least 2 fF. A disable run takes a third of its expected delay in place of the transition. A clocked run of a flip-flop spans its priming edge, its data edge and its measured clock edge, so it takes a hundredth of one settling window in place of the stop time. The input ramps are PWL corners, so ngspice places a breakpoint at each, and every crossing is found by the cubic through the four samples nearest to it. The bench's own `.options` lines follow these in the deck, so a configuration that sets trtol or chgtol overrides them.

A step setting is accepted only against a reference of 4000 uniform steps on the same deck and window (`python -m dovet.sampling_check`, Section 7). A reference run is a request with `samples` set, which replaces step control by a uniform step of stop / samples (window / samples for a clocked run). Leakage runs of a flip-flop keep their uniform step of stop / 4000 over a 20 us hold.
