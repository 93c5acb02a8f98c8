.. ----------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the plan and their cover
.. ----------------------------------------------------------------------------

=======================
DOVET design review
=======================

1. Scope
========

The plan of the bench was reviewed before design work by reviewers who had only the requirements and the plan. A second review read the plan and the specification again and raised four cases. Work on the characteriser raised three more findings, which are recorded in the same way. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names that part, and the part stands on ``signoff/pending`` until it is built.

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
     - Not built yet: the held-out gate over the end intervals and the unit test that b >= 0 and a negative discriminant raise belong to the sweep and fits part (``dovet:sweep`` on the pending list).
   * - 2
     - A setup bisection probe inside the setup window and a three-state disable run at mid-rail both end without the crossing a delay deck expects, so the run raises and no library is written.
     - high
     - Every deck template declares its expected outcomes. The delay and capacitance templates declare a crossing and settling within 10 % of the rail, the leakage template a DC point. Capture, no capture and a mid-rail disable outcome come with the constraint and three-state decks.
     - Not built yet: the tests of the constraint and three-state decks belong to the part that adds ebufn_2 and dfxtp_1 (``dovet:cells`` rows).
   * - 3
     - CI characterisation of every sky130 cell at four corners overruns 60 minutes on 2 cores.
     - high
     - CI characterises a fixed sample. Budgets are counted in ngspice runs and checked by a benchmark on 2 cores.
     - The CI benchmark in ``reports/ci_benchmark.md``, which counts the runs and wall time of the characterisation step and of ``.ci/run`` under ``taskset -c 0,1``.
   * - 4
     - CI checked the held-out gate at the centre entry only.
     - high
     - Five entries at the held-out points in every side state.
     - Not built yet: the held-out test of the sweep and fits part (``dovet:sweep``).
   * - 5
     - The pytest budget held characterisation runs that it did not count (the four comparison proofs).
     - high
     - The proofs run on inv_1 and a222oi_1 at one point. The fit lines are a CI step of their own.
     - Not built yet: the comparison part and its CI benchmark (``dovet:compare``).
   * - 6
     - One job per cell serialises the full sweep on mux4_2.
     - medium
     - A job is one cell and about ten points. Within this part, a batch of runs is split over the idle workers of a harness, so one slow cell does not hold a single core.
     - Not built yet: the full-sweep benchmark on 8 cores (``dovet:sweep``).
   * - 7
     - The side-state shortcut falls back to every state on mux4_2, whose states differ by 0.06 % (0.07 ps).
     - medium
     - States within 0.1 % or 0.1 ps of the slowest at a probe entry are tied with it.
     - ``tests/test_states.py``: tied and untied values in both orders, and cases just past each tie limit. The mux4_2 run belongs to the remaining cells part.
   * - 8
     - Each library picked its own index, so fitted slopes in the last load column were near zero, and at -40 C and 1.20 V the output slew ran past a 1.5 ns slew axis.
     - medium
     - One index per cell and arc for the whole sweep. The load axis ends where the output slew reaches default_max_transition at (25 C, V_nom). Refinement is decided at the fastest and slowest points and kept at every point. The slew axis ends 10 % past default_max_transition, not past the slowest point's largest output slew, because of finding B1. At the slowest point OpenSTA therefore extrapolates for input slews past 1.65 ns, and that remains open.
     - ``dovet run`` reports, per arc, the largest output slew at the slowest point and the slew axis end (``build/report.json``). The open part stands on the pending list as ``dovet:slew_reach`` with those figures. The fit's refusal of a library with another index belongs to the sweep and fits part.
   * - 9
     - The cache key missed what ngspice loads, so a rebuilt model file or a planted fault read stale results.
     - medium
     - The key is the SHA-256 of the deck exactly as it runs, with every value written in, together with the content of every file that the deck includes (followed recursively), libngspice itself and the deck templates and measurement code. ``--no-cache`` simulates every deck again.
     - Key tests (a changed model file under the same path, a killed run) belong to the sweep and fits part (``dovet:sweep``).
   * - 10
     - In ngspice 45 an ``option temp`` given before ``reset`` is dropped, so every point ran at 27 C.
     - medium
     - ``alterparam``, then ``reset``, then ``option temp`` for every run. The temperature is written into the keyed deck text.
     - ``tests/test_session.py``: one session gives different delays at 25 C and 100 C, a point repeated after others is identical to the last digit, and a fresh session agrees with an altered one.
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
     - Not built yet: the held-out gate of the sweep and fits part (``dovet:sweep``), which carries this rule.
   * - R3
     - InSpice on the same deck repeats any error of that deck. A disable deck that starts the output at the wrong rail, or an internal energy that subtracts the load's C V^2 on the falling output too (0.32 pJ low at 0.1 pF and 1.8 V), passes such a check.
     - high
     - The peer check of an internal energy is a separately written deck (``tests/cases/peer_inv_1_energy.sp``) that states its edge and sense itself and measures with ngspice's own ``.meas``, with the energy worked out by hand from its charges. The input capacitance is checked on a cell made of an ideal 2 fF capacitor against C = Q / V. The energy of a run subtracts C V^2 only for an output that rises in that edge's window.
     - ``tests/test_peer.py``.
   * - R4
     - A strongly inverting arc whose D(T) is curved at 1.20 V misses the linear fit, is left out of the fitted model and the reports, and so drops out of the inversion report although its delay halves over temperature.
     - medium
     - Inversion and worst temperature come from the simulated delays of every characterised arc. The fit exclusion applies to fitted predictions only, and such arcs are marked in the report.
     - Not built yet: the spread and inversion part (``dovet:inversion``), which carries this rule.

4. Findings while building the characteriser
=============================================

The findings below were made with runs of this bench on sky130_fd_sc_hd__inv_1 and __a222oi_1 (libngspice, tt section). They change the plan, and each row gives the measurement.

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
     - Each pass splits every interval whose edge midpoints miss half the bound, in the axis that misses, up to 15 points per axis and four passes. That was not enough either: with the 10 ns axis, 9 of the 10 arcs of the four cells still missed 5 % or 2 ps between grid points after 18740 runs (84 core-minutes). The slew axis now ends 10 % past default_max_transition (1.65 ns), and a table that still misses the arc bound is not written, its arc listed with its error.
     - ``dovet run`` report (``midpoint`` column: the worst midpoint error as a multiple of half the bound), ``tests/test_refinement.py`` (refinement on analytic cells), and the arcs listed in ``signoff/pending``.
   * - B2
     - ``reset`` after ``alterparam`` takes 115 ms with the combined sky130 models, not 30 ms, because the whole deck with its model parameters is processed again. A tran of a222oi_1 at 1000 samples takes 0.1 to 0.3 s, so the reset is a third to a half of each run.
     - medium
     - None yet. The specified order (``alterparam``, ``reset``, ``option temp``) is kept, and the budget is counted with the measured cost. The CI benchmark measured 0.276 core-seconds a run over 12591 runs, against the 0.15 s of the plan, and ``.ci/run`` took 31.0 minutes on 2 cores.
     - The CI benchmark in ``reports/ci_benchmark.md``.
   * - B3
     - ngspice keeps its samples accurate but takes long steps on smooth stretches, so a crossing found on a straight line between samples moved by up to 33 ps (a222oi_1, 10 ns slew) between 300 and 16000 samples a run.
     - medium
     - Every run takes at least 1000 samples (maximum step of a thousandth of the run), and a crossing is placed on the cubic through the four samples around it. Against 16000 samples the worst change was then 0.32 ps in delay and 0.72 ps in slew over twelve entries of a222oi_1.
     - ``tests/test_measure.py`` (cubic crossing on a sampled curve against its analytic crossing).
   * - B4
     - At 1.80 V, five of the six arcs of a222oi_1 at tt 100 C and one at tt 25 C have no state that is slowest at all five probe entries, because the slowest state changes with input slew (B1 to Y falling: the state with A1=1, C1=1 at small slews, A1=0, C1=0 at large ones, 1 % to 3 % apart). The rule "otherwise every state at every entry" then runs all nine states at every entry of a 15 by 15 table, nine times the runs of one state. Negative delays at slow input ramps also broke the relative tie test.
     - medium
     - Where no state wins at all five probe entries, the states that are tied-slowest at one probe entry or more are run at every entry (two of nine in these cases), and each entry carries the slowest of them. The tie is taken relative to the size of the delay, so a negative delay has a tie too. A state that is slowest only away from the five probe entries is not found, and the delay written there can be low by at most the spread between that state and the winners.
     - ``tests/test_states.py`` (winners at some entries, in both orders, and a state that is never slowest) and the states run per arc and point in the log of ``dovet run``.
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
