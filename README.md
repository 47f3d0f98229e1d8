# utcorr

utcorr measures the interdependent setup and hold of ASAP7 sequential cells in ngspice and writes
them into Liberty. For each data edge and slew pair it finds the nominal clock-to-output delay t0,
the independent setup s_ind and hold h_ind, and the diagonal point of the setup and hold contour,
at which both margins over the independent values are equal. It also traces the whole contour
of chosen slew pairs and replays unseen points of it in ngspice. The contour library holds the
diagonal point and the independent library holds s_ind and h_ind, with the same delay,
transition, capacitance and leakage data. Each contour is traced with both data edges at the same
slew, and the written point is checked only for such pulses. It fails for a data pulse whose
trailing edge is much slower than its leading edge, because STA looks up the hold at the trailing
edge's transition. DFFHQNx2_ASAP7_75t_R is characterised at tt, ff and ss, and the path's
combinational cells, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R,
NOR2xp33_ASAP7_75t_R and XOR2xp5_ASAP7_75t_R, go into a library of their own at every corner.
XOR2xp5_ASAP7_75t_R has one arc for each state of its other input, written under `when` and
sdf_cond and carried into SDF as COND and into Verilog as state-dependent paths. A run passes
when the output crosses 50% toward the captured value within (1 + f) t0 of the clock edge and
stays there; the pushout fraction f is 10% unless the configuration says otherwise, and every
output prints it.

From the same stored results the write stage also gives an SDF file of a harness design, whose
triples hold the ff, tt and ss values, and a Verilog model of every cell with a specify block.
`utcorr views` traces every SDF value and specparam back to its Liberty table and looks it up
again, and `utcorr reads` reads every Liberty and SDF file into OpenSTA and simulates the
SDF-annotated harness in Icarus.

The correlate stage maps a three-register pipeline (designs/pipeline3.v) onto the written
libraries with Yosys, times it in OpenSTA with the independent library, the contour library and
each register's own contour point, and finds every capturing register's failing period in a
transistor-level ngspice run of the same transition (doc/method.rst section 12).

## 1 Commands

The two commands below do all set-up on a fresh machine of this kind: they create `.venv`, install
the Python packages at the versions in constraints.txt and run.

| command     | does                                                                      |
|-------------|---------------------------------------------------------------------------|
| `make run`  | measures DFFHQNx2_ASAP7_75t_R and the four gates at tt, ff and ss (configs/default.toml), refines every constraint grid, traces the contours at tt at all nine slew pairs, writes build/lib, build/sdf and build/verilog, and correlates the first pipeline at tt, ff and ss |
| `make test` | runs the test suite                                                       |

`make run CONFIG=configs/ci.toml` runs the CI sample. With the environment in place,
`.venv/bin/utcorr --config FILE COMMAND` runs one stage. The table below lists the commands.

| command      | does                                                                          |
|--------------|-------------------------------------------------------------------------------|
| `run`        | measures every cell and corner of the configuration, traces and replays its contours, and writes the libraries |
| `write`      | rewrites the libraries, the harness SDF and the Verilog models from stored results without simulating |
| `harness`    | writes designs/harness.v from designs/harness.toml                            |
| `views`      | compares every SDF triple and specparam with its Liberty entry, exit 1 on a difference over 0.01 ps (doc/method.rst section 11.3) |
| `reads`      | reads every Liberty and SDF file into OpenSTA and runs the SDF-annotated harness in Icarus at min, typ and max |
| `map`        | maps the path design with Yosys onto both sequential variants and the combinational library of every corner |
| `path`       | correlates the path design at each corner of the configuration's [path] table: mapping, OpenSTA's three timings and the ngspice failing period of each capturing register (`--out FILE` keeps the lines) |
| `crosscheck` | finds the independent setup of one slew pair again in a plain ngspice batch deck |
| `gate`       | judges the own gates from the stored runs, exit 1 on a miss (below)          |
| `seeds`      | writes configs/seeds.json, the search seeds of a full run's results (`--corner` to choose) |
| `contour`    | traces and replays one contour with a progress bar, prints it, and writes its file and plot to build/contours |
| `solver`     | reruns both ends of every final bracket of the first landing with sparse and KLU, reports/solver.txt |
| `transient`  | measures every transient setting against a tight reference and applies the adoption rule, reports/transient.txt (`--judge` judges the stored study again) |
| `report`     | writes the short sample report, the contour plots and the histograms against the kit's tables |

`gate --only grid` judges the written constraints at the configured off-grid slew pairs of every
corner. `gate --only searches` judges every constraint entry against its own trail of G and t0
and the seeded searches against their plain bisection. `gate --only contour` judges the traced contours' replay, the batch deck's true hold, the written point
over each contour's span, and each contour's shape against the contours that signoff/pending lists
as not monotone (`--pending FILE` names another list). `--out FILE` keeps the lines and `--corner`
judges one corner. `gate --only path` judges the path correlation's records: OpenSTA's path
delay within 10% of ngspice on every path and the hand period within 5% of one failing period.
`contour`
takes `--cell`, `--pin`, `--edge` (rise or fall, named by the captured value), `--corner`,
`--data-slew` and `--clock-slew`, and reads t0, the independent values and the diagonal point from
the build's results where they hold that slew pair.

Every ngspice result is kept in build/cache.sqlite, keyed by the content of the deck and its
included files, the loaded libngspice and the version of the measures. A second `make run` reads
every result back, runs no simulation and prints a line saying so. Each stage prints its ngspice
runs and its cache hits apart, and the report refuses inputs that another run wrote.

## 2 Tools

The tools below are used where the machine installs them. Nothing of the kit is copied into the
repository.

| tool                  | used for                                                        |
|-----------------------|-----------------------------------------------------------------|
| ngspice 45, libngspice | every simulation, with the kit's BSIM-CMG OSDI model and KLU   |
| ASAP7 ($PDK_ROOT/asap7) | extracted cell netlists, device models                        |
| shipped ASAP7 Liberty ($FLOW_HOME/platforms/asap7/lib/NLDM) | header values and cell area, from the SEQ, INVBUF and SIMPLE files of each corner |
| Yosys                 | mapping the pipeline with each written library                  |
| OpenSTA (sta)         | reading every written Liberty with the harness netlist and its SDF, and timing the pipeline |
| Icarus Verilog 13 (iverilog -gspecify) | compiling the models and simulating the SDF-annotated harness |
| liberty-parser, sdf-timing (PyPI) | reading the written Liberty and SDF in the view comparison |
| signoff               | sign-off of both written libraries and their Verilog models      |

`signoff` is the project's sign-off and a tool that the project needs: `signoff run
signoff/utcorr.toml` and `signoff run signoff/utcorr-independent.toml` judge the written
libraries and their Verilog models against fresh ngspice runs and the kit's tables, and plant the
faults setup_swapped and sdf_triple_order in a copy, where the view comparison must catch them. Only a run whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands
on signoff/pending, which lists every figure and part not yet met with its reason.

## 3 Layout

The table below shows where each part lives.

| path              | holds                                                        |
|-------------------|--------------------------------------------------------------|
| utcorr/kit.py, cells.toml | kit paths, header reading, netlist cutting, the cell catalogue |
| pyproject.toml, constraints.txt | the package and the tested versions of its dependencies |
| utcorr/spice/     | libngspice session, stimulus, executor, result cache         |
| decks/            | SPICE deck templates                                         |
| utcorr/measure/   | constraint search and its seeds, contours, delay, capacitance, leakage, combinational cells, batch cross-check |
| utcorr/views/     | Liberty, SDF and Verilog writers, table lookup, contour mapping, model reader, view comparison, OpenSTA and Icarus reads, Yosys check |
| utcorr/path/      | path design, Yosys mapping, netlist to deck, sensitised stimulus and failing period, OpenSTA driver and own point, path report and gate |
| designs/          | the harness of the cell-level views (harness.toml and the harness.v written from it), the two-flop design and the first pipeline (pipeline3.v and its figures in pipeline3.toml) |
| sta/, synth/      | OpenSTA scripts of the tool reads and the path timing, Yosys scripts |
| tests/faults/     | the planted faults that signoff applies to a copy of the project |
| utcorr/report/    | the sample report                                            |
| configs/          | run configurations (default.toml, ci.toml) and the search seeds of the last full run (seeds.json, written by `utcorr seeds`) |
| signoff/          | signoff configurations, locked limits, pending list          |
| samples/          | committed Liberty samples of the CI run at tt (sequential and combinational) |
| reports/          | short committed reports: the CI sample, the full run's gates at each corner and its signoff |
| doc/              | the method as built, and the design review table             |

## 4 Results

Every transient uses ngspice's KLU solver with a largest step of 2 ps, from an operating point
with the data at its old value, a 120 ps store pulse, and each run's earliest ramp 200 ps after
it. `utcorr transient` chose that setting against a tight reference (sparse, trtol = 1, 0.25 ps)
by the fixed limits of doc/method.rst section 8. The DC solves of the leakage bench keep the
sparse solver. In run transient-20261221T043617Z (reports/transient.txt) its
worst differences from the reference were t0 0.030 ps, s_ind 0.068 ps and h_ind 0.115 ps, at
0.234 s of CPU a run against 1.019 s for the first landing's sparse setting.

reports/ci-sample.txt holds the figures of the CI sample and names the run that made them, with
the contour plots and the histograms against the kit's tables of each corner beside it. The
sample is DFFHQNx2_ASAP7_75t_R at tt on the main job's 6 by 6 grid and at ff and ss on the
sample grid of 10, 25 and 40 ps, with the four gates at every corner on the delay sample grid of
input transitions up to 40 ps and their first four loads.
The table below gives its main figures from run ci-20261221T150043Z, a clean clone on two cores
(taskset -c 0,1) whose whole CI took 33.9 minutes, at 0.814 s a constraint run at tt against
0.236 s in run ci-20261221T070000Z on a faster machine, where the same constraint figures were
measured. Both signoff runs ended in SIGNOFF PASS, and both faults were caught.

| figure                                                      | value           |
|-------------------------------------------------------------|-----------------|
| kit_median_error_CORNER_constraints_pct (independent library), tt, ff, ss | 14.73%, 23.33%, 8.92% |
| median constraint error in ps, tt, ff, ss                   | 1.457, 0.856, 0.955 ps |
| kit_median_error_CORNER_plain_pct (delays and transitions), tt, ff, ss | 4.30%, 3.06%, 6.36% |
| s_ind, h_ind at 40/40 ps, rising data, tt, ff, ss           | 10.36, 15.69; 6.56, 12.29; 16.51, 21.89 ps |
| s_ind, h_ind at 40/40 ps, falling data, tt, ff, ss          | -0.41, -4.71; -0.67, -3.11; 0.98, -6.78 ps |
| G rule at ss, rising data                                    | not met at any clock slew (last move -0.107 to -0.108 ps), values written over G from 306 to 325 ps up to 4.9 to 5.2 ns |
| worst replay error over the 8 unseen points at tt           | +0.318 ps against 2 ps |
| batch deck's true hold against the session's, rise and fall | +0.005, +0.008 ps against 0.2 ps |
| written point over its contour, greatest excess             | +0.000 ps (falling data, setup arm, confirmed by its batch run) |
| greatest rise at 40/40 ps, rising and falling data          | 0.492, 0.115 ps, both on signoff/pending |
| worst written constraint at the off-grid pairs, tt, ff, ss  | +0.598, +0.434, +0.313 ps against 2 ps |
| runs a search, tt from the seeds of run default-20261221T063229Z, ff and ss from tt | 3.03, 5.32 |
| runs a search over the whole sample, mean and most          | 3.87, 8         |
| runs a search at ff, seeded and plain bisection             | 5.33 and 12.67, ratio 0.421 |
| greatest difference between a seeded and a plain value      | 0.041 ps against 0.05 ps |
| ngspice runs and cache hits                                 | 3454, 16        |
| SDF triples and specparams against their Liberty entries, each variant | 24 and 24, worst difference 0.0005 ps against 0.01 ps |
| OpenSTA reads of every Liberty with the harness and its SDF | 6, no warning, 10 delay arcs and both checks annotated in each |
| Icarus arrivals at -T min, typ and max, each variant        | 60, worst difference 0.000 fs against 1 fs |

The rows of the plan's CI budget took the runs and minutes below in the same run. The projection
to two cores is the runs times the measured seconds a run of those stages, divided by two.

| row                                                 | runs | minutes | projected minutes |
|-----------------------------------------------------|------|---------|-------------------|
| install                                             |      | 1.08    | 1.08              |
| unit tests and small ngspice cases                  |      | 3.28    | 3.28              |
| DFFHQNx2_ASAP7_75t_R at tt, 6 by 6 grid and gate    | 914  | 6.69    | 6.20              |
| contours at tt with replay and point gate           | 268  | 1.93    | 1.55              |
| DFFHQNx2_ASAP7_75t_R at ff and ss, 3 by 3 grid and gate | 1095 | 8.62 | 7.67              |
| four gates, 3 corners, delay sample grid            | 495  | 2.30    | 0.68              |
| plain bisection at ff                               | 682  | 3.26    | 3.13              |
| views: Yosys, view comparison, OpenSTA and Icarus   |      | 0.25    | 0.25              |
| path correlation at tt                              |      | 1.75    | 1.75              |
| crosscheck and signoff (with the two faults)        |      | 2.25    | 2.25              |
| total                                               | 3454 | 31.41   | 27.85             |

The further sequential cells of the plan are not built. At this run's rates they would add about
7.1 projected minutes (budget.total_with_estimates.projected_minutes 34.95). The full delay grids
of the four gates took 4030 runs and 18.4 minutes in CI run ci-20261221T135510Z, which is why CI
measures them on the delay sample grid. The rerun of the sample on a copy of the warm cache in the
same CI made no ngspice run and read 3470 cache hits.

The main job, run default-20261221T063229Z, measured all three cells at every corner and refined
every grid (tt 6 by 6, ff 5 by 5, ss 6 by 9). Its gate lines are reports/full-CORNER.txt. It read
its grid, constraint and contour runs from the cache of run default-20261221T061904Z and ran the
combinational cells. The main job's run default-20261221T132721Z measured the same grids and
contours with the four gates and correlated the pipeline. signoff's lines on its libraries are
reports/full-signoff.txt, where the arcs, reference, liberty and logic checks of both
configurations passed and the constraint medians were 14.70%, 24.80% and 9.09% at tt, ff and ss.
The table below gives the contour figures at tt of run default-20261221T063229Z.

| figure                                                    | value                          |
|-----------------------------------------------------------|--------------------------------|
| worst replay error over the 72 unseen points              | +1.542 ps against 2 ps (rising data, 160/160 ps) |
| batch deck's true hold against the session's, 18 points   | -0.007 to +0.055 ps against 0.2 ps |
| greatest excess of a written point over its contour       | 0.000 ps, each confirmed by a batch run |
| greatest overshoot of the hold over h_ind                 | +0.337 ps (rising data, 40/40 ps) |
| contours that are not monotone                            | 15 of 18, each on signoff/pending |
| greatest rise                                             | 5.607 ps (rising data, 10/160 ps) |

Monotonicity is the first use case's acceptance figure, and most contours of DFFHQNx2_ASAP7_75t_R
at tt miss it. The falling contours need up to 0.66 ps less setup than s_ind at holds of 20 to
140 ps, and the rising contours at a 10 or 40 ps data slew fall under h_ind after the knee and rise
back to it. doc/method.rst section 6 gives each contour's figures.

The first pipeline is correlated at tt in CI (reports/path-tt.txt). The table below gives its
figures from CI run ci-20261221T150043Z, in which OpenSTA's path delay lay within
5.9% of ngspice's on both paths.

| register | ngspice path delay | OpenSTA | failing period | STA minimum period: independent, library point, own point | limited by |
|----------|--------------------|---------|----------------|------------------------------------------------------------|------------|
| R2 (R1 through INV, NAND2, XOR2, NOR2) | 112.436 ps | 119.011 ps (+5.85%) | 121.660 ps | 129.159, 131.160, 129.102 ps | data |
| R3 (R2 through INV, NAND2) | 77.033 ps | 80.334 ps (+4.28%) | 99.105 ps | 80.146, 92.105, 80.184 ps | the clock's 49.6 ps phases |

At R2 the own point, at its hold margin of 111.4 ps, removes 2.06 ps of the library point's
pessimism, and its setup lies within 0.06 ps of s_ind because the contour has flattened there.
R3 fails with its data 21.8 ps ahead of the capture edge, so its failing period is the clock's,
and the optimism of every timing there is a missing pulse-width check (release:min_pulse_width on
signoff/pending). The hand period of R2 from the stored cell delays is 127.457 ps, 4.77% over the
ngspice failing period, and the failing period less the ngspice path delay, 9.224 ps, lies 0.682
ps under the hand setup.

The main job, run default-20261221T132721Z, correlated the pipeline at tt, ff and ss
(reports/full-path.txt). The path delay error was at most +5.69%, +4.17% and +5.06%, R2 was
limited by its data and R3 by the clock at every corner, and the capture part of R2's hand period
lay within 0.37 ps.

doc/method.rst describes the method as built, and doc/design_review.rst the review findings with
their covering tests.
