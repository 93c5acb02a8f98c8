.. ----------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the plan and their cover
.. ----------------------------------------------------------------------------

=======================
DOVET design review
=======================

1. Scope
========

The plan of the bench was reviewed before design work by reviewers who had only the requirements and the plan. A second review read the plan and the specification again and raised four cases. Work on the characteriser raised more findings, which are recorded in the same way. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names that part, and the part stands on ``signoff/pending`` until it is built.

2. Findings of the first review
===============================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A quadratic D(V) over 1.20 to 1.95 V misses the held-out bound (a222oi_1 A1 rising: 5.45 % at 1.3125 V), and b = 2 beta0 V_nom + beta1 turns positive, so no V_adapted exists.
     - high
     - The V line, which is the fitting window of D(V), spans 0.80 V_nom to the highest rated voltage (1.45 to 1.95 V). 1.20 V stays as the low-V T line only.
     - The held-out gate of ``dovet sweep`` judges the first, a middle and the last interval of the V line (1.4625, 1.7125 and 1.9375 V), in CI on the CI sample (``dovet sweep --ci-sample`` in ``.ci/run``) and in the default sweep of ``reports/sweep.md``. ``tests/test_sweep.py`` asserts the held-out points and the 1.45 to 1.95 V window, and ``tests/test_fit.py`` the quadratic fit against hand values. The unit test that b >= 0 and a negative discriminant raise belongs to the voltage adaptation part (``dovet:v_adapted``).
   * - 2
     - A setup bisection probe inside the setup window and a three-state disable run at mid-rail both end without the crossing a delay deck expects, so the run raises and no library is written.
     - high
     - Every deck template declares its expected outcomes. The delay and capacitance templates declare a crossing and settling within 10 % of the rail, the leakage template a DC point. Capture, no capture and a mid-rail disable outcome come with the constraint and three-state decks.
     - ``tests/test_sequential.py`` and ``tests/test_flipflop_peer.py`` (a probe inside the setup window of dfxtp_1 is no capture and one past it captures, both results, Q at mid-rail at the end raises, a bracket that does not straddle raises), ``tests/test_three_state.py`` and ``tests/test_three_state_peer.py`` (a disable run that settles at mid-rail is the expected outcome, and one without the pull raises).
   * - 3
     - CI characterisation of every sky130 cell at four corners overruns 60 minutes on 2 cores.
     - high
     - CI characterises a fixed sample. Budgets are counted in ngspice runs and checked by a benchmark on 2 cores.
     - The CI benchmark in ``reports/ci_benchmark.md``, which counts the runs and wall time of the characterisation step and of ``.ci/run`` under ``taskset -c 0,1``. With every side state at every entry of the index points (finding B4) it measured 31712 runs and 49.4 minutes for ``.ci/run`` at commit 1c0a34d, and the same runs took 44.9 minutes at commit 5140f88. The slower run leaves 0.6 minutes for the comparison proofs, so the budget stands on the pending list as ``dovet:ci_budget``.
   * - 4
     - CI checked the held-out gate at the centre entry only.
     - high
     - Five entries at the held-out points in every side state.
     - ``tests/test_sweep.py``: the five entries are asserted to be the four corners and the centre of the first index, a state that is slowest only when hot is caught at the held-out points, and the fit points run the state slowest at 25 C in both orders. CI runs the gate on the CI sample in every side state at the held-out points (``.ci/run``).
   * - 5
     - The pytest budget held characterisation runs that it did not count (the four comparison proofs).
     - high
     - The proofs run on inv_1 and a222oi_1 at one point, tt_025C_1v80, against the default bench, whose runs at that point the test command has already made, so the reference costs no run and each candidate about 2,500. The fit lines are a CI step of their own.
     - ``tests/test_compare_proofs.py`` in the test command, and the 2-core run of row 59.
   * - 6
     - One job per cell serialises the full sweep on mux4_2.
     - medium
     - A job is one cell and about ten points. The runs of every cell go into one queue of small batches (at most 16 runs), and each of ``--jobs`` lanes takes the oldest batch whose harness has an idle worker, or starts a worker for the oldest batch, so no lane waits behind one slow cell or one model parse.
     - ``tests/test_runner.py`` (lanes used, batch order, worker choice and the worker limit, without ngspice), ``reports/pool_benchmark.md`` (share of the cores used on one cell) and the default sweep of the four cells on 8 cores with an empty and a full cache in ``reports/sweep.md``.
   * - 7
     - The side-state shortcut falls back to every state on mux4_2, whose states differ by 0.06 % (0.07 ps).
     - medium
     - States within 0.1 % or 0.1 ps of the slowest are tied with it. The probe-entry shortcut that the tie served is gone (finding B4), and how tied states stand for each other on mux4_2 belongs to the remaining cells part.
     - ``tests/test_states.py``: tied and untied values in both orders, and cases just past each tie limit. ``tests/test_runs.py``: eight mux4_2-like states 0.07 ps apart give a cover of one state, and an untied one among them is the cover (row 50).
   * - 8
     - Each library picked its own index, so fitted slopes in the last load column were near zero, and at -40 C and 1.20 V the output slew ran past a 1.5 ns slew axis.
     - medium
     - One index per cell and arc for the whole sweep. The load axis ends where the output slew reaches default_max_transition at (25 C, V_nom). Refinement is decided at the fastest and slowest points and kept at every point. The slew axis ends 10 % past default_max_transition, not past the slowest point's largest output slew, because of finding B1. Every library keeps default_max_transition and a max_capacitance on each output, as the kit's own libraries do, so OpenSTA reports a max_transition violation on a net whose slew would leave the table (finding B1).
     - ``dovet run`` reports, per arc, the largest output slew at the slowest point and the slew axis end (``build/report.json``), and ``tests/test_slew_guard.py`` shows OpenSTA reporting the violation at tt_n40C_1v20. ``tests/test_fit.py`` refuses a sweep in which one library moves one index value of either axis by 1 %, lacks an arc or gives a point twice. ``dovet sweep`` keeps one index per arc for all 68 points, decided at the sweep's fastest and slowest points (tt_025C_1v95 and tt_n40C_1v20 in ``reports/sweep.md``).
   * - 9
     - The cache key missed what ngspice loads, so a rebuilt model file or a planted fault read stale results.
     - medium
     - The key is the SHA-256 of the deck exactly as it runs, with every value written in, together with the content of every file that the deck includes (followed recursively), ngspice's init file with every module it loads, the kit's OSDI modules, libngspice itself and the deck templates and measurement code. ``--no-cache`` simulates every deck again.
     - ``tests/test_cache.py``: a model file changed under the same path, reached by ``.include`` and by ``.lib FILE SECTION``, changes the key, and a missing included file raises instead of being left out of the digest. A code model that the init file loads, an OSDI module of the kit and a ``~/.spiceinit`` each change the key, and a missing module or init file raises. ``tests/test_sweep_runs.py``: a sweep killed with SIGKILL leaves a cache that passes SQLite's integrity check, a rerun takes every stored run from it and simulates only the rest, and ``--no-cache`` simulates every run again with the same figures and writes no cache. The pinned-temperature fault runs its sweeps with ``--no-cache`` (``signoff/sky130.toml``).
   * - 10
     - In ngspice 45 an ``option temp`` given before ``reset`` is dropped, so every point ran at 27 C.
     - medium
     - Runs no longer reset (finding B2). Supplies, input edges and levels and loads are set by ``alter`` of their devices, each value is read back, and the temperature follows by ``option temp``. The rendered deck holds the same values and is the cache key.
     - ``tests/test_session.py``: one session gives different delays at 25 C and 100 C, a point repeated after others is identical to the last digit, a fresh session agrees with an altered one, and a222oi_1 A1 to Y in all nine side states gives identical figures with and without a reset before each run.
   * - 11
     - Inversion was a sign test on slopes near zero, so step-size noise picked the sign.
     - medium
     - A noise floor per kit from the V_nom line at two time steps. A slope is signed only beyond three times the floor and 2 ps.
     - Not built yet: the spread and inversion part (``dovet:inversion``).

3. Cases of the second review
=============================

The cases of the second review are listed in the table below. Each was read against the plan. None of them was simulated, because every part that they concern, except the third, is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The V_adapted proof follows the critical path at (T_worst, V_nom), but a point such as (-40 C, 1.60 V) lies on no line, and another path can be critical there, so the table gives a voltage that fails timing.
     - high
     - The proof writes a library at (T, V_adapted) for every sampled row, finds the critical path there with OpenSTA, and simulates that path against the critical delay at (T_worst, V_nom).
     - Not built yet: the path proof part (``dovet:path_proof``), which carries this rule.
   * - R2
     - The held-out gate judges only the arcs that the fitted model contains, and a missed arc leaves that model, so a fit broken for every arc leaves nothing to judge and CI passes.
     - high
     - Exclusions are read from a committed list before the run. CI fails when an arc not on that list misses or is absent, and when no arc is left to judge.
     - ``tests/test_sweep.py``: the gate fails for a fit that misses, one that is absent, a listed fit that the sweep lacks, and when nothing is left to judge. ``dovet sweep`` reads the listed fits from ``signoff/pending`` before any run.
   * - R3
     - InSpice on the same deck repeats any error of that deck. A disable deck that starts the output at the wrong rail, or an internal energy that subtracts the load's C V^2 on the falling output too (0.32 pJ low at 0.1 pF and 1.8 V), passes such a check.
     - high
     - The peer check of an internal energy is a separately written deck (``tests/cases/peer_inv_1_energy.sp``) that states its edge and sense itself and measures with ngspice's own ``.meas``, with the energy worked out by hand from its charges. The input capacitance is checked on a cell made of an ideal 2 fF capacitor against C = Q / V. The energy of a run subtracts C V^2 only for an output that rises in that edge's window. The setup and hold values of dfxtp_1 get the same kind of second simulation, a separately written deck with its own edges and senses, in place of InSpice running the bench's deck. InSpice may still check the session itself.
     - ``tests/test_peer.py``. The setup and hold decks belong to the remaining cells part.
   * - R4
     - A strongly inverting arc whose D(T) is curved at 1.20 V misses the linear fit, is left out of the fitted model and the reports, and so drops out of the inversion report although its delay halves over temperature.
     - medium
     - Inversion and worst temperature come from the simulated delays of every characterised arc. The fit exclusion applies to fitted predictions only, and such arcs are marked in the report.
     - Not built yet: the spread and inversion part (``dovet:inversion``), which carries this rule.

4. Findings while building the characteriser
=============================================

The findings below were made with runs of this bench on sky130_fd_sc_hd__inv_1 and __a222oi_1 (libngspice, tt section, and ss for B7). They change the plan, and each row gives the measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With the slew axis running to 10.25 ns (10 % past inv_1's largest output slew at -40 C and 1.20 V), inv_1's cell_fall at tt 100 C 1.80 V changes sign between grid points (from -641 ps to +2126 ps across the table). After four passes of one added point per axis (11 by 11), the interpolated cell_fall at one cell centre was 4.1 ps against 16.1 ps simulated, far outside 5 % or 2 ps. A fine sweep along the slew axis showed that 18 slew points are needed for half the bound at three loads.
     - high
     - Each pass splits every interval whose edge midpoints miss half the bound, in the axis that misses, up to 15 points per axis and four passes. That was not enough either: with the 10 ns axis, 9 of the 10 arcs of the four cells still missed 5 % or 2 ps between grid points after 18740 runs (84 core-minutes). The slew axis now ends 10 % past default_max_transition (1.65 ns). Once the axes stop growing, every cell centre of the final grid is judged against 5 % or 2 ps, and a table that misses is not written, its arc listed with its error. An input slew past the axis comes from a driver whose output slew is past default_max_transition, which every library keeps, so OpenSTA reports that net as a max_transition violation with ``report_check_types -max_slew -violators``. ``report_checks`` alone extrapolates past the axis without a message (a 3.3 ns input slew on the 1.65 ns axis gave 0.926 ns), so the violation report is the guard, and the open row of the slowest point's output slews was closed.
     - ``dovet run`` report (``midpoint`` column: the worst centre error of the final grid as a multiple of half the bound), ``tests/test_refinement.py`` (refinement on analytic cells, and a cell left unsplit at the axis limit listed with its error), ``tests/test_slew_guard.py`` (OpenSTA 3.1.0 on the tt_n40C_1v20 library: a net loaded past the limit and one 2 % past the load where the table's slew reaches 1.5 ns are reported, one 2 % under it and one well inside are not, and a copy of the library without default_max_transition reports nothing), and the arcs listed in ``signoff/pending``.
   * - B2
     - ``reset`` after ``alterparam`` takes 115 ms with the combined sky130 models, not 30 ms, because the whole deck with its model parameters is processed again. A tran of a222oi_1 at 1000 samples takes 0.1 to 0.3 s, so the reset is a third to a half of each run.
     - medium
     - Every value that changes between runs is a literal value of a device (supply and input DC values, the input PWL vectors, the load capacitors), set by ``alter`` with no ``reset``, and the temperature by ``option temp``. ngspice 45 accepts some ``alter`` lines without a message and leaves the device as it was (``alter NAME dc=0`` on a PWL source), so each altered value is read back through its ``@device[parameter]`` vector, and every run checks each input at every PWL corner and each supply at t = 0 in the returned vectors. The three deck templates became one harness deck per cell and model section, so delay, capacitance and leakage runs share one model parse.
     - ``tests/test_session.py`` (the nine side states of a222oi_1 A1 to Y identical with and without reset, and a value left unchanged by ``alter`` raising), ``tests/test_worker.py`` (an input or supply just past its level raising) and ``reports/pool_benchmark.md`` (run set-up fell from 0.130 to 0.010 core seconds a run on a222oi_1).
   * - B3
     - ngspice keeps its samples accurate but takes long steps on smooth stretches, so a crossing found on a straight line between samples moved by up to 33 ps (a222oi_1, 10 ns slew) between 300 and 16000 samples a run.
     - medium
     - Every run takes at least 1000 samples (maximum step of a thousandth of the run), and a crossing is placed on the cubic through the four samples around it. Against 16000 samples the worst change was then 0.32 ps in delay and 0.72 ps in slew over twelve entries of a222oi_1.
     - ``tests/test_measure.py`` (cubic crossing on a sampled curve against its analytic crossing).
   * - B4
     - At 1.80 V, five of the six arcs of a222oi_1 at tt 100 C and one at tt 25 C have no state that is slowest at all five probe entries, because the slowest state changes with input slew. The rule that ran only the states that won a probe entry can miss a state that is slowest only between them, and the library writes one timing group per arc with no ``when``, so its table must be the slowest sensitising state everywhere.
     - high
     - The probe entries are gone. At the index points every side state is run at every grid entry, and a position between entries, where refinement is judged, runs the states tied slowest (within 0.1 % or 0.1 ps) at a corner of its table cell. At every other point an entry runs the states whose delay came within 10 % (or 2 ps) of the slowest at that entry at either index point, for either output edge. The rule reads delays only, because the output slew hardly depends on the side state. The delays of a222oi_1's nine states lie within 10 % of each other at most entries of one index point or the other, so most states are run there too. Each entry carries the largest delay and slew of the states run there (finding B6). A state that is far from the slowest at both index points and slowest at another point is not run there, and signoff's runs and the own check below are what would show it.
     - ``tests/test_refinement.py`` (the slowest of two states written at every entry of three points, in both orders, and the four items of finding B7 as analytic cells whose slowest state lies only between the probe entries), ``tests/test_runs.py`` (the 10 % rule just inside and past, in both orders, at either index point and edge, and the tie between entries), and after every ``signoff run`` in CI the own check ``python -m dovet.side_state`` on signoff's arcs items (row ``dovet:tool:side_state``), tested on the four items in ``tests/cases/side_state_items.json``.
   * - B5
     - With the trapezoidal rule and 1000 samples a run, the supply currents ring after the fast input edge, and the internal energy of buf_1 at ss -40 C 1.60 V, 5 ps and 113 fF came out as -227 fJ for rise plus fall, where a run of 10000 samples gives 8.5 fJ. Signoff's energy comparison failed on three arcs.
     - high
     - The delay and capacitance decks integrate with Gear, and each supply charge is integrated inside ngspice (a current-controlled source into a capacitor) rather than from the sampled currents. At 1000 samples the same entry then gives 8.5 fJ. Against 16000 trapezoidal samples, delays of a222oi_1 moved by at most 1.0 ps (1.5 %) and slews by 4.1 ps (0.7 %).
     - ``tests/test_peer.py`` (energy against a separately written deck) and signoff's energy comparison in ``signoff run``.
   * - B6
     - Where the slowest state changes between entries, a slew table that takes the slew of the slowest-delay state steps between the states' slews (a222oi_1 C1 to Y falling at -40 C, 1.20 V: 65.8 ps interpolated against 58.3 ps simulated between grid points, after 15 points on each axis).
     - medium
     - Delay and slew are each the largest over the states run at an entry, so a table has kinks but no steps. The energy is that of the state with the largest delay.
     - ``tests/test_refinement.py`` (the slowest of two winning states at every entry).
   * - B7
     - signoff's runs of the first landing (ae0f973) hold four a222oi_1 rising delays whose table lies 5.2 % to 8.0 % below the slowest side state (A1 to Y at tt_100C_1v80, 23.85 ps and 0.7774 fF: table 157.6 ps, ngspice 98.26 to 167.8 ps). The table there was already the slowest of the nine states as the bench ran them (157.5 ps): the cause was the run, which raised the input and lowered it one short window later, so the second edge started with the internal nodes of the pull-up stack not settled. In one probe run of the earlier run_switch with the window held at 0.2, 2, 20 and 100 ns (a script not kept in the repository), the slowest state gave 157.1, 159.4, 162.5 and 163.1 ps.
     - high
     - Each input edge is a transient of its own, which starts from a DC operating point with the input at its level before the edge. Each takes at least 500 samples, so a request keeps about 1000, and its transient analyses take 0.160 core seconds on a222oi_1 against 0.145 for the one transient of the earlier run (``reports/pool_benchmark.md``). The nine states at the four items then span 187.5 to 262.4 ps, 98.2 to 167.8 ps, 276.3 to 440.8 ps and 833.4 to 1405.9 ps, against signoff's 187.5 to 262.4, 98.26 to 167.8, 277.1 to 442.2 and 833.7 to 1408 ps.
     - ``tests/test_history.py`` (the fastest and slowest of the nine states at each of the four items within 1 % of signoff's runs), ``tests/test_worker.py`` (one transient for each edge) and the own side-state check after every ``signoff run`` in CI.

5. Findings of the review of the first landing
==============================================

The review of the first landing read the bench's own checks and tests. Its findings are listed in the table below with the tests that cover them. A random draw of mutants of the first landing (seed 20261220) left five alive. Each of the five, carried to the module that now holds its line, fails a test named in row L2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Refinement judged only the cells still open in a round. A failing cell that found no room on its axis stayed judged and was never looked at again, so buf_1 with two kinks in its delay and eight slew points at most was written with no miss while one cell centre lay 2.53 times the arc bound out. The report's midpoint figure also took cells that had since been split.
     - high
     - Every round picks the intervals to split from the failing cells of the whole grid, worst first. Once the axes stop growing, every cell centre of the final grid is judged against 5 % or 2 ps, and the report gives the worst centre of the final grid and the count of cells judged.
     - ``tests/test_refinement.py`` (the two-kink cell listed, its figure against a hand computation over the final grid, each cell judged once) and ``tests/test_picks.py`` (the worse of two failing intervals split first, in both orders).
   * - L2
     - ``pytest.approx`` compares within 1e-12 absolute unless told otherwise, so every test that gave only a relative tolerance passed for any pair of capacitances, energies or leakages, and allowed 1 ps on delays. A maximum load of 149 fF passed a test that expected 74.5 fF.
     - high
     - Every ``pytest.approx`` in the tests states its absolute tolerance, zero where none is meant.
     - The five mutants of the draw (max_capacitance as the largest load, the refinement key one row off, the output edge of a negative-unate arc inverted, the window on the shorter input ramp, and the static power sampled at the wrong moment) and nine more of the flow's worst, least and slowest picks each fail at least one test of ``tests/test_picks.py``, ``tests/test_worker.py``, ``tests/test_arcs.py`` or ``tests/test_refinement.py``, run on copies of the package with one change each.
   * - L3
     - Measured data had defaults: the report gave 0.000 for an arc with no refinement record, a negative leakage was clamped to zero, and the cache digest left out an included file that was missing. The include pattern also took the 19 section headers of the combined sky130 library (``.lib tt``) for file names.
     - medium
     - Each is an error with its cause. A negative leakage within ngspice's current tolerance (1 pA a supply source times V) is written as measured. ``.lib NAME`` opens a section, and only ``.include FILE`` and ``.lib FILE SECTION`` read a file.
     - ``tests/test_worker.py`` (leakage just inside and past the noise floor), ``tests/test_cache.py`` (a missing included file, a section header) and the report step of ``dovet run``.
   * - L4
     - The kit reader found a cell by text search, so a ``cell ("NAME")`` inside a comment was taken as the cell, and a kit file that lacked the final ``}`` gave a header and cells without an error. Point names split off the fraction before rounding, so 1.99999 V was named 1v10.
     - medium
     - Matches inside comments and strings are dropped, and every reader follows the library group to its closing brace. Names round first.
     - ``tests/test_liberty_reader.py``, ``tests/test_kits.py`` and ``tests/test_points.py``.
   * - L5
     - The pending check matched gate names exactly and in lower case only, so ``sky130:reference_median`` or ``dovet:Heldout`` could stand on the list.
     - medium
     - A check part that starts with a gate name, in any case, is a gate. A left-out arc, cell, corner or line fit (key ``arc:``, ``cell:``, ``corner:`` or ``fit:``) is no gate, and its reason must give its measured error in % or ps.
     - ``tests/test_pending.py``.

6. Findings while building the sweep
====================================

The findings below were made with ``dovet sweep`` on sky130_fd_sc_hd__inv_1 (CI sample, tt section) and the default sweep of ``reports/sweep.md``. They change Sections 4.2 and 7 of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A delay linear in T misses the held-out bound at table corners where the delay is small or strongly curved. inv_1 A to Y cell_fall at 1650 ps and 0.5 fF, 1.80 V, is -71.1 ps at -40 C, -78.5 ps at 0 C and -37.6 ps at 125 C, so the linear fit is 15.2 % (11 ps) out at -37.5 C. At 1.20 V cell_rise at 5 ps and 142 fF falls from 6599 ps at -40 C to 2208 ps at 125 C, and the fit is 19.3 % (635 ps) out at 42.5 C. The V line of the same arc stays within 0.21 of the bound. Over the 30 fits of the CI sample of the four cells (commit 461fcff), the 10 V-line fits stay within 0.49 of the bound, 9 of the 10 fits at 1.80 V miss at 1650 ps and 0.5 fF (1.09 to 7.80 times the bound, where the delay is 0.16 to 173 ps in magnitude and lies 8.9 to 15.6 ps off the line), and all 10 fits at 1.20 V miss at 5 ps and the largest load (3.35 to 5.07 times). Leaving a whole arc out of the fitted model for one line would drop the fits that pass, and nothing would be left to judge.
     - high
     - The gate judges each arc on each line, called a fit. A fit that misses is left out of the fitted model alone and stands in ``signoff/pending`` under ``fit:CELL:INPUT:OUTPUT:LINE`` with its measured error. The bound is unchanged. The fit forms were changed later (finding 22), and no fit stands on the list since.
     - ``tests/test_sweep.py`` (a listed fit leaves the other lines of its arc judged, and a T^2 term is caught in the paper's form on the T line while the V line passes).
   * - S2
     - A cache key rendered both decks of its request, which took 1.8 ms on a222oi_1 because the harness looked up its ports and supplies and read its template at every render. The default sweep passes 559,256 requests through the cache, so a rerun with a full cache would spend about 17 minutes on keys alone. With keys fixed, the full-cache rerun still took 309 s, because every request built a new harness and worked out its fixed parts again, and every dictionary lookup hashed an arc with all its side states.
     - medium
     - The fixed parts of a harness deck are worked out once (0.32 ms a key, the same text to the byte), a list of more than 20,000 requests is keyed in as many processes as there are lanes (40,000 keys in 2.8 s on 8 cores), a cell's runs keep one harness a model section, and an arc hashes on its pins. The full-cache rerun then took 113.8 s, still past its minute, and stands on the pending list as ``dovet:sweep_rerun``.
     - ``tests/test_cache.py`` (keys from several processes equal the keys of one) and the full-cache rerun in ``reports/sweep.md``.
   * - S3
     - Results were stored once a whole request list had run. The table fill of a222oi_1 is one list of several hundred thousand runs, so a sweep killed near its end kept none of them.
     - medium
     - Each batch of at most 16 runs is stored in its own transaction as soon as it is done.
     - ``tests/test_sweep_runs.py`` (a sweep killed with SIGKILL, its cache checked and a rerun finishing from it).

7. Findings of the review of the sweep and the repairs
======================================================

The findings below come from the review of the landings up to commit a7d5d4a, numbered as in that review. Rows 21, 23, 26, 28 and 31 belong to the run-cost change, rows 23 (its second half) and 30 to the sign-off of the sweep libraries, and rows 22, 24, 25, 27 and 29 to the fit forms. They change Sections 4.1, 5, 7, 11.1 and 13 of the plan. Finding 32 belongs to the voltage adaptation, which is not built yet (``dovet:v_adapted``).

The same review drew mutants of commit a7d5d4a at random, and two of them survived every test. The first, ``if slew_error > 1.0`` changed to ``> 0.5`` in ``refine.py``, now fails ``tests/test_refinement.py::test_axis_within_the_refine_bound_is_not_split``, which has load edges failing while every slew edge lies between 0.5 and 1 of the refine bound, and the same test with the axes swapped fails the twin change of ``load_error``. The second, ``slews[row + step_slew]`` changed to ``slews[row - step_slew]``, stood in ``cell_corners``, which the run-cost change removed (commit 60d9fa6). The corners of a table cell are now ``slews[row:row + 2]`` in ``_midpoint_errors``, and a change of that slice to the row below fails six tests of ``tests/test_refinement.py``. Each change was run on the package with that one change and reverted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - a222oi_1 A1 to Y rise at tt_100C_1v80 was written as 157.6 ps against 167.8 ps for signoff's slowest state. The bench ran the fall a short window after the rise, with the internal nodes of the pull-up stack still moving.
     - high
     - Every input edge of a combinational delay deck is a transient of its own from a DC operating point, and a run now simulates only the input edge whose output edge it serves.
     - ``tests/test_history.py`` (the four items of the first landing within 1 % of signoff's runs of the same states), ``tests/test_runs.py`` (a run holds the one input edge of its output edge) and the side-state check on signoff's report at the four locked corners in ``.ci/run``.
   * - 22
     - inv_1 rise at 1.20 V, 5 ps and 142 fF falls from 6.6 ns at -40 C to 2.2 ns at 125 C, and the paper's linear D(T) over the line's 12 points misses 117.5 C by -18.2 %. At 1.80 V, 1650 ps and 0.5 fF it is 8 to 17 ps off. 19 of 30 fits stood on the list, every one of the 1.20 V line.
     - high
     - Every arc takes on each line the lowest order, from the paper's form up to the third, whose leave-one-out error at the interior fit points is within half the bound at every entry of both delay tables (``fit.choose_order``). The paper's form is fitted and judged beside it as a study, and ``reports/sweep.md`` and ``sweep.json`` give both.
     - ``tests/test_fit.py`` (a linear series takes the first order and a cubic one the third, an interior point just inside and just past half the bound on the absolute and the relative side and below the line, the worst entry over both tables in both orders, a cubic against hand values, too few points and a value that is no number raise). ``tests/test_sweep.py`` (a T^2 term that the paper's form misses is fitted exactly in the second order). In the default sweep of ``reports/sweep.md``, run with an empty cache at commit 9aab713, every one of the 30 fits is within the bound, the worst at 0.47 times (nand2_1 B to Y on the V line), while the paper's form misses 19 of 30 (Sections 3 to 6 of that report).
   * - 23
     - A state 12 % faster than the slowest at both index points is skipped at 125 C and 1.20 V, where it is 5 % slower, and the table is written 4.8 % low.
     - medium
     - Every state runs at the nine probe entries of every point (first, middle and last slew by first, middle and last load of the first index), and at the index points also at every cell centre that refinement judges. The other entries of a point run, per output edge, the states within 2 % or 1 ps of the slowest at one of its probe entries. Every library of the sweep is signed off too: ``dovet sweep`` writes ``signoff/sky130-sweep.toml`` with every point as a corner, and the side-state check reads every delay item of that sign-off.
     - ``tests/test_runs.py``: the case of this finding, where the state is in the far point's own cover and its 210 ps lands in the table, a state slowest at one probe entry only, a state slowest on one output edge and fastest on the other, and an entry with no states. The screen itself was replaced by the covering states of finding 33, whose margin of 1 % or 0.3 ps is tested just inside and just past there. At the locked corners the side-state check reads every delay item of signoff's report in ``.ci/run``. At the 69 points of the default sweep, ``signoff run signoff/sky130-sweep.toml`` and the side-state check on its report, run at commit 689f54a and again at commit ef1eb74 on the libraries of ``reports/sweep.md``, gave SIGNOFF PASS and no delay item below the slowest side state both times, and the later run gives the figures of Section 7 of that report.
   * - 24
     - With a state S1 = S0 (0.99 + 0.0008 max(T - 25, 0)), the CI sample fitted S0 and judged max(S0, S1), so 122.5 C gave 1.27 times the bound, and the fit was listed for the full sweep too, where it gave 0.30 times. A bump in S1 hides a miss the other way.
     - medium
     - The CI sample runs, fits and judges at every fit point and held-out point the states that are slowest at 25 C and V_nom for either output edge. The full sweep fits the written tables, which hold the slowest of the states run at each entry, and judges them against every state at the held-out points.
     - ``tests/test_sweep.py::test_sample_fits_and_judges_the_same_states``: the case of this finding and the same state growing faster when hot, with the states of the held-out point equal to those of the fit points and the fit exact.
   * - 25
     - With every fit of the 1.20 V line listed, the gate passed with no fit judged on that line. Fed a listed fit at 364 times the bound against 3.86 on its row, it passed with no message.
     - high
     - A line with no fit left to judge fails. A listed fit is measured all the same, its figure is printed beside its row's, and a row that gives no multiple of the bound for the kind of run (CI sample or sweep), or one more than 10 % off the measured figure, fails. A row gives the figure of each kind of run that reads it, each followed by its run in brackets.
     - ``tests/test_sweep.py``: a line with nothing judged beside one with fits judged, the row's figure just inside and just past 10 % on either side, the case of this finding (3.86 against 364), a row without a figure of its run or with no run named, two figures of one run, the figure of each kind of run read by its own run, and the report's table of the row and measured figures. ``signoff/pending`` holds no fit row since every fit passes.
   * - 26
     - At the kit corners signoff wrote items named ``.../delay/A-Y/rise/bend1``, and the side-state check exited 1 with "is not CELL/CORNER/delay/ARC/EDGE[/between]" while signoff passed every arc.
     - medium
     - The check reads grid items, items between points and items at sharp bends (``bendN``, N from 1), judges each the same way, and refuses only an item kind it does not know.
     - ``tests/test_side_state.py`` with ``tests/cases/side_state_bends.json``, ten arcs items of a signoff report of inv_1 and nand2_1 at ff_100C_1v95 that holds bend1 to bend3, and unknown kinds that must fail.
   * - 27
     - An arc listed as missed by refinement left the expected fits, got no held-out runs, and the gate passed with no row for it.
     - medium
     - Every arc of every cell is an expected fit on every line. An arc that refinement left out of the libraries has no fit and passes only with its row ``arc:CELL:INPUT:OUTPUT`` in ``signoff/pending``, which ``dovet sweep`` reads before any run.
     - ``tests/test_sweep.py``: an absent arc without a row fails and names the row it needs, the same arc with its row passes and is reported as left out of the libraries, a listed fit that is absent fails, and garbled arc rows raise.
   * - 28
     - dfxtp_1 starts with Q at 1.8 V at -40 C and at 0 V at 25 C from the same DC point, disabled ebufn_2 floats Z between 0.35 and 1.75 V, and setup and hold need both edges in one transient.
     - high
     - Per-edge runs from a DC operating point are kept to combinational delay decks. A loaded session cannot alter an ``.ic`` card, so the start is set by elements that a run alters. A flip-flop run primes its state with a clock edge earlier in the same transient (deck template ``sequential.sp``), and checks that Q starts at its primed rail. A three-state output carries a hold element, a gated conductance to a level source, that holds Z at the other rail through the operating point of an enable run and lets go before the edge, and is zero in every other run. Constraint runs keep both edges in one transient.
     - ``tests/test_flipflop_peer.py`` (Q starts at 0 V for a Q rise at -40 C and at 25 C), ``tests/test_three_state_peer.py`` (the enable start level at 25 C and 125 C with the hold, and raising for both A states without it, and A to Z the same with and without the hold element to the 1e-3 ps that .meas prints).
   * - 29
     - inv_1 rise at 5 ps and 142 fF on the 12 points of the 1.20 V line: leaving out 125 C misses by 34, 14 and 5.6 % for first to third order, so a leave-one-out over every point finds no order, although the full third-order fit is 0.3 to 0.9 % off at the held-out points. The CI sample kept 3 to 4 points on that line.
     - high
     - Leave-one-out runs at the interior points only, and the third order is taken when none passes. A line needs six points (the third order with one point left out and one to spare), and the CI sample takes every third or every second point of a line where every fourth would keep fewer. Its 1.20 V line keeps 7 points (-40 to 110 C every 30 C, and 125 C). The CI sample so changed took 5408 ngspice runs in 342.9 s on 2 cores with an empty cache at commit 38015d6 (``dovet sweep --ci-sample --jobs 2`` on cores 0 and 1).
     - ``tests/test_fit.py`` (an exponential whose second order passes at the interior points although leaving out -40 C misses by 1.85 times half the bound, and no end point among the points judged). ``tests/test_sweep.py`` (the CI sample lines of the default bench, every one with six points or more and both ends, the sample rule at 21, 20, 17 and 6 values, and a line of five points refused and one of six taken). In the default sweep of ``reports/sweep.md``, run with an empty cache at commit 9aab713, the six arcs of a222oi_1 on the 1.20 V line found no order within half the bound (the third at 1.01 to 1.07 times), took the third, and passed the held-out gate at 0.27 to 0.28 times the bound (Sections 3 and 6 of that report).
   * - 30
     - A signoff configuration that includes the locked limits and gives only the sweep's tt libraries has no library at ss_n40C_1v60, and signoff fails it with nothing judged at that corner. The sweep writes no such configuration at all, so its 68 libraries were never signed off.
     - high
     - ``dovet sweep`` characterises every corner of the bench that none of its lines holds (ss_n40C_1v60) with the sweep's own index, writes its library beside the others, and writes ``signoff/sky130-sweep.toml``: generated, naming its command in its first lines, including ``signoff/sky130.limits.toml``, giving the four locked corners their library alone and every other point its process, supply, temperature and library. The library of the locked corner enters no fit. The sign-off is a step of its own after the sweep.
     - ``tests/test_sweep_signoff.py`` (the 69 corners of the default sweep, the committed file equal to its generator's output, a locked corner without a library, a locked corner at a supply or temperature just past and just inside 1e-9 in both directions, another process, garbled and missing limits, a point without a library, no cell), and the sign-off of the default sweep in ``reports/sweep.md``.
   * - 31
     - The fall-output states of a222oi_1 lie within a few % of each other, so a screen of 5 % keeps all of them at every entry, and the count falls on neither edge.
     - medium
     - The screen margin is 2 % or 1 ps, charged to the arc bound beside the interpolation's half of it, and the screen is kept per point and per output edge. The margin did not cut the fall side: at the largest load every fall-output state still lies within 2 % (finding C2).
     - The runs per cell and output edge and the fewest and most screened states of every arc in ``reports/ci_benchmark.md``.

8. Findings while cutting the run cost
======================================

The findings below were made with ``dovet run`` of the default bench on 8 lanes and with ``python -m dovet.sampling_check`` (``reports/edge_sampling.md``), after the change to runs of one input edge and the state screen per point and output edge. They change Sections 4.1 and 5 of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A screen on delay alone kept a state out of the grid entries whose output slew was the largest at the probe entries. The slew table, which takes the largest slew over the states run at an entry, then held every state at the probe entries and cell centres and fewer elsewhere, so refinement took A1 to Y and A2 to Y of a222oi_1 to 15 by 15 points and still left both out of the libraries (fall_transition at tt_100C_1v80 interpolated 161.4 ps against 181.3 ps, 100 of 196 cells past the arc bound).
     - high
     - A state joins the screen when its delay or its output slew is within 2 % or 1 ps of the largest at a screening entry. At the index points the judged cell centres, which run every state, screen as the probe entries do. The same run then kept 9 by 7 to 13 by 11 points on every a222oi_1 arc and left no arc out.
     - ``tests/test_runs.py`` (the state of the largest slew joins the cover in both orders) and ``dovet run`` of the default bench with no arc left out. Since finding 33 the judged centres run the covering states, and a state that the lattice of an index point catches joins the cover at every point.
   * - C2
     - On a222oi_1 the screen keeps nearly every state. At the probe entries of the largest load (44.09 fF) every fall-output state lies within 2 % of the slowest at every corner, so the screen of the fall output holds 7 to 9 of the 9 states, and the rise output 3 to 5. Every state at every judged cell centre of the two index points adds 720 cells x 9 states x 2 edges x 2 points, or 25,920 runs. The CI characterisation of the four cells took 67,694 runs of one input edge (a222oi_1 59,470), against 31,712 runs of two input edges before, so the transients fell by none.
     - high
     - None within the rule as planned. The counts stand on the pending list (``dovet:ci_budget``, ``dovet:run_cost``). Two other rules were counted on the results of the same bench, by variants of the code that are not committed, and neither reaches the aim: a screen local to the quadrant of the probe grid that holds each entry would run 21,867 of the 27,908 screened grid runs of a222oi_1, and cell centres run in the screened states in place of every state would take 51,502 runs for a222oi_1 (59,726 in all) with no arc left out.
     - ``reports/ci_benchmark.md`` (runs per cell and output edge, screened states per arc).
   * - C3
     - The uniform step of stop / 500 misses a reference of 4000 steps on the same deck at the worst entries of the locked corners: 172 of 1857 comparisons, with slew up to 2.92 times the bound of 0.5 % or 0.5 ps (buf_1 A to X rise at 1650 ps and 0.5 fF, tt_100C_1v80, 40.12 ps against 38.66 ps), delay up to 1.36 times, and internal energy up to 7.97 times 1 % where the energy lies near zero (nand2_1 A to Y fall at 1650 ps and 141.4 fF, -0.067 fJ against -0.073 fJ). A slow input ramp into a small load leaves about seven samples on an output edge of 40 ps in a window of 2.9 ns. No coarser setting was found that meets the reference. ngspice 45 holds one largest step for a whole transient, a coarse largest step (stop / 70) with trtol 1 and reltol 1e-4 left 8 samples on the slow-input output edge of inv_1 (slew 2.3 times the bound at tt_025C_1v80), stop / 250 missed the slew of inv_1 by 1.9 times at tt_100C_1v80, and a window without its second input ramp put the internal energy of a222oi_1 5.5 % low at 1650 ps and 0.5 fF. These three settings were run in one libngspice session against the same request with 4000 steps, by scripts that are not committed.
     - medium
     - The uniform step of stop / 500 stays, and the check stands on the pending list (``dovet:edge_sampling``) with its figures.
     - ``reports/edge_sampling.md`` and ``tests/test_sampling_check.py``.
   * - C4
     - The energy of an edge took as leakage the supply current at the end of the window. For a222oi_1 A1 to Y at -40 C and 1.20 V, 100 ps and 10 fF, input fall, an internal node was still charging there with the output settled (47 nW against 4.5 pW at the end of a window twice as long), so the energy came out 6 % low in the shorter window. This was run in one libngspice session by a script that is not committed.
     - medium
     - Leakage is the static power of the DC operating point before the edge.
     - ``tests/test_worker.py`` (a synthetic run whose supply current differs before the edge, on the ramp and at the stop, against a hand value).


9. Findings while signing off the sweep
=======================================

The findings below were made with the default sweep of ``reports/sweep.md``: ``dovet sweep --jobs 8`` with an empty cache at commit da2b7bc, the same with a full cache at commit 689f54a (the report now gives a later full-cache rerun, at commit ef1eb74, which took 138.3 s), and a profile of the full-cache rerun in one thread (``cProfile``, by a script that is not committed). They change Section 13 of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The full-cache rerun of finding S2 built the deck of every request to key it and looked every key up in a query of its own. After the change to runs of one input edge the sweep holds 840,682 requests, so the deck text alone, at 0.32 ms a key (finding S2), would have cost about 270 s.
     - medium
     - A key is the SHA-256 of the environment, the digest of the harness's fixed deck parts and the text of every value of the request but its context label. The deck is rendered from exactly these, by code that is part of the environment, so equal keys still give equal decks. Lookups take 500 keys a query, the tables of an arc are assembled in one pass over its grid, and the parts of a request that stay fixed for a state, a point or a section are kept. The keys in several processes are dropped. The rerun then took 147.2 s at commit 689f54a, still past its minute: in the profile, keys took 27 % (mostly the text of the values), lookups 12 % (half of it JSON decoding), building the requests 18 %, refinement at the two index points 21 % and the table assembly 7 %. cache.py is part of the key, so a cheaper key form needs a fresh sweep of 144 minutes, and the row ``dovet:sweep_rerun`` stood with these figures. With the covering states the sweep holds 353,763 requests, and the full-cache rerun took 39.0 s at commit 9aab713 (``reports/sweep.md``), so the row is gone.
     - ``tests/test_cache.py`` (each value of a request changes its key, the context label and the order of a dictionary do not, another model section or option changes it, lookups over more than one query with keys absent), ``tests/test_runs.py`` (the tables of one pass equal the figure of every entry on a table whose entries all differ, with the slowest state first and last, and a missing run fails) and the full-cache rerun of ``reports/sweep.md`` with 0 misses.
   * - W2
     - The default sweep with an empty cache took 840,682 runs of one input edge and 144.2 minutes on 8 cores, against 45 minutes. a222oi_1 took 733,716 runs, and its table fill at the 68 points of the tt section alone was one list of 581,434 runs, about 8,550 a point against the 750 of the plan, because the screen keeps nearly every fall-output state (finding C2).
     - high
     - None within the screen as planned. With the covering states of finding 33 and the committed index the same sweep took 353,763 runs and 45.8 minutes at commit 9aab713, still past its 45, and the row ``dovet:sweep_time`` stands with that figure. The sign-off of the 69 libraries took 3.5 minutes on 8 cores at commit 689f54a, and 3.4 minutes at commit ef1eb74, against its 20, so its budget is met with room.
     - ``reports/sweep.md`` (runs per cell, wall times and the aims).

10. Findings of the review of the third change
==============================================

The findings below come from the review of the plan as changed to covering states and a committed index, numbered as in that review. Rows 33, 34, 35 and 37 belong to the covering-states change, row 36 to the sg13g2 and ASAP7 parts and row 38 to the configuration comparison. They change Sections 5, 6, 8, 11.1 and 13 of the plan. In the same change the CI sample holds out the midpoints of the first, the middle and the last of its own intervals on each line, since the configured held-out points lie 2.5 C or 12.5 mV from a sample point and so see about 44 % of a mid-interval error (``tests/test_sweep.py``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The screen kept every state within 2 % or 1 ps of the largest at any screening entry, so states that lie close together were all kept. At the four locked corners the fall-output states of a222oi_1 all lie within 2 % at the largest load, so 7 to 9 of 9 were kept, and every judged cell centre of the index points ran every state: 59,470 CI runs for a222oi_1, 67,694 in all, and ``.ci/run`` took 47.2 minutes on 2 cores at commit 52d5291.
     - high
     - Every entry of a point runs, per output edge, the fewest states whose largest delay and largest output slew each lie within 1 % or 0.3 ps of the largest over all states at every screening entry. The screening entries are the nine probes at every point and a 5 by 5 lattice of the first index at the index points. Judged cell centres run the covering states, and a state in the cover of an index point joins the cover of its arc and output edge at every point.
     - ``tests/test_runs.py``: nine states within the margin give the slowest alone, a state slowest at one entry only joins, delay and slew covered by two states keep both in both orders, a state that the lattice catches at an index point is carried to the other point, a state slowest only at a judged centre off the lattice is not run there, and an index point whose cover leaves the committed states fails. ``tests/test_refinement.py``: the four items of the first landing are covered by their slower state alone at every point. A state that is slower than the cover only between the screening entries is never run there, which no screen can see. Three such cases stand in ``tests/test_refinement.py`` as listed misses (row ``dovet:between_lattice``), and only signoff's items between grid points judge such an entry. On 2 cores the CI characterisation took 21,699 runs (a222oi_1 15,667) and 10.7 minutes, and ``.ci/run`` 20.6 minutes, at commit 7ae1ace (``reports/ci_benchmark.md``), past the aims of 16,000 and 12,000 runs (row ``dovet:ci_budget``). The default sweep on the committed index took 353,763 runs and 45.8 minutes on 8 cores at commit 9aab713, against 840,682 runs and 144.2 minutes at commit da2b7bc, its sign-off gave SIGNOFF PASS, and the side-state check found 0 of 2760 delay items below the slowest state (``reports/sweep.md``).
   * - 34
     - The index points are the fastest and slowest of the points run, so an index file decided by ``dovet sweep`` (tt_025C_1v95 and tt_n40C_1v20) did not match ``dovet run`` at the four corners. A digest over libngspice's bytes and absolute model paths refused the file on another machine, and one without default_max_transition kept stale axes after a header change.
     - high
     - ``dovet index`` finds the index points over the default sweep and the bench's corners together (69 points for sky130) and writes ``configs/index/sky130.json`` with the index points as data. Its digest covers the content of the model files and netlist followed through their includes, the header values used, the ngspice version string, the deck template and the code that renders, measures, screens and refines, the index settings with the model section and ngspice options, and the point list. ``dovet run``, ``dovet sweep`` and CI read the file and refuse one whose digest differs, naming the parts that differ and the command. A bench without a committed index refines at run time and writes its index under ``build/index``.
     - ``tests/test_index_file.py``: a model file changed by one byte in a copy of a kit folder, a changed setting, header value, point list, version string and ngspice option each refused, the kit folder moved with the same content accepted, a missing file, one that is not JSON, one without cells, a falling axis, a left-out verdict without its text and a digest edited by hand each refused. ``tests/test_committed_index.py``: flows on the committed index write the tables of the flows that refined, run no cell centre and refuse an index whose axes lack the first index, and the committed index of the default bench matches the code. ``tests/test_index_runs.py``: ``dovet run`` of a bench without an index refines, writes ``build/index`` and ``dovet index`` writes the same file, and a stale index is refused with the command named.
   * - 35
     - A greedy cover took ties by the lowest state number, so a table could sit 1 ps below the slowest state at every entry, and with the interpolation's 1 ps and the runs' 0.68 ps pass 2 ps. Probe entries took every state and the other entries the cover, so tables stepped at the probes.
     - high
     - The cover is found exactly, by trying the sets of states in order of size, and among the covers of the smallest size the one with the least worst shortfall is taken. The margin is 1 % or 0.3 ps, and every entry, the screening entries included, takes the largest delay and slew over the covering states.
     - ``tests/test_runs.py``: two covers of one size with the lesser shortfall taken in both orders, the margin just inside and just past 1 % and 0.3 ps on the delay and on the slew, negative delays, and a missing, infinite or not-a-number figure, a short row, no state and a figure without its slew each raise. ``tests/test_refinement.py``: at every screening entry the table lies within the margin below the slowest state and never above it.
   * - 36
     - Counted by Section 13's method, the CI sample of sg13g2 takes 12,272 runs and that of ASAP7 10,528 at four corners, and a run on the OSDI models costs 2 to 3 times a sky130 run.
     - high
     - Each kit's sample is fixed from a 2-core benchmark of that kit, and the SL twin leaves the CI sample.
     - Not built yet: the sg13g2 and ASAP7 parts and their benchmarks (``dovet:sg13g2``, ``dovet:asap7``).
   * - 37
     - An index file with axes alone drops refinement's verdict, so a reader that no longer refines writes an arc that refinement left out, and the gate cannot tell it from an arc that vanished.
     - medium
     - The file holds each arc's verdict: the worst error of the final grid as a multiple of the arc bound, whether it is left out, and the text of the miss. Readers leave those arcs out of every library, and the gate takes its absent arcs from the index. An absent arc that the index keeps, an arc left out without its row ``arc:CELL:INPUT:OUTPUT`` and a row of an arc that the index keeps each fail the gate.
     - ``tests/test_committed_index.py`` (a file with one arc left out writes no table of it and lists its miss), ``tests/test_index_runs.py`` (inv_1 on a 3 by 3 index after one round is left out by the run and by the index) and ``tests/test_sweep.py`` (the three gate cases).
   * - 38
     - A tt-to-ss or reltol candidate changes the digest, so the reference's index is refused and the candidate refines on its own axes, and entries no longer pair.
     - medium
     - The candidate uses the reference's index, checked against the reference's digest, and runs the union of both covers at each point and edge.
     - ``dovet/compare/pair.py``; ``tests/test_compare_proofs.py`` (the ss and reltol candidates run on the default bench's committed index) and ``tests/test_compare.py`` (points of two sections paired by T and V).

11. Findings of the review of the three repairs
===============================================

The findings below come from a read of the three repairs from commit a7d5d4a to commit 52d5291 and a random draw of mutants of them, numbered here in the order of that review. None of them changed a figure, but each let a later change pass unseen or let a file say what was not done. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - ``tests/test_sweep_signoff.py`` built the library paths with its own copy of the path pattern, so with ``write_library`` changed to a flat layout and the ``dovet sweep --output`` default moved, every test still passed and ``signoff/sky130-sweep.toml`` named libraries that no sweep writes.
     - medium
     - The library writer and the sweep's signoff configuration take their paths from ``liberty.library_path``. ``dovet sweep --signoff-only`` writes the configuration from the configuration's points and the command's own defaults without a run, ``--check`` compares the committed file with it, and ``.ci/run`` runs that check. A sweep that wrote a library elsewhere than the configuration names fails.
     - ``tests/test_sweep_signoff.py``: the committed file against the check, a changed line and a missing file failing it, a moved ``--output`` failing it, the writer's path equal to ``library_path``, and a sweep that wrote a library elsewhere or not at all.
   * - 40
     - An ``arc:`` row excused an absent arc without asking whether refinement left it out, and a row of an arc that is present was never reported.
     - medium
     - Built with the committed index of row 34: an absent arc passes only when the index leaves it out and its row lists it, a row of an arc that the index keeps fails, and a row of an arc that its cell lacks fails.
     - ``tests/test_sweep.py``: an arc left out with and without its row, an absent arc that the index keeps, a row of a kept arc and a row of an arc that the cell lacks.
   * - 41
     - A ``fit:`` row whose cell or line is not in the bench was dropped silently where ``dovet sweep`` reads the rows, so a misspelt line name would stay on the list for ever.
     - medium
     - ``dovet sweep`` refuses, before any run, every ``fit:`` row whose cell or line and every ``arc:`` row whose cell the configuration does not hold, and names each. Rows of cells that ``--cells`` leaves out are still not that run's to judge.
     - ``tests/test_sweep.py``: a misspelt line, a cell off the configuration in a fit row and in an arc row, rows of the configuration that pass, and ``dovet sweep`` stopping with the row named before any run.
   * - 42
     - A check of a signoff report without ``seconds`` was written as 0.0 s in the sweep report, and the CI benchmark printed "fresh clone" and "empty HOME" as fixed text.
     - low
     - A check without its seconds fails the sweep report. ``.ci/run`` writes ``build/ci_start.txt`` (whether a build folder was there, the cores nproc gives, the entries in HOME), and the benchmark states only what that file gives, and checks its cores against ``--cores``.
     - ``tests/test_sweep.py`` (a check without seconds and one with null seconds) and ``tests/test_benchmark.py`` (the start file read and told, no file telling nothing, garbled lines, a run on other cores than named).
   * - 43
     - Four lines said what was not true: a test comment that a lifted table passes alone, the pinned-temperature patch's claim that the cache key comes from the deck text, the comment on the window tolerance that the supply charge is complete (contradicted by row C4), and rows 22 and 29 citing a sweep rerun at a commit that ``reports/sweep.md`` no longer names.
     - low
     - Each line says what is true. The lifted table misses every order alone (1.17, 1.17 and 1.18 times half the bound), and the test now asserts those figures.
     - ``tests/test_fit.py::test_worst_entry_over_both_tables_in_both_orders``. The other three are text.
   * - 44
     - ``held_out_runs`` (the largest delay over every state) and ``entry_positions`` with an entry off the library's index had no test.
     - low
     - Tests added.
     - ``tests/test_sweep.py``: two states each slower at some entries, in both orders, on both delay tables at two points, an arc that refinement left out neither run nor stored, and an entry within and past the relative tolerance of 1e-6 and off either axis.
   * - 45
     - The split condition ``ratio > 1.0`` of ``refine.py`` changed to ``> 2.0`` passed every fast test, because the nearest test allowed a worst of 2 half bounds, which is the whole arc bound.
     - medium
     - A case whose centre errors lie between 1 and 2 half bounds on the first grid (1.37 times measured) must grow the slew axis and end within 1.0.
     - ``tests/test_refinement.py::test_cell_under_twice_the_refine_bound_is_split``, which fails with the change applied to a copy of the package (7 slew points, none added).
   * - 46
     - The 16 tests that read ``build/lib`` or ``build/report.json`` gave fixture errors and a ``FileNotFoundError`` in a clone where ``dovet run`` had not run.
     - low
     - They fail, each with a message that names the file and ``dovet run``, and Section 2 of the README names the tests that read ``build/``.
     - Run in a copy without ``build/``: 16 failed and 0 errors, each naming ``dovet run``.

12. Findings while building the other cells
===========================================

The findings below were made with ``dovet run`` on fa_1 alone at the four locked corners (a configuration outside the repository, 17,330 runs with the index refined at run time) and ``signoff run`` on its four libraries. They change Sections 4.1 and 5 of the plan and are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - A binate arc stopped the bench (``arcs.py`` raised on it), so fa_1 SUM and the mux4_2 selects had no timing group.
     - high
     - A binate arc is two arcs, its positive and its negative half, each with its own states, index and covering states, and written as a unate timing group whose ``when`` holds in exactly its states, as the fewest products of literals. The halves are named ``A to SUM positive`` and ``A to SUM negative``, and rows of the pending list put the half after the output.
     - ``tests/test_arcs.py`` (an XOR cell, fa_1 and the mux4_2 selects with their ``when``, names read back, garbled names, a timing group named by its sense), ``tests/test_logic.py`` (sums of products by hand, a cyclic cover that holds in its states alone, garbled input), ``tests/test_sweep.py`` (rows of the halves).
   * - 48
     - fa_1 A to COUT at tt_n40C_1v20, 5 ps and 0.5 fF: rise_power plus fall_power was 8.78 fJ, and signoff's ngspice runs gave 12.15 to 12.5 fJ, past its factor of 1.35. SUM follows COUT in this cell, and the window closed once COUT had settled, with SUM still switching.
     - high
     - A run's window grows until every output of the cell lies within 0.1 % of a rail, the measured output at the rail of its edge, so the supply energy holds the switching of the other output too.
     - ``tests/test_worker.py``: a second output settled at either rail just inside the limit, one still moving in the first window that doubles it, and one just past the limit or at mid-rail that fails, named.
   * - 49
     - fa_1's delays and slews lie 20 to 26 % (tt) and 37 to 42 % (ss_n40C_1v60) below the kit's tables by the median of each table, while signoff's arcs check found every table within 5 % or 2 ps of ngspice on the kit's SPICE netlist. With fa_1 alone the ss median of the reference check was 30.3 %, past its 25 %.
     - medium
     - None in the method: the tables follow the netlist that is simulated. dfxtp_1 lies furthest, at 25.0 to 33.3 % by the same median. Over all eight cells the medians are 11.7, 12.7 and 19.9 % at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v60 in the full run of ``reports/signoff_full.md``, within 25 %.
     - The reference check of signoff at every CI run and in the full run.
   * - 50
     - Design review finding 7 asked that tied states stand for each other, so that the eight states of a mux4_2 data arc, spread by 0.06 %, do not all run at every entry.
     - medium
     - The covering states of finding 33 take one state where every other lies within 1 % or 0.3 ps at every screening entry, so tied states stand for each other with no rule of their own.
     - ``tests/test_runs.py``: eight states 0.07 ps apart whose slowest moves between the nine probes give one state, in rising and falling order, and one of them 2 % slower at one probe is the cover, first or last.
   * - 51
     - The CI sample of dfxtp_1 at tt_n25C_1v20, CLK to Q at 5 ps and 0.5 fF, raised "output Q is at 0.07414 V when the measured clock edge begins". The sample runs its points with the first guess of the window, which is shorter than the settling of the priming edge at 1.20 V.
     - high
     - A flip-flop run whose output is off its primed rail when the measured edge begins doubles its window, as a run whose output has not settled does, and raises only after five windows. The run's data lead is its first window, so that guess also lay inside the setup time: the held-out clock-to-Q fall at tt_n25C_1v20 came out 44 % long, 8.84 times the bound. The CI sample now sizes a flip-flop's windows at every point from the point's own slope, as the libraries do, and the same sample then passed its 12 fits of ebufn_2 and dfxtp_1.
     - ``tests/test_sequential.py``: a priming edge short of its window for one and for four runs doubles it, and an output that never starts at its primed rail raises after five windows. ``tests/test_sweep.py``: a flip-flop's sample measures the slopes of every point and of the nominal one, and another cell's does not.
   * - 52
     - A held-out state of an enable or disable arc moves Z one way only, and the direct values of the sweep asked every state for both output edges, so the CI sample stopped with "no rise output edge".
     - medium
     - Only the states that serve an output edge count for its direct value.
     - ``tests/test_sweep.py``: one state that moves Z up and one that moves it down, in both orders.
   * - 53
     - OpenSTA warns of a three_state_disable group without rise_transition and fall_transition, and the disable run has no slew of the driver to give.
     - low
     - The disable transition is Z's move from its rail to mid-rail between the slew thresholds, taken as shares of that move, which is mostly the pull's time constant (README Section 9).
     - ``tests/test_three_state.py`` (the written groups read by OpenSTA and Yosys with no warning, and a hand-worked disable transition on a synthetic waveform).
   * - 54
     - With fa_1, ebufn_2 and dfxtp_1 in the CI sample, the characterisation step of ``.ci/run`` took 35,526 runs and 45.3 minutes on 2 cores at commit 545ff34, against the whole run's 60. dfxtp_1's setup and hold take 12 rounds of 144 clocked runs at the four corners, and a clocked run costs about 0.67 core seconds, eight times a combinational one, for its priming edge and its larger netlist.
     - high
     - fa_1, dfxtp_1 and ebufn_2 are signed off by the full run with mux4_2, which signed off all eight cells at the four corners at commit 545ff34 (``reports/signoff_full.md``). Without dfxtp_1, the 2-core run at commit a6ac96e still took 46 minutes for the test command (characterisation 1921.8 s, pytest 746 s), 126 s for signoff and 901 s for the held-out step (which passed 66 of 66 fits), 63 minutes in all against the 60, so ebufn_2, whose disable runs take 4000 steps a window, left the CI sample too. With five cells at commit 303a1c5 the characterisation step alone still took 1767.3 s on 2 cores, fa_1's 8613 runs costing about 0.26 core seconds each, so fa_1 left it as well, and CI characterises the first four cells. CI keeps the unit tests of both and their peer tests against separately written decks and InSpice. The plan's CI sample of seven cells stands on ``signoff/pending`` as ``dovet:ci_sample`` until a clocked run, the bisection and the disable runs cost less.
     - The 2-core runs of ``.ci/run`` named in ``dovet:ci_sample``, and ``reports/signoff_full.md``.
   * - 55
     - The 2-core figures of row 54 were taken while other runs shared the machine. On a quiet machine the same 8613 runs of fa_1 took 1111.6 core seconds on 8 lanes (0.129 a run, with 16 model parses; 10,811 transients, 1.26 a run, the rest doubled windows at tt_n40C_1v20), and the three cells together took 418.7 s on 8 lanes, so the row's 0.26 core seconds a run was about twice the cost. pytest, one process, took 455 s of the test command.
     - high
     - The CI sample is again the plan's seven cells, and pytest runs the test files on two processes (pytest-xdist, ``-n 2 --dist loadfile``, 189 s on 2 cores with the four-cell build). ``.ci/run`` on a clean clone of commit 6bd1655 under ``taskset -c 0,1`` then took 40.5 minutes: characterisation 35,526 runs in 1474.4 s, pytest 302 s, signoff 117 s with SIGNOFF PASS over 916 arcs items and 0 of 352 delay items below the slowest side state, and the held-out step 511 s with the gate passing 69 of 69 fits. Comparison tests ran on four other cores during that run. The row ``dovet:ci_sample`` is gone, and ``dovet:ci_budget`` gives these figures against the plan's 30 minutes of characterisation.
     - The 2-core run of commit 6bd1655 named here and in ``dovet:ci_budget``.

13. Findings while building the comparison
==========================================

The findings below were made with ``dovet compare`` of the default bench against the candidates of ``tests/test_compare_proofs.py``, for inv_1 and a222oi_1 at tt_025C_1v80, and with batch ngspice on small decks. They change Sections 4.2 and 8 of the plan and are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - A delay of a slow input ramp into a small load is negative (inv_1 A to Y cell_fall at 799 ps and 0.5 fF, -8.7 ps at tt_025C_1v80), so a shift taken over the reference changes sign there, and a delay near zero shifts by thousands of percent for a few picoseconds (-2880 % and -18.9 ps on inv_1 against a candidate on the kit's other model library, ``libs.tech/ngspice``), which made the worst shift of every arc an entry of that kind.
     - medium
     - The shift is taken over the size of the reference, so it keeps the sign of the difference. The worst entry of an arc is the one whose difference is the largest multiple of its flag limit, the larger of 5 % of the reference and 2 ps.
     - ``tests/test_compare.py``: negative and zero references, and a 50 % shift of 1 ps against a 4 % shift of 100 ps in both orders.
   * - 57
     - A model copy made of links into the kit with one file changed moved no arc (0 of 7 at a threshold shift of -50 mV), and neither did a line of rubbish added to the changed file. ngspice 45 opens a file named by ``.lib FILE SECTION`` at its real path, so a linked library file read the kit's own parameters, but it opens a file named by ``.include`` at the path as written (a deck of two small files, run both ways). The cache's digest resolved every link, so a linked file read by ``.include`` beside changed neighbours would have kept its keys and served stale results, and the index digest resolved none.
     - high
     - Both digests follow each file where ngspice finds it: the real folder of a file read by ``.lib`` and the written folder of one read by ``.include``, and a kit names the files that its decks read by ``.lib``. The model copy of the proof copies the library file as well as the changed parameter file and links the rest.
     - ``tests/test_index_file.py``: a linked file read both ways, with ngspice's value and both digests. ``tests/test_compare_proofs.py``: the model copy moves inv_1 rise up and fall down.
   * - 58
     - The package held the characterisation, the sweep and the comparison side by side, so its layout did not show the data flow.
     - low
     - The characterisation is ``dovet/characterise/`` (``characterise.py`` became ``flow.py``), the sweep ``dovet/sweep/`` (``sweep.py``, ``sweep_report.py`` and ``sweep_signoff.py`` became ``run.py``, ``report.py`` and ``signoff.py``) and the comparison ``dovet/compare/``. The moved code is part of every cache key and of the index digest, so the committed index was made again from an empty cache.
     - The whole test command, and ``dovet index`` with its digest check in ``tests/test_committed_index.py``.
   * - 59
     - Finding 5 asked for the CI time on 2 cores with the comparison proofs in.
     - high
     - ``.ci/run`` on a clean clone of commit 825f116 under ``taskset -c 0,1`` took 37.3 minutes with the four proofs in pytest: characterisation 35,526 runs in 1298.9 s, pytest 433 s (each proof's candidate 3,918 runs), signoff 68 s and the held-out step 418 s. ``reports/release_1.md`` gives the run.
     - ``reports/release_1.md`` and the row ``dovet:ci_budget``.

14. Findings of the review of the fifth change
==============================================

The findings below come from the review of the plan as changed to covers from the committed index, step control and CI shared by kit. Its findings 39 to 44 are rows 60 to 65, and rows 66 to 70 were found while building the change. They change Sections 4.1, 5, 11.1 and 13 of the plan. The runs named here are the 2-core ``.ci/run`` of f0dae48 and of 1c77046 on clean clones under ``taskset -c 0,1`` with an empty HOME, ``dovet index`` at 4789a37 on 8 lanes and at ae48858 on 6 lanes, ``python -m dovet.sampling_check`` at 4789a37 and the pool benchmark of ``reports/pool_benchmark.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - Finding 39: CI screened every state at the probe entries of every locked corner and on the lattice of its index points, although the committed index already fixed what decides the covers. At f0dae48 the CI characterisation ran 35,526 runs for seven cells, 15,667 of them a222oi_1.
     - measured
     - ``dovet index`` screens every locked corner and every point of the default sweep (69 search points) and commits the covering states of every point, arc and output edge with the largest output slew of every point. ``dovet run``, ``dovet sweep`` and CI take them there and run no screening run and no largest-slew run. The CI characterisation of 1c77046 ran 28,944 runs (a222oi_1 10,376).
     - ``tests/test_committed_index.py`` (stored covers run alone, counted request by request, a point outside the file screened, a candidate that screens on its own) and ``tests/test_index_file.py`` (garbled covers and largest slews, points missing or extra); ``reports/ci_benchmark.md``.
   * - 61
     - Finding 40: sky130 alone took 41.4 minutes of CI's 60 on 2 cores at f0dae48 (test command 1936 s, of which characterisation 1411 s, signoff 80 s, held-out step 469 s).
     - measured
     - Committed covers and step control. ``.ci/run`` of 1c77046 took 30.9 minutes on 2 cores (characterisation 960 s, pytest 445 s, signoff 78 s, held-out step 350 s), past the aim of 25 minutes and sky130's share of 18, so the row stands.
     - ``reports/ci_benchmark.md`` and the row ``dovet:ci_budget``.
   * - 62
     - Finding 41: ``DISABLE_MOVE`` changed in a copy of three_state.py gave the same cache digest and index code part, so a warm cache served old disable delays. arcs.py, logic.py and the kit adapter were outside both digests, and an arc that gained a state passed the index check.
     - high
     - One listing of files feeds both the index digest's code part and the cache key: every module of ``dovet/characterise`` and ``dovet/kits``, every deck template, the kit's init files and its OSDI modules, found by listing the folders. The index stores the side-state labels of every arc, and a reader refuses an arc whose labels differ before any run.
     - ``tests/test_digest.py`` (a changed line in a copy of three_state, arcs, logic, worker, measure, runs, sequential, flipflop, the sky130 adapter and the cell template moves both digests, an unchanged copy keeps them, a missing module or template fails) and ``tests/test_committed_index.py`` (an arc that gained, lost or reordered a state is refused with its name).
   * - 63
     - Finding 42: the three-kit shares of CI cannot close with the planned samples.
     - high
     - The shares of Section 13 stand, and each new kit's sample is cut on its own 2-core benchmark. sky130's share is measured here.
     - The sg13g2 and ASAP7 parts, which are not built yet (``dovet:sg13g2``, ``dovet:asap7``).
   * - 64
     - Finding 43: a sweep that screens its own points overruns its two hours.
     - high
     - The committed index holds the covers of every point of the default sweep, so a sweep screens only points that the file does not hold (the held-out points and a paper-step sweep).
     - ``tests/test_committed_index.py`` (every sweep point is in the file). The eight-cell sweep has not run on this change (row ``dovet:sweep_time``).
   * - 65
     - Finding 44: a largest step taken from a disable run's transition (about 5.4 ns at 10 fF) would be hundreds of picoseconds, where 55 ps already missed by 2.3 %.
     - medium
     - A disable run takes a third of its expected delay, the pull's time to move Z by 10 % of the swing (0.22 of its time constant), in place of the expected transition.
     - ``reports/edge_sampling.md``: ebufn_2's disable arc within its bounds at the worst entries of the four locked corners. ``tests/test_inspice_peer.py`` and ``tests/test_three_state_peer.py`` on the disable delay.
   * - 66
     - A probe of buf_1 at tt_100C_1v80 (the product's decks in one libngspice session, at the four corners of its table) with ngspice's truncation-error control alone (trtol 7, chgtol 1e-14 C, a largest step of stop / 100) took about 120 samples a run but put A to X rise at 1650 ps and 0.5 fF 17.5 times the delay bound and 56.9 times the slew bound off the reference of 4000 steps, because the default chgtol is larger than the charge of a femtofarad node.
     - high
     - Both deck templates set ``.options chgtol=1e-18 trtol=0.5`` ahead of the bench's own options, and the largest step of a run is the smaller of stop / 100 and a third of the expected output transition (the point's output slope times the load, at least 2 fF).
     - ``python -m dovet.sampling_check`` (``reports/edge_sampling.md``): 23 of 2669 comparisons miss, 22 of them slews at the slowest input ramp (up to 1.70 times the bound, inv_1 at tt_n40C_1v20) and one dfxtp_1 energy (2.02 times), against 172 of 1857 for the uniform step. The misses stand in ``dovet:edge_sampling``.
   * - 67
     - A clocked run spans its priming edge, its data edge and its measured clock edge, so a largest step of stop / 100 was about a fifth of Q's transition. A probe of dfxtp_1 at tt_025C_1v80 put CLK to Q rise slew at 5 ps and 142 fF 1.004 times its bound off the reference of 4000 steps a window.
     - medium
     - A clocked run takes its largest step from one settling window in place of the stop time.
     - ``reports/edge_sampling.md``: dfxtp_1's clock-to-Q delay and slew within their bounds at the four locked corners.
   * - 68
     - The InSpice peer found a crossing by a straight line between two samples. Under step control the samples of a disable edge lie hundreds of picoseconds apart, and the peer's disable delay came out 2 ps (0.17 %) off the product's on the same deck, past its tolerance of 1e-4.
     - low
     - The peer finds a crossing on the Lagrange cubic through the four nearest samples, by bisection, and keeps its tolerance of 1e-4.
     - ``tests/test_inspice_peer.py``.
   * - 69
     - Both digests take a file named by a relative ``.include`` from the folder of the file that includes it, but ngspice 45 first tries every folder it has read a file from, so a file found that way is in neither digest.
     - medium
     - None yet. The sky130 decks read no file this way.
     - ``tests/test_index_file.py`` holds the case as a listed miss, and the row ``dovet:digest_sourcepath`` stands.
   * - 70
     - A configuration without a committed index refined at run time and screened only its own points, so the index it wrote under ``build/index`` held no covers of the other search points and could not be committed as it stands.
     - low
     - Refinement at run time screens every search point, so the file it writes is complete. A plain ``dovet run`` of a copy of the default bench without its index beside it screens all 69 points.
     - ``tests/test_index_runs.py`` (the index written at run time equals the one ``dovet index`` writes).
   * - 71
     - dfxtp_1 setup and hold missed the arc bound between their 3 by 3 points, and hold probes held an unsettled old level.
     - high
     - Per-table refinement until every cell centre passes, and leads from a settling check.
     - ``tests/test_constraint_centres.py``.
   * - 72
     - Tables were judged between grid points at the index points alone; ebufn_2's ss_n40C_1v60 disable fall and the -55 C inv_1 sample missed unseen.
     - high
     - Refinement at every corner and sample point; every written library judged at every centre.
     - ``tests/test_cell_centres.py``.
   * - 73
     - Documents said the driver's turn-off sets the disable delay, which is the pull's, and omitted that OpenSTA gives Z the disable transition on A to Z paths.
     - medium
     - Stated in README Section 9 and ``dovet:path_proof``.
     - Probes at 1efa60d, not committed.
   * - 74
     - dfxtp_1 setup and hold cells were judged at centres alone; edge midpoints missed by up to 2.62 times the bound.
     - high
     - A cell passes only when its centre and four edge midpoints pass.
     - ``tests/test_constraint_centres.py``, fault ``centre_only_judged``.
   * - 75
     - Enable runs started idle only; after a drive, ebufn_2's Z rise transition missed the bound at every locked corner.
     - high
     - Each entry takes the larger figures of idle and after-drive starts.
     - ``tests/test_enable_history.py``; fault ``idle_start_only``.
   * - 76
     - dfxtp_1 setup and hold cells passed at centre and edge midpoints, yet missed between them at 10 places, up to 2.68 times the bound.
     - high
     - A cell passes only when its four quarter centres pass too.
     - ``tests/test_constraint_centres.py``; fault ``quarters_unjudged``.
