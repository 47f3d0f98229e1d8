=============
Design review
=============

utcorr characterises the interdependent setup and hold of ASAP7 sequential
cells in ngspice, writes them into Liberty, SDF and Verilog, and checks the
written views and a timed register-to-register path. Its design was examined
for failures before any part was built. Each finding is kept here with the
test or run that covers it, and a high finding needs that test or run in the
part that builds it.


1 Findings
==========

The table below lists the findings DR-1 to DR-11 with their covering tests
and runs.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-1
     - Yosys 0.69 stops on a specparam declaration inside a specify block
       and on the notifier argument of $setuphold, so the Verilog models
       cannot be read for the view comparison.
     - high
     - The specify block is read by the project's own reader, which accepts
       exactly the forms that the writer emits and knows the argument order
       of each system task. Icarus compiles every model.
     - utcorr/views/model_reader.py with tests/test_verilog.py and
       tests/test_compare.py (a specify line of an unknown form fails), the
       CI steps `utcorr views` and `utcorr reads`.
   * - DR-2
     - A contour's setup and hold belong to opposite data edges. Paired on
       one edge, the hold of DFFHQNx2_ASAP7_75t_R at tt and 40 ps slews is
       wrong by about 20.7 ps.
     - high
     - One mapping of each contour to its table positions is used by every
       writer (utcorr architecture, section 4.1).
     - tests/test_mapping.py (the mapping of the contour to table positions)
       and signoff's arcs check on the contour variant in CI.
   * - DR-3
     - Two flip-flops at three corners on the 3 by 3 slew grid needed 49 to
       101 minutes of characterisation against 20 minutes budgeted.
     - high
     - The CI sample holds DFFHQNx2_ASAP7_75t_R at three corners and two
       combinational cells, and the budget counts runs. Searches start
       from seeds (the last full run at tt, tt of the same run at ff and
       ss), run the predicted value first and interpolate on the measured
       delay. They average 3.87 runs against 7.69 before, and 5.33 runs
       against 12.67 for plain bisection on the same searches at ff.
     - reports/ci-sample.txt of run ci-20261221T070000Z (runs and minutes of
       every row of the budget, projected to two cores, 11.36 minutes in
       all), the whole CI in 13.7 minutes on two cores.
   * - DR-4
     - Own accuracy gates written as signoff spec rows must hold at every
       corner, which the CI sample cannot meet. A row added to the locked
       limits by a landing makes the project's copy differ from the lock.
     - high
     - The replay, monotonicity and path gates are own CI checks, run at tt
       on the sample and at every corner in the full run. Locked files
       change only at a review.
     - The replay and shape gates: tests/test_contour.py (an error of
       2.001 ps and a rise of 0.0501 ps fail, 2.0 and 0.05 ps pass) and the
       CI step `utcorr gate --only contour`. The path gate:
       tests/test_path_report.py (errors of 10.1% fail and 9.9% pass on
       either side) and the CI step `utcorr gate --only path`.
   * - DR-5
     - The pessimism figure mixed one design-wide failing period with
       per-path STA periods, and its sign was fixed before any run.
     - medium
     - A failing period is found for each capturing register, and three
       timings are compared (independent values, library point, own point).
       The report names each register that the clock rather than its data
       limits, so pessimism against such a period is not read as a setup
       figure.
     - The path report of the first pipeline at tt in CI
       (reports/path-tt.txt), the hand period of one register within 5%
       (`utcorr gate --only path`), and tests/test_path_report.py.
   * - DR-6
     - A data pulse shorter than its ramps was simulated as another
       waveform. ngspice gave only a warning, and the falling 50% crossing
       came 85 ps later than labelled.
     - high
     - A pulse is the sum of its two ramps with strictly increasing PWL
       times. A pulse that never crosses 50% is decided as not captured
       without a run, and every source or model warning is an error.
     - tests/test_stimulus.py (an overlapping pulse whose 50% crossings lie
       where they are labelled, and a pulse with s + h at or below zero
       decided as not captured without a run) and tests/test_session.py (a
       source warning raises).
   * - DR-7
     - A run that never captures, which every search needs as its failing
       end, was raised as an error.
     - high
     - A run has four outcomes (pass, late, not captured, error), and only
       an error stops a search. A predicted bracket is widened at most four
       times.
     - tests/test_search.py (the search on DFFHQNx2_ASAP7_75t_R in ngspice
       runs through a fail end at s = -40 ps that never captures, and a
       bracket that never holds raises after four widenings) and
       tests/test_start.py (a run with data 40 ps after the clock edge is
       simulated and not captured).
   * - DR-8
     - Recovery and removal traced as the two edges of one reset pulse give
       no bracket, because the output is reset for every hold time inside
       the window.
     - medium
     - Recovery and removal are separate searches on one release edge, each
       with its own rule.
     - Comes with recovery and removal.
   * - DR-9
     - The signoff stage was budgeted as if it used eight cores. It uses
       about one, so both configurations need about 8 minutes.
     - medium
     - The reduced sample of DR-3 is used, with the combinational cells only
       in the contour configuration.
     - The CI log prints the seconds of each signoff run (.ci/run), 20 and
       18 s for three corners in run ci-20261221T070000Z.
   * - DR-10
     - The kit's median constraint is 6.6 to 15.3 ps, so a uniform offset of
       1.65 to 3.8 ps reaches the 25% median error.
     - medium
     - The goal is 25% at every corner, locked at tt and a goal of the
       independent configuration at ff and ss until the next review. A
       corner that misses it is left out of the written library and listed
       by name with its measured error.
     - kit_median_error_CORNER_constraints_pct in reports/ci-sample.txt with
       the median in ps and the histograms reports/reference_CORNER_*.png,
       from signoff's reference table (tests/test_reference.py). In run
       ci-20261221T070000Z ff read 23.33% (0.856 ps), the closest to the
       bound.
   * - DR-11
     - Each libngspice session kept every run's vectors and grew by about
       2.1 MB a run, which exhausts 24 GiB on eight workers within about an
       hour of a full run.
     - medium
     - Each run's plot is destroyed after its measures are read, and only
       probed nodes are saved.
     - tests/test_session.py (a worker's memory stays flat over 200 runs).


2 Second review
===============

A second review of the design found six further cases, DR-12 to DR-17. A
case is high when it gives a wrong figure or accepts a wrong value without an
error. A case not built yet stands as a row of signoff/pending under the key
given in the last column. The table below lists them with the same columns as
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-12
     - A failure at an upstream register is counted again at every later
       register, which moves the failing period and the path report.
     - high
     - For each tested launch edge only the interval to its capture edge
       is shortened, earlier periods stay long, and the register is judged
       at that capture edge only.
     - tests/test_path_period.py (R1 to R2 needing 80 ps and R2 to R3
       50 ps, in both orders, where shortening every interval would charge
       R2's period to R3).
   * - DR-13
     - A Verilog model captures the wrong value when a setup or hold limit
       is negative, because its $setuphold has five arguments and no delayed
       signals.
     - high
     - Each $setuphold names delayed_reference and delayed_data, the
       functional model is driven from them, and the view comparison
       requires both. Icarus 13 copies the delayed signals and evaluates no
       check, as its warning says, so the negative limits are judged by the
       comparison alone.
     - tests/test_compare.py (a $setuphold of five arguments, a state
       clocked by CLK and a state taking D each fail) and signoff's logic
       check on the models in CI.
   * - DR-14
     - Scan and clock-gate checks carry no condition in Verilog and SDF.
     - high
     - The reader reads a &&& condition and the comparison fails every
       condition, because no sdf_cond is written yet. Each Liberty sdf_cond
       is to be written as a &&& condition in $setuphold and as a matching
       COND in SDF once a cell with a when is characterised.
     - Pending row views:compare:conditions, narrowed to the cells whose
       arcs carry a when.
   * - DR-15
     - The STA minimum period is wrong for half-cycle paths.
     - high
     - The slack is divided by the share of the period that lies between
       the launch and capture edges.
     - tests/test_path_sta.py (a rising launch into a falling capture at
       200 ps with 40 ps of slack gives 120 ps). The run waits for a
       DFFLQNx1_ASAP7_75t_L stage, pending row path:sta:half_cycle.
   * - DR-16
     - An SE contour named by its captured value does not tell which edge
       was constrained.
     - high
     - Not built yet. Each contour is named by the constrained pin's leading
       edge and its side-input state, and SE is measured in both D/SI
       states, each under its own ``when``.
     - Pending row cells:SDFHx1_ASAP7_75t_R:se_edge.
   * - DR-17
     - The kit-median gate widened to 50% accepts constraint tables whose
       median error lies between 25% and 50%.
     - medium
     - Fixed. The wider bound is not used. A corner that misses 25% is left
       out of the written library and listed by name with its measured
       error.
     - The locked goal kit_median_error_tt_constraints_pct (25%) in CI.


3 Review of the start of every run
==================================

The start of every run changed from the planned saved initial conditions to an operating point
and store pulse in every run (Method, section 2). One review, given the requirements and the
changed plan only, found the cases below. The figures in the last column come from the CI sample
run ci-20261220T120908Z and from the probe runs named there.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - S-1
     - The delay bench led each capture by a fixed 150 ps, inside a 400 ps
       clock ramp at 320 ps slew, and its data could move again right
       after the first capture.
     - high
     - Fixed. Data leads each clock ramp by 300 ps and moves again only once
       the output has settled, and the second edge comes a lead after that.
       In a probe run (script not kept), a lead 500 ps longer moved no delay
       or transition by more than 0.03 ps at (320 ps, 0.56 fF),
       (40 ps, 1.12 fF) and (320 ps, 35.84 fF).
     - tests/test_delay.py (clock plateaus at both rails, data lead and
       hold of each capture, at 5 and 320 ps).
   * - S-2
     - s_ind could depend on the quiet gap between the store pulse and the
       reference edge, which differs between slew pairs.
     - high
     - Measured in a probe run (script not kept). With the reference 500 ps
       later, s_ind and h_ind at 40 ps slews moved by 0.032 ps (falling
       contour, s_ind) and not at all otherwise, within the 0.05 ps
       resolution.
     - tests/test_start.py (s_ind of the falling contour with the quiet
       gap 500 ps longer, at most 0.05 ps apart).
   * - S-3
     - The batch cross-check shared the stimulus definitions with the
       search, so a wrong ramp or edge placement would move both alike.
     - high
     - Fixed. The batch deck measures its own setup and hold from the 50%
       crossings of CLK and D and the leading edge's 10 to 90% time, and
       fails when any differs from its label by more than 0.05 ps.
     - The CI crosscheck step, and tests/test_crosscheck.py (labels just
       past and just inside 0.05 ps).
   * - S-4
     - The plain operating point needs ngspice's transient fallback, shown
       only with a load on QN and only at tt.
     - medium
     - Open. Every one of the seven loads of the delay grid ran at tt in the
       CI sample. The ff and ss corners come with their own issue.
     - The CI sample at tt.
   * - S-5
     - The generous-skew check could collide with the store pulse.
     - medium
     - Handled. The reference edge of a run at skew G lies after
       440 ps + G + w/2, so the doubled G moves the reference later instead
       of into the store pulse, and S-2 shows the later reference does not
       move the result.
     - tests/test_start.py.
   * - S-6
     - Runs of about 1.6 s put the three-corner CI sample at risk.
     - medium
     - Open for the three-corner sample. At tt the sample took 528
       constraint runs at 1.32 s a run, 5.75 minutes on two cores (run
       ci-20261220T120908Z), and at 3.07 s a run, 14.75 minutes, on the
       slower machine of run ci-20261220T153116Z. Seeded searches that
       average 6 runs come with the ff and ss corners.
     - reports/ci-sample.txt (runs and minutes of every stage).
   * - S-7
     - A quiet interval of 1 ns stalled ngspice at femtosecond steps, and
       some benches run longer than that.
     - medium
     - Open. The cause was not found. The longest delay run (320 ps,
       35.456 fF) finished in the CI sample, and a stall would stop the run
       at its point count as an error, never as a value. A related abort
       at the stop time itself, on a last step of 2.5e-24 s, was found and
       is taken out only where ngspice names the stop (RT-10).
     - The CI sample at tt.
   * - S-8
     - Leakage was written for four of the eight static states.
     - medium
     - Every state is solved at DC on the merged netlist with the holding
       latch's storage node forced and then released, and accepted only
       when its source currents close within 2 pA.
     - tests/test_leakage.py (all eight states of DFFHQNx2_ASAP7_75t_R and
       DFFLQNx1_ASAP7_75t_L, the closure bound, the transient comparison).


4 Review of the changes after the first landing
===============================================

A review of the plan as changed after the first landing (KLU, leakage of every state,
constraint tables between grid points) found five cases, DR-18 to DR-22. The latch of DR-21 is
not built yet. The table below lists them with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-18
     - Constraint centres, the off-grid gate and one refinement come to
       864 runs, 15.8 minutes on two cores at 2.2 s a run, which section 11
       of the plan did not count.
     - high
     - The centres, refinement and gate run at tt only in CI and refine at
       most once there, because KLU is not in place. Searches between grid
       points start from the tables' bilinear values, one job a slew pair,
       and every step fits the metastable delay curve where it can.
     - The stages grid centres, grid refinement and off-grid gate print
       their runs and minutes in the CI log and reports/ci-sample.txt
       (1364 runs, 26.5 minutes in run ci-20261220T192814Z).
   * - DR-19
     - Comparing the independent values of a sparse and a KLU search
       measures where each search stopped inside its 0.05 ps bracket.
     - high
     - Both ends of every final bracket found with the sparse solver were run
       with KLU (`utcorr solver`), and 5 of 108 failing ends passed with
       KLU. The rule is replaced by the tight reference of DR-25, against
       which KLU passes and is used.
     - reports/solver.txt (run ci-20261220T171808Z), tests/test_solver.py
       (five strict expected failures, each with the reference's outcome),
       pending rows tests:solver_klu.
   * - DR-20
     - A fixed off-grid slew pair at a refinement midpoint becomes a table
       entry, so its error is zero by construction.
     - medium
     - Gate pairs lie at one third of an interval. A pair on a written
       index, outside the grid or left unmeasured fails the gate, and the
       configuration refuses a pair on a slew of the starting grid.
     - tests/test_constraint_grid.py (a pair on a refinement midpoint),
       tests/test_refine.py, tests/test_cli.py.
   * - DR-21
     - A latch's Q moves during its transparent phase, so measures that
       start at the reference edge never see t0.
     - high
     - Not built yet. Measures start at a mark after the store pulse has
       settled. judge_capture still counts crossings from the reference
       edge, which suits the flip-flop alone.
     - Comes with the latch.
   * - DR-22
     - Forcing the slave latch of DFFLQNx1_ASAP7_75t_L with the clock low
       fights the master that holds the bit.
     - medium
     - The forced node of each clock level is listed per cell in cells.toml
       and checked against the merged netlist when the catalogue is read.
     - tests/test_leakage.py (every flip-flop of the catalogue at tt, and
       DFFLQNx1_ASAP7_75t_L with its forced nodes swapped is refused),
       tests/test_kit.py (a missing or garbled entry).


5 Review of the first landing
=============================

A review that ran and read the first landing (commit 8588d68) found the faults below. Each was
repaired with a test that fails on the landed code.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R-1
     - On two cores the one worker finished every job before the parent saw
       the error of job 2, so a test of cancelled jobs failed.
     - high
     - At most the worker count plus two jobs are in flight, topped up as
       each finishes.
     - tests/test_executor.py, and .ci/run under taskset -c 0,1.
   * - R-2
     - The cache key held the worker's run folder, so a repeated run
       simulated again.
     - high
     - Included files are keyed by content, the version is read from the
       loaded libngspice, and MEASURES_VERSION is part of every key.
     - tests/test_cache.py (one run in two workers is a hit the second
       time, the measures fingerprint), and the warm-cache run of .ci/run.
   * - R-3
     - A cache hit counted as a simulated run and used up the 24-run bound.
     - medium
     - Hits are counted apart, feed the interpolation and count only
       against a bound of 48 probes.
     - tests/test_search.py, tests/test_report.py.
   * - R-4
     - t0 could come from a late run whose output crossed 50% three times.
     - high
     - Only a passing run gives t0.
     - tests/test_nominal.py.
   * - R-5
     - The report printed a cross-check and signoff figures of other runs
       under the run of its stage log.
     - high
     - Every stage output names its run, and the report refuses a
       mismatch.
     - tests/test_report.py.
   * - R-6
     - The test of DR-7 checked only a stand-in class.
     - medium
     - The product's search runs on the flip-flop in ngspice.
     - tests/test_search.py.
   * - R-7
     - The session kept every ngspice message, about 21.5 KB (443 lines) a
       DFFHQNx2_ASAP7_75t_R run in the review's probe.
     - medium
     - Only the current command's messages are kept.
     - tests/test_session.py.
   * - R-8
     - The delay grid simulated a third refinement pass before it raised.
     - medium
     - The grid raises before a pass beyond the limit.
     - tests/test_delay.py.


6 Review of the changed search step
===================================

The step of a search was changed to fit the metastable delay curve (Method, section 3). A review
of the requirements and the changed plan alone, run on synthetic delay curves without ngspice,
found the cases below. None returned a wrong bracket or passed the 24-run bound, and 2000 searches
with noise kept every final bracket valid. The table below lists them with the same columns as
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - RS-1
     - With 0.3 ps of solver noise on the delay, 600 seeded searches on a
       log delay curve took 8.28 runs on average against 8.44 for the old
       step (review scripts, not kept in the repository).
     - medium
     - Open. With the fixes below the same sweep took 8.09 runs, at most 14
       against 13 for the old step, so the step alone does not reach the
       budget's 6 runs under that noise. The runs of every search are
       reported.
     - runs_per_search_mean in reports/ci-sample.txt.
   * - RS-2
     - Three passing delays far from the boundary, where the log law does
       not hold, put the fit 3 ps on the passing side and the search took
       15 runs against 7.
     - medium
     - The fit is used only when a late delay is among its three points.
     - tests/test_search.py (passing delays far from the boundary).
   * - RS-3
     - The diagonal's failing end carries no delay, so every step
       extrapolated from passing delays and took more runs than halving.
     - medium
     - As RS-2, and the line through passing delays is a lower bound whose
       midpoint with the passing end is the step.
     - tests/test_search.py (diagonal from a known failing end).
   * - RS-4
     - A run not captured whose output glitched through 50% carried that
       crossing's delay into the fit.
     - medium
     - Only passing and late delays enter a step.
     - tests/test_search.py (glitch delay of a run not captured).
   * - RS-5
     - A late run that crossed 50%, fell back and ended between the rails
       enters the fit with the delay of that crossing.
     - low
     - Open. It costs runs, never a wrong bracket.
     - None of its own.
   * - RS-6
     - The line through two passing delays meets the limit below the
       boundary, so a run there can only fail.
     - low
     - The step is the midpoint above the line.
     - tests/test_search.py (step after a line).
   * - RS-7
     - By rounding, an exact halving counted as a stall in 14.4% of cases
       and cost a further halving.
     - low
     - A halving resets the count whatever the rounding.
     - None of its own.
   * - RS-8
     - After two stalls the search halves even when the fit sits on the
       boundary and one closing run would end it.
     - low
     - Open.
     - None of its own.
   * - RS-9
     - The plan, the code and a comment disagreed on which delays enter a
       step.
     - low
     - Method, section 3 and the code were brought together, and the stale
       comment was removed.
     - Reading of doc/method.rst against utcorr/measure/search.py.
   * - RS-10
     - Where s_ind + h_ind is at least half the data ramp, the diagonal's
       known failing end is (s_ind, h_ind) itself, which is taken as
       failing without a run.
     - medium
     - Open. Section 4.4 of the plan holds that this pair fails because
       every contour point lies above both independent values, and no run
       checks it.
     - None yet.


7 Review of the traced contours
===============================

The traced contour and its replay (Method, section 6) were reviewed from the requirements and
the code alone, with pure-Python probes on the two committed contour records and a model flop,
and no ngspice. The table below lists the findings with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - RC-1
     - The gate read the stored h* and error of each replay, so a record
       whose true hold was changed to give a -5.6 ps error still passed,
       as did a record cut to nine points that never reached h_ind, an
       inverted bracket and a limit of 500 ps.
     - high
     - h* is read again from the cubic and the error recomputed. Every
       bracket, the first setup, the limit and the unseen setups are
       checked, and a record that disagrees is refused. The last-hold
       check of this fix was one-sided and passed a contour ending 3.83 ps
       under h_ind (CR-1), and it was replaced by the two arms.
     - tests/test_contour_record.py (garbled records).
   * - RC-2
     - A true hold found at an unseen setup 0.6 ps above a swept point of
       smaller setup was not counted against monotonicity.
     - medium
     - The true holds join the swept points in the monotonicity check.
     - tests/test_contour.py (rising true hold).
   * - RC-3
     - The unseen setups were chosen by quarters of the interval count, so
       the rise contour had none in 14.8 to 16.7 ps and the fall contour
       none in 55.4 to 73.9 ps.
     - medium
     - One unseen setup in each quarter of the swept setup span, in the
       interval whose holds differ most. Most replay runs at h* + 2 ps and
       h* - 2 ps are still decided by the swept neighbours of a dense
       contour, so the error against the true hold carries the gate.
     - tests/test_contour.py (one in each quarter of the span).
   * - RC-4
     - Results that held one edge only, a record relabelled to another
       slew pair or one record twice passed the gate.
     - medium
     - The gate compares the records with the configured slew pairs and
       both edges, and a missing, extra or repeated record fails.
     - tests/test_contour.py (coverage).
   * - RC-5
     - Holds are pass ends up to 0.05 ps above the true edge, so true edges
       0.09 ps apart read as 0.041 ps apart and passed, and 0.04 ps apart
       read as a 0.089 ps rise and failed.
     - low
     - Replaced by the rise rule of CR-2, which needs both skews to exceed
       by more than 0.05 ps. Points of a rise within 0.05 ps of that slack
       are searched again to 0.01 ps.
     - tests/test_contour.py (close call searched again).
   * - RC-6
     - A contour left out for its shape or a replay outcome was listed
       without its measured error.
     - low
     - The left-out line gives the worst replay error with its setup.
     - tests/test_liberty.py (contour left out).
   * - RC-7
     - The committed contour records stored derived figures (0.0 runs a
       point) and came from cached runs only.
     - low
     - Records hold measured values only, judged again when read, and the
       cases were written again from a cold cache.
     - tests/cases/contour_dffhqnx2_tt_*_d40_c40.json.
   * - RC-8
     - The hold search at the last setup repeats what the setup search
       there has shown, at about 3 runs a contour.
     - low
     - Closed with the two arms, which end on the anchors and need no
       search on setup at a fixed hold.
     - runs_per_contour_point_mean in reports/ci-sample.txt.


8 Review of the changes after the third landing
================================================

A review of the plan as changed after the traced contours (KLU against a tight reference, shorter
runs, contours over their whole span, the written point held over it, sample grids in CI) found
the cases DR-23 to DR-28. DR-24 and DR-28 concern the traced contours and come with their
repairs. The table below lists them with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-23
     - The budget priced every further cell as a flip-flop with two data
       edges, while SDFHx1 and ICGx2 bring about 18 constrained edges, so
       the further cells cost 25 to 27 minutes and the total passed 60.
     - high
     - The sample report projects the full CI sample from this run's
       measured seconds a run and runs a search: ff and ss on the 3 by 3
       sample grid, 18 further edges on the 2 by 2 grid, the
       combinational cells and the reference cell.
     - The projection lines of reports/ci-sample.txt, and
       tests/test_report.py (a projection by hand to 0.01 minute).
   * - DR-24
     - On the hold arm of the rising contour at 40/40 ps a flat tail reads
       as a rise of 100 ps in hold.
     - high
     - A rise counts only where both skews exceed another point's by more
       than 0.05 ps, and its size is the lesser excess.
     - tests/test_contour_record.py (flat tails in either skew, a rise of
       0.06 ps in both, in either order).
   * - DR-25
     - Three shortenings, each 0.045 ps from the one before, end 0.205 ps
       from the reference.
     - medium
     - Every setting is judged against one tight reference with fixed
       limits (t0 0.080 ps, s_ind 0.097 ps, h_ind 0.174 ps), and a study
       file with other limits is refused.
     - tests/test_transient.py (0.01 ps past and inside each limit, the
       cheaper of two in both orders, an aborted run, garbled study
       files), reports/transient.txt.
   * - DR-26
     - A window that ends once the output is judged loses the late delay,
       and a stop time outside the key lets a run at f = 0.2 reuse one of
       f = 0.1.
     - medium
     - The window ends a fixed 60 ps past the later of the bound and the
       trailing edge, and the stop time is part of the stimulus and key.
     - tests/test_cache.py (keys that differ in f alone),
       tests/test_start.py (a late run keeps its delay),
       tests/test_timeline.py.
   * - DR-27
     - A reference placed after the leading edge fails at a negative setup
       with a slow clock, whose ramp starts 129 ps before the data.
     - medium
     - The earlier of the data and clock ramp starts, computed from the
       slews, is placed the settle time after the store pulse, and the
       study set holds the negative setup of data 10 ps and clock 160 ps.
     - tests/test_timeline.py (the clock leads a negative and a small
       setup), reports/transient.txt (s_ind/fall/d10/c160).
   * - DR-28
     - A re-search at the written point returns a passing end up to
       0.05 ps above the bound on a safe point.
     - low
     - A traced value within 0.05 ps over its bound is decided by a batch
       run at the bound, and one further over fails without a run.
     - tests/test_contour_record.py (0.06 ps over, 0.04 ps over with each
       outcome of its run, and under).


9 Review of the settled start
=============================

The start of every run changed to an operating point with the data at its old value, a shorter
store pulse and a settle time chosen at ss (Method, section 2). One review, given the
requirements and the changed plan only, found RT-1 to RT-8. RT-9 and RT-10 were found by probe
runs of this change. The table below lists them with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - RT-1
     - DFFLQNx1_ASAP7_75t_L and the latch need the clock high before their
       falling reference edge, and DFFLQN's store time at ss is not known.
     - high
     - The operating point is solved with the clock at the level it holds
       before the reference edge, so the store pulse of a falling-edge cell
       is low-going and no opening edge is needed. The store and settle
       checks of the study cover DFFHQNx2_ASAP7_75t_R only.
     - Comes with DFFLQNx1_ASAP7_75t_L and the latch.
   * - RT-2
     - A reference that took the candidates' settle and store pulse could
       not see their bias.
     - high
     - The reference has its own fixed timeline (the first landing's
       placement from the settled operating point), printed with every
       candidate's in reports/transient.txt.
     - reports/transient.txt (the timelines table).
   * - RT-3
     - The clock ramp leads the data wherever s < 0.625 (c - d), positive
       setups included.
     - medium
     - The placement anchors the earlier of the two ramp starts, computed
       from the slews, never a case by setup sign.
     - tests/test_timeline.py (the clock leads a negative setup and a small
       setup at a 160 ps clock).
   * - RT-4
     - The window of a clock gate can end before the clock falls and miss
       a late GCLK drop.
     - medium
     - Comes with the clock gate, whose pass rule judges GCLK until the
       clock falls.
     - Comes with ICGx2_ASAP7_75t_SL.
   * - RT-5
     - A strict expected failure of tests:solver_klu would turn into an
       error if the new start moved its end.
     - medium
     - All five ends are of the rising data edge, whose old value is low
       and whose stimulus the new start leaves as it was, and they run on
       the first landing's timeline.
     - tests/test_solver.py (five strict expected failures).
   * - RT-6
     - The 5 by 5 grid and any seed came from runs with the first
       landing's start, whose falling-edge s_ind lay up to 0.3 ps low.
     - medium
     - CI seeds no search from committed results. CI measures no centres,
       and the off-grid gate checks the written tables at four pairs in
       every CI run. The main job measures the centres again.
     - The off-grid gate of every CI run.
   * - RT-7
     - Side inputs (SE, SI, SETN, RESETN) that ramp in after the operating
       point would relax as the old data ramp did.
     - low
     - Comes with the cells that have side inputs. The data is at its old
       value at the operating point from now on.
     - Comes with SDFHx1_ASAP7_75t_R, ICGx2_ASAP7_75t_SL and
       DFFASRHQNx1_ASAP7_75t_R.
   * - RT-8
     - The plan's table of settings has no row for the adopted setting,
       and the first landing's row misses its own limit against the
       settled reference.
     - low
     - The study report gives every setting's row, the adopted one among
       them. The limits are the planning figures, fixed.
     - reports/transient.txt.
   * - RT-9
     - A settle of 60 ps passed the study at tt, but at ss it left the
       falling data edge's s_ind at 40/40 ps 0.49 ps under its value with
       200 ps.
     - high
     - The settle time is 200 ps, and the study checks at every corner
       that 500 ps more moves s_ind of both edges by at most 0.05 ps.
     - reports/transient.txt (settle checks and the scan at ss),
       tests/test_transient.py, tests/test_start.py (the same check at tt).
   * - RT-10
     - A run whose stop was printed to six digits against a PWL end of
       twelve, or whose accumulated time landed one rounding short of the
       stop, aborted with a step of 2.5e-24 s.
     - medium
     - Stop times lie on whole hundredths of a picosecond, and an abort is
       taken out only where ngspice names the stop time and the time
       vector reaches it.
     - tests/test_timeline.py, tests/test_session.py (the abort at ss with
       G = 2600 ps).


10 Review of the contour repairs
================================

A review of the landed contours, gates and reports found the cases CR-1 to CR-8, each shown by a
run or a probe. The contours are now traced in two arms over their whole span (Method, section
6). The table below lists the findings with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - CR-1
     - The trace stopped once the hold came within 0.5 ps of h_ind, a
       one-sided test, so the rising contour at 10/160 ps ended 3.83 ps
       under h_ind, still falling, and passed as monotone.
     - high
     - Both arms run to G and end on the anchors, which join the monotone
       check. A contour that is not monotone stands on the pending list
       by name with its greatest rise, and its deepest dip is confirmed by
       a batch run at half its depth under the anchor's value.
     - tests/test_contour_record.py (a contour ending 0.6 ps under h_ind),
       tests/test_contour.py (a dip under h_ind, the listed and unlisted
       shape), reports/full-tt.txt.
   * - CR-2
     - A flat tail read as a rise, and the bracket rule counted a rise in
       one skew alone (DR-24).
     - high
     - A rise needs both skews to exceed by more than 0.05 ps.
     - tests/test_contour_record.py (flat tails, a 0.06 ps rise).
   * - CR-3
     - No check held the written point over the span, and an anchor's
       overshoot was not reported.
     - high
     - The written-point gate takes the greatest hold needed at s >= S and
       the greatest setup needed at h >= H, with a batch run at each arm's
       worst point. An arc that misses is left out of the contour library.
       The report gives both overshoots over the anchors.
     - tests/test_contour_record.py, tests/test_liberty.py (a written
       point 0.06 ps over is left out).
   * - CR-4
     - The off-grid gate judged the results file's own pair list, so a
       file trimmed to one pair passed.
     - high
     - The gate takes the configured pairs and fails on a missing, extra or
       repeated pair.
     - tests/test_constraint_grid.py (missing, extra and repeated pairs,
       and the command on a file cut to one pair).
   * - CR-5
     - The replay error came from the session that traced the contour, and
       the batch runs at h* +- 2 ps only bracket the bound.
     - medium
     - At one unseen point a contour, the true hold is searched again in
       the batch deck to 0.1 ps and must lie within 0.2 ps of the
       session's.
     - tests/test_contour_record.py (0.21 ps apart fails, 0.19 ps passes,
       in both signs), reports/full-tt.txt.
   * - CR-6
     - The pushout fraction f was missing from the gate report, the verdict
       lines and the plot titles.
     - low
     - f is printed in the head of every report, in every contour verdict
       line and in every plot title.
     - tests/test_contour.py, tests/test_report.py (verdict and head
       lines).
   * - CR-7
     - Worker processes outlived a parent killed with SIGKILL.
     - medium
     - Each worker watches its parent process and ends once it is gone.
     - tests/test_executor.py (a parent killed with SIGKILL during a job
       leaves no worker after a bounded number of polls).
   * - CR-8
     - The measurement modules imported each other through the progress
       printer, the report modules imported each other, and the Liberty
       writer reached up into the measurement code.
     - low
     - The progress printer lives beside the executor, the report inputs in
       a module of their own, and the contour record checks on the views
       floor, where the writer and the gates read them.
     - tests/test_imports.py (no circle and no upward import, with a
       planted circle and a planted upward import).



11 Review of the corners and the seeded searches
================================================

The ff and ss corners, the combinational cells and the seeded searches changed the plan in five
places: G where t0 does not settle, the priors of each search, one grid a corner, the
combinational bench and the leakage solve at ss. A fresh review of the changed plan against the
requirements found the cases CS-1 to CS-11 before the full run. The table below lists them with
the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - CS-1
     - At ss the rising data edge's t0 never settles (0.09 to 0.11 ps a
       doubling out to 10.4 ns, with the tight reference too). Writing the
       values at the last G wrote the least hold of the trail, 0.80 ps
       under the hold at the first G at 40/40 ps.
     - high
     - Where G is not found, every slew pair is measured at the first and
       at the last G and the greater setup and hold of each are written,
       which hold for data stable anywhere between the two. The spread is
       reported for every pair.
     - tests/test_searches_gate.py (the greater of each in both orders, a
       file that writes the last G alone fails), the gate lines of
       reports/full-ss.txt.
   * - CS-2
     - An arc that misses the G rule was to stand under tests:*, a category
       for failing test cases, with an expected failure that judged a
       committed trail.
     - medium
     - With CS-1 the arc meets a defined rule and no row is needed. The CI
       gate fails an entry whose recorded rule disagrees with its trail or
       which writes less than its G range.
     - tests/test_nominal.py and tests/test_searches_gate.py (a last move
       of 0.049 ps meets the rule and 0.051 ps does not).
   * - CS-3
     - G started from the grid's slowest data slew, so the CI sample grid
       of ff and ss (40 ps at most) started G at about 175 ps against
       325 ps in the full run, and the ss values depended on the grid.
     - medium
     - t0 and G come from a data slew of 160 ps or the grid's slowest,
       whichever is slower, at every corner and in every configuration.
     - tests/test_nominal.py (grids that stop at 40 and at 160 ps take the
       same slew), the G lines of reports/ci-sample.txt, whose ss trails
       start at 306 to 325 ps as in the main job.
   * - CS-4
     - The side-by-side run counted runs but never compared the values,
       so a second pass or fail crossing found by one method only went
       unseen.
     - high
     - Every seeded value at ff must lie within 0.05 ps of its plain
       bisection, whose diagonal is placed on the seeded s_ind and h_ind,
       or the CI gate fails. A confirming run inside the passing side of
       every search is not built, because it costs a run a search.
     - tests/test_searches_gate.py (0.049 ps apart passes and 0.05 ps
       fails, in both orders), the CI step `utcorr gate --only searches`.
   * - CS-5
     - A seeded bracket of 0.15 ps half width reaches 2.4 ps after its four
       widenings, so a seed far off ended in an error that a plain search
       would have avoided.
     - medium
     - A seeded bracket that does not hold is searched again from the
       fixed bracket within the same bound of 24 runs.
     - tests/test_searches_gate.py (a seed 25 ps off still finds the
       value), run default-20261221T061904Z (one diagonal at ss fell back).
   * - CS-6
     - The runs a search in CI rest on the committed seeds of the last
       full run, and the edge prior of the requirements is missing.
     - medium
     - The report gives the mean of each seed source and of each corner,
       so ff and ss, which start from tt of the same run, stand apart.
       No edge prior is used, because the two data edges of one slew pair
       share no value to seed from (at tt their s_ind differ by 7 to 18 ps
       with no common trend). A missing or garbled seeds file stops the run.
     - tests/test_seeds.py, tests/test_report.py (means by source).
   * - CS-7
     - The ratio against plain bisection could mix searches of other
       corners and count shared t0 runs unevenly.
     - medium
     - Both means are taken over the same ff searches, t0 and G runs are
       counted in neither, and each method counts its runs and cache hits
       together.
     - tests/test_report.py (a stored mean that differs from its searches
       fails).
   * - CS-8
     - CI judges the ff and ss goals on the sample grid, not on the full
       run's library.
     - medium
     - The sample grid is fixed by the plan's CI section. The full run's
       libraries were judged by signoff as well, and its figures are kept
       beside the CI figures.
     - reports/full-signoff.txt.
   * - CS-9
     - One combinational file cannot carry the headers of two shipped
       libraries, whose ff conditions are named differently.
     - low
     - Every header value that the file carries must agree between the
       two shipped libraries, or the writer stops. The operating conditions
       take the corner's own name (PVT_0P77V_0C at ff).
     - tests/test_liberty.py (a voltage that differs stops the writer, the
       ff file names PVT_0P77V_0C).
   * - CS-10
     - The singular-matrix exemption of the leakage solve was not limited
       to its case.
     - low
     - It is limited to an OSDI thermal node (a node name ending in #t)
       and to a solve whose gmin stepping completed. A singular matrix at a
       circuit node still stops the run. Each state is still judged by its
       2 pA closure and its output level.
     - tests/test_leakage.py.
   * - CS-11
     - The budget total left out the stages not built and read runs over
       two cores as if nothing waited.
     - medium
     - The report gives the total of what ran and a second total with the
       labelled estimate of the further cells. .ci/run prints the whole
       CI's wall time, 13.7 minutes against 11.36 projected in run
       ci-20261221T070000Z.
     - tests/test_report.py (the projection checked by hand).


12 Review of the SDF and Verilog views
======================================

The views follow the plan's sections 5.2, 5.3, 7.1 and 7.2 without a change to the plan. Their
code was examined for failures once it ran: a review that edited the written views and the
writers in a copy and ran the comparison, and the tests of the writers and the comparison. The
table below lists the cases VR-1 to VR-16 with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - VR-1
     - The comparison took the triple order from the SDF writer's constant,
       so a writer with the order ss, tt, ff in that constant wrote
       VOLTAGE 0.63:0.70:0.77 and every triple reversed, and passed.
     - high
     - The comparison spells out its own corner order, TIMESCALE, edge
       words, timing types, table names and specparam names, and imports no
       constant of the writers.
     - tests/test_compare.py (each writer constant changed in turn fails,
       and the comparison's own order is pinned).
   * - VR-2
     - An SDF with TIMESCALE 1ns and numbers in ps passed the comparison
       and the Icarus run, because Icarus reads SDF numbers in the design's
       unit.
     - high
     - The comparison requires 1ps. The Icarus check scales the expected
       arrivals by the SDF's TIMESCALE, so such a file fails there too.
     - tests/test_compare.py, tests/test_reads.py (TIMESCALE read and
       garbled).
   * - VR-3
     - Swapped edge words or swapped rise and fall tables in the shared
       mapping changed the SDF and the comparison alike.
     - high
     - Covered by the fix of VR-1.
     - tests/test_compare.py (edge words, rise and fall tables).
   * - VR-4
     - The SDF and the models take their tables from the Liberty writer's
       own table builder, so a fault there (setup and hold of the point
       swapped) is in every view and the comparison agrees.
     - medium
     - Plan section 5.2 takes every value from the tables that the Liberty
       writer writes, and edges from the catalogue. The table builder's
       mapping is guarded by its own tests and by signoff's arcs check,
       which runs the cell at each written setup and hold.
     - tests/test_mapping.py, tests/test_liberty.py, signoff's arcs check
       in CI.
   * - VR-5
     - A state taking a declared wire that no $setuphold drives, an output
       buffered from an input, and a path whose data source is the output
       passed the comparison.
     - medium
     - Every name read by the clocked block must be the delayed data of a
       check or an input without checks, each output must be buffered from
       the state that the catalogue's function names (or a gate's assigned
       net), and the data source must be the catalogue's next_state. The
       function itself is signoff's logic check.
     - tests/test_compare.py (model body cases).
   * - VR-6
     - A table present at tt and missing at ff stopped the comparison with
       a KeyError, and the other variant was not judged.
     - medium
     - Each corner's table is looked for, and a missing one fails with the
       cell, arc and corner.
     - tests/test_compare.py (a table of one corner missing).
   * - VR-7
     - The Liberty reader ignored the template variables, so a template
       with its variables swapped read as the same tables, and a table
       without its own index stopped the reader.
     - medium
     - Each table is ordered by its template's variables, and a missing
       index is taken from the template.
     - tests/test_compare.py (template variables in both orders, a table
       without index_1).
   * - VR-8
     - A view file that is not text stopped the comparison with a
       UnicodeDecodeError.
     - medium
     - Such a file fails as unreadable.
     - tests/test_compare.py.
   * - VR-9
     - The model reader took expressions such as "((( delayed_D &".
     - low
     - Expressions are read token by token, with operands and operators in
       turn and parentheses balanced.
     - tests/test_compare.py.
   * - VR-10
     - An unknown Liberty cell stopped the catalogue check.
     - low
     - It fails as a named item.
     - tests/test_compare.py.
   * - VR-11
     - A model reference of 2.0004 fF was written as 2.000 in the header,
       so every correct model failed.
     - low
     - The header states the reference at full precision.
     - tests/test_verilog.py (the header line).
   * - VR-12
     - A contour that misses at tt, the only corner traced in either
       configuration, made the SDF writer refuse the tt and ff tables as
       different, so no view was written.
     - high
     - A check whose setup or hold table is left out at any corner is not
       written, with a note in the writer's output and the comparison.
       Delay tables must still agree at every corner.
     - tests/test_sdf.py, tests/test_compare.py (a contour missed at tt
       only).
   * - VR-13
     - With every check of a flop left out, the model was still clocked by
       delayed_CLK, which nothing drives, and never captured.
     - high
     - A pin without checks has no delayed signal and drives the state
       directly, and the comparison expects that.
     - tests/test_verilog.py, tests/test_compare.py.
   * - VR-14
     - A COND on the data port of a SETUPHOLD and an INCREMENT delay
       passed, because sdf-timing keeps the condition of the reference port
       only.
     - medium
     - Any COND in the file fails while no sdf_cond is written, and every
       IOPATH must be ABSOLUTE.
     - tests/test_compare.py.
   * - VR-15
     - A missing notifier block, an undeclared notifier and delayed
       signals swapped in one $setuphold passed.
     - medium
     - The notifier must be a declared reg with a block that sets every
       state to x, and each pin has one delayed signal in every check.
     - tests/test_compare.py.
   * - VR-16
     - A missed contour leaves out both SETUPHOLDs of the pin, because it
       feeds the setup of one data edge and the hold of the other, so the
       surviving halves are not checked in SDF or Verilog.
     - low
     - $setup and $hold take no negative limit in IEEE 1364, so the halves
       are not written alone. The cell stands on the pending list with its
       contour while it misses, and the note names the check.
     - tests/test_sdf.py (the note).

13 Review of the path correlation
=================================

The path correlation follows the plan's section 8 without a change to the plan. Its code was
examined once it ran on the CI sample: a review of the built code against the requirements with
scripts on a built record, probes of Yosys, OpenSTA and libngspice, and the tests. DR-32 of the
second review is covered here too. The table below lists DR-32 and the cases PR-1 to PR-12 with
the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR-32
     - Path delay compared a pattern's slowest transition with STA's worst
       arc, which can miss the XOR2 side state of the worst arc.
     - high
     - Each capturing register's stimulus launches OpenSTA's worst setup
       path with every side input held at the value its arcs need, and a
       path that no input sequence sensitises is refused with its name.
     - tests/test_path_period.py (a stimulus of another transition and a
       reconverging cone each name the path) and the CI path report.
   * - PR-1
     - R3's independent and own-point minimum periods came from the rising
       data path, while ngspice ran the falling one, so their pessimism
       read -17.19 ps where the simulated path gives -20.28 ps.
     - high
     - Every timing's setup, slack and minimum period are taken on the
       simulated data edge, and a timing that another edge limits is named
       with that edge's period.
     - tests/test_path_report.py (another edge named) and the CI path
       report.
   * - PR-2
     - `gate --only path` passed a record copied into an empty build, a
       record with a register removed, and the record a failed run left.
     - high
     - The record is removed when its corner starts. The gate requires the
       run of the build's results, every register that OpenSTA timed and
       the pattern check.
     - tests/test_cli.py (a record of another run, a missing and a garbled
       record fail) and tests/test_path_report.py.
   * - PR-3
     - The cache key of a path run left out the largest step, so runs at
       another step would read the stored 2 ps outcomes.
     - medium
     - The step is part of the key.
     - tests/test_path_deck.py (two steps give two keys).
   * - PR-4
     - The hand sum of an STA arrival took OpenSTA's own transitions and
       loads, so a swapped transition table or pin capacitance passed.
     - low
     - Loads come from the written pin capacitances and transitions are
       carried through the written transition tables. The pipeline's own
       arrivals are not summed, because OpenSTA keeps the worst transition
       of all arcs at a pin (R2's hand arrival lies 1.1% under OpenSTA's).
     - tests/test_path_sta.py (the two-stage case within 0.5%).
   * - PR-5
     - libngspice cuts a command near 1000 characters without a message,
       and an alter of 30 PWL points set another waveform.
     - high
     - The session refuses a command over 1000 characters, and the path
       deck writes each run's waves into the deck.
     - tests/test_session.py (966 characters read whole, 1001 refused) and
       tests/test_path_deck.py (a pattern's clock written whole).
   * - PR-6
     - abc names its merged cache of a Liberty file under TMPDIR without
       regard to the contents, so a library rewritten at one path was
       mapped from the old one.
     - high
     - Every mapping runs with a temporary folder of its own as TMPDIR.
     - tests/test_path_mapping.py (a library without NAND2 rewritten at the
       same path maps without NAND2).
   * - PR-7
     - abc's default script, which ends in &nf, stops with status B on the
       written libraries and the kit's.
     - medium
     - The gates are mapped with `strash; dch -f; map; topo`.
     - tests/test_path_mapping.py and the CI step `utcorr map`.
   * - PR-8
     - write_json kept abc's private cell names while write_verilog
       renamed them, so the deck and OpenSTA named the gates differently.
     - medium
     - The JSON netlist is written from the Verilog read back.
     - tests/test_path_mapping.py (every JSON instance is in the Verilog).
   * - PR-9
     - The pattern run aborted at 15.69 ns, where a falling clock corner
       lies one rounding from the time reached with a 2 ps step and the
       step collapsed to 2.5e-24 s. Steps of 1.9 and 2.1 ps pass.
     - medium
     - A run whose abort lies on a source corner runs once more with a
       largest step 5% shorter, and the rerun is counted. Any other abort
       is an error.
     - tests/test_path_deck.py (an abort on a corner and one 2 fs from it)
       and the CI pattern check.
   * - PR-10
     - A capturing register that switched at the launch edge would be
       judged on a clock-to-output delay still recovering from it.
     - medium
     - The stimulus search requires the capturing register to hold
       through the launch edge.
     - tests/test_path_period.py.
   * - PR-11
     - R3 fails at 99.1 ps at tt with its data 21.8 ps ahead of the
       capture edge, where no setup exceeds 11.8 ps, because the clock's
       49.6 ps phases fail (CI run ci-20261221T150043Z). Its pessimism would
       read as a setup figure.
     - high
     - The report names a register whose failing run's data led the largest
       setup by more than 2 ps as limited by the clock, and the hand period
       takes a register that its data limits. Minimum pulse width stays on
       the pending list with this figure.
     - tests/test_path_report.py (2.1 and 1.9 ps past the largest setup)
       and the CI path report.
   * - PR-12
     - The own point relaxed only the worst data edge, so R3's other edge
       became worst and kept the library point's setup.
     - high
     - The own point is searched for both data edges of each register and
       both are annotated.
     - tests/test_path_sta.py (the SDF of both edges) and the CI path
       report.

14 Review of the delay sample grid of the gates in CI
=====================================================

CI measures the four gates on a delay sample grid (section 4.2 of the method) since CI run
ci-20261221T135510Z spent 18.4 of its 54.0 minutes on their full grids. The plan's CI table says
"delay grids" for the gates and budgets about 500 short runs, so the change was reviewed against
plan section 11 after it was built, with scripts on the sample build and the main job's build. The
table below lists the cases GR-1 to GR-6 with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - GR-1
     - CI no longer checks the 2.5% rule between points of the gate
       tables. INVx1_ASAP7_75t_R at ff, A to Y cell_fall at 30 ps and
       2.034 fF: the sample table gives 13.800 ps and a direct run
       14.160 ps (-2.54%).
     - medium
     - The sample grid is a fixed part of the range, as the flip-flop's
       constraint grids at ff and ss are, and the CI log says that
       centres and refinement are left to the full run, which adds 30 ps
       to that interval. signoff still judges a point between grid points
       of every table within 5%.
     - signoff's arcs check in CI, and the refined grids of the main job's
       run default-20261221T132721Z.
   * - GR-2
     - The budget row projects 0.68 minutes for the gates, while they took
       2.30 minutes on the same two cores, mostly in starting two worker
       pools for each cell and corner.
     - medium
     - The report gives the measured minutes beside the projection. One
       batch of jobs for all gates of a corner is left to the budget work
       that projects CI to the slowest machine.
     - reports/ci-sample.txt (budget.combinational_cells).
   * - GR-3
     - No signoff run judged the gate tables beyond the sample grid.
     - medium
     - signoff ran on the main job's libraries.
     - reports/full-signoff.txt (run default-20261221T132721Z, arcs 329 of
       329 and 52 of 52).
   * - GR-4
     - The harness transition of INVx1_ASAP7_75t_R, 30 ps, lay on a point
       of its refined grid at ff, and nothing checked the claim.
     - low
     - `utcorr write` fails where a harness transition or load is not
       strictly between two points of a table it is looked up in, and the
       gate transitions avoid the midpoints that refinement adds.
     - tests/test_harness.py (a value on a point and one past the grid
       fail on each axis).
   * - GR-5
     - The pipeline looks up gates below their first load, XOR2xp5 A to Y
       at 0.328 fF where the grid starts at 0.962 fF, +2.20% against a
       direct run.
     - low
     - The load grid starts at the pin's own capacitance (method section
       4.2), and the path delay gate of 10% holds with it. Left as it is.
     - The CI path report (path delay within 5.9%).
   * - GR-6
     - The plan's CI table still says "delay grids" for the gates, a sample
       equal to the whole grid was accepted with refinement silently off,
       and the sample grid had no test of its points.
     - low
     - A sample equal to the whole start grid is refused. The plan's text
       is a locked file, and the locked pending list takes no new row of
       this kind, so the change of its CI table waits for the plan's next
       review and is named in the closing note of this work.
     - tests/test_combinational.py (the points of a sample grid, the whole
       grid refused).


15 Data edges of two slews
==========================

The table below gives a limit of the contour library that shows only with data edges of two
different slews, with the same columns as section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - item
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - SL-1
     - A data pulse with a much slower trailing edge fails at the written
       point.
     - medium
     - Contours are traced at one data slew, as specified. The limit is
       stated in the README and method section 3.2.
     - None, a stated limit.
