======
Method
======

1 Design
========

Every figure in the written libraries comes from ngspice runs of the kit's extracted netlist
(asap7sc7p5t_28_R.sp and its flavours) with the BSIM-CMG OSDI model of the corner. A run applies
straight ramps whose 10 to 90% time is the Liberty transition times slew_derate_from_library,
and takes delays at the header's 50% thresholds and transitions between its 10 and 90% points.

A constraint run drives the new data value from the leading edge (50% at the reference time minus
the setup skew s) to the trailing edge (50% at the reference time plus the hold skew h). It passes
when the output crosses 50% toward the captured value within (1 + f) t0 of the reference time and
stays past 50% to the end of the window. The pushout fraction f is 10% unless the configuration
sets it, and every output prints it. The outcomes are pass, late, not captured and error, and only
an error stops a search.

2 Start of every run
====================

Every transient solves its own operating point with the clock at the level it holds before the
reference edge and the data at its old value. A store clock pulse then writes the old value (20 ps
ramps, 50% at 45 ps and 185 ps, so the clock is high for 120 ps), and no ramp of the bench starts
before the store end at 195 ps plus a settle time of 200 ps. Each run places its earliest ramp at
that time: the data's leading edge, or the reference clock edge where the setup is negative or
the clock ramp is the longer, so the reference edge lies at 395 ps + max(s + w_data/2,
w_clock/2), where w is the 0 to 100% ramp time. The window ends 60 ps past the later of the
pushout bound, (1 + f) t0 after the reference edge, and the end of the trailing data edge. A
run at the generous hold h = G places its trailing edge past the window, and a run without a
bound yet (the t0 run) ends 280 ps + 60 ps after the reference edge. Stop times lie on whole
hundredths of a picosecond. The stop time is part of the stimulus and so of the cache key, and a
run that crosses late inside the window keeps its delay for the search's steps. The start is the
same for every bench and for the batch deck of the cross-check and the replay, so every
simulation sees the same clock history.

The first landing started from the data low and ramped it to its old value 40 ps into the run.
A node of the master's input stage then relaxed for nanoseconds, and the falling data edge's
s_ind at 40/40 ps rose by about 0.05 ps with each doubling of the time since that ramp. From the
operating point with the data high it is settled, and the first landing's falling-edge s_ind lay
up to 0.30 ps low (reports/transient.txt, data 10 ps and clock 160 ps). The rising data edge,
whose old value is low, had no such ramp.

The settle time is set by the ss corner. There the falling data edge's s_ind at 40/40 ps was
0.50 ps with 60 ps between the store end and the first ramp and 0.98 ps from about 200 ps on, and
at tt and ff the same step moved it by less than 0.03 ps (run transient-20261221T043617Z). The
store pulse's clock is high for twice the least time that stores the old value at ss. The table
below gives the checks of the engine's timeline, all in reports/transient.txt.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - check
     - bound
   * - clock high time of the store pulse
     - at least twice the least high time that stores the old value, at every corner
   * - output after the store pulse
     - within 1% of VDD of its old value at the store end
   * - s_ind of both data edges at 40/40 ps with the settle time 500 ps longer
     - within 0.05 ps, at every corner

Runs are not started from saved initial conditions, for the reasons in the table below. Each was
seen in probe runs on DFFHQNx2_ASAP7_75t_R at tt with 40 ps slews, whose scripts are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - start
     - seen
   * - .ic from a saved state, uic
     - The model's internal nodes take no .ic, start at 0 V and share charge with the master
       latch's stack node. At s = 9.9 ps the delay was 76.5 ps against 81.5 ps from a full
       operating point, which moved s_ind by about 1 ps.
   * - .nodeset or held .ic on QN
     - The operating point failed with a time step too small, or the hint was ignored. QN is a
       buffered output and not on the latch's loop.

ngspice can abort a run whose accumulated time lands one rounding short of the stop, on a last
step of a few yoctoseconds. Such an abort is taken out only where ngspice names the stop time and
the time vector reaches it (tests/test_session.py holds a case at ss). Any other abort is an error.

3 Searches
==========

3.1 Nominal delay and G
-----------------------

The generous skew G starts at 100 ps plus the data ramp of a 160 ps slew (or the grid's slowest,
where slower) plus half the clock ramp, and is doubled until doubling moves t0 by less than
0.05 ps, at most four times. The start does not follow the grid, so the CI sample grid of ff and
ss, which stops at 40 ps, finds the same G as the full run. Every run at s = h = G must pass, and
a late or not captured run there is an error, so t0 never comes from an output that crossed 50%
more than once. t0 and G are found once for each contour and clock slew and shared by its
searches.

The rising data edge of DFFHQNx2_ASAP7_75t_R at ss never meets that rule. Its t0 falls by 0.09 to
0.11 ps at every doubling from 325 ps to 10.4 ns (data 40 or 160 ps, clock 40 ps), and the tight
reference of section 8 shows the same fall (0.098 ps and 0.108 ps over the first two doublings).
The fall follows the time for which the data has been stable before the clock edge, because
moving the whole bench 3 ns later left t0 unchanged to 0.001 ps, so the master latch keeps
relaxing long after the data edge. The independent hold moves further than t0. At 40/40 ps it
was 21.868 ps at G = 325 ps, 21.373 ps at 1300 ps and 21.064 ps at 5200 ps, while s_ind rose from
16.382 to 16.521 ps. These probes ran on single cores, and their scripts are not kept.

Where G is not found after the fourth doubling, every slew pair of that contour and clock slew is
measured twice, at the first G and at the last, each with its own t0, and the greater setup and
the greater hold of the two are written. The written values then hold for data stable anywhere
between the two skews. The results keep both measurements with the trail of (G, t0), and the gate
of section 10 checks that each entry follows its trail and writes the greater values. No contour
is traced from such an entry. In the full run default-20261221T063229Z the rule failed for the
rising edge at ss at every clock slew, with a last move of 0.085 to 0.108 ps. Over its range the
hold fell by up to 1.45 ps (data 160 ps, clock 40 ps) and s_ind rose by at most 0.29 ps, so the
written hold is the one at the first G and the written setup the one at the last.

3.2 Bracketed search
--------------------

The independent values and the diagonal margin are found to 0.05 ps by a bracketed search that
confirms its bracket first, widens it at most four times by doubling its width, and stops at 24
runs. Each step aims at the skew where the delay meets (1 + f) t0, using the delays of passing and
late runs only. Near the boundary the latch resolves from close to its metastable point, and the
delay grows with the logarithm of the skew left over it, d = c - tau ln(s - s_m). Where the three
measured delays nearest the bracket include a late one, fall with the skew and do so faster on
its lower side, the step fits this curve through them. Otherwise it takes inverse interpolation
through the delays on both sides of the boundary. Where the failing end was not captured and
carries no delay, the line through the two passing delays nearest the boundary meets the limit
below it, and the step is the midpoint between that bound and the passing end. The step halves
the bracket where none of these applies or two steps in a row have not halved it. An estimate
within one resolution of an end is replaced by a run at 0.9 resolution from that end, so that
the next outcome closes the bracket.

The diagonal point lies at equal margins m over s_ind and h_ind. A pulse whose 50%-to-50% width
s + h is at most half its ramp never reaches 50% and is decided as not captured without a run, so
the search on m starts at max(0, (w_data/2 - s_ind - h_ind)/2) as its known failing end. At 160 ps
data slew this width floor puts the diagonal point 33 to 40 ps above both independent values for
the rising contour and 50 to 59 ps above them for the falling contour at tt. Each contour is
traced with both data edges at the same slew, and the written point is checked only for such
pulses, so it fails for a data pulse whose trailing edge is much slower than its leading edge,
because STA looks up the hold at the trailing edge's transition.

3.3 Seeds
---------

Each search starts from a predicted value, which it runs first. The end on the other side of that
run's outcome is run next, the lower end after a pass and the upper end after a failure, so a good
prediction starts from half its bracket. The prediction comes from a prior, in the order of the
table below. A seeded bracket that still does not hold after its widenings is searched again from
the unseeded bracket (-20 to 40 ps, or 2 ps of margin above the known failing end) within the same
24 runs.

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - source
     - prior
     - half width
   * - committed
     - the same slew pair in configs/seeds.json, which `utcorr seeds` writes from a full run
     - 0.15 ps
   * - corner
     - the same slew pair at a corner measured earlier in the same run, scaled by the ratio of
       the two t0
     - 2 ps
   * - grid
     - the bilinear value of the written tables, for centres and gate pairs
     - 1.5 ps
   * - neighbour
     - the values found at the lower data slews of the same contour and clock slew, extrapolated
       linearly in data slew
     - 3 ps

After the first data slew of a clock slew, a prior is moved by the offset that the latest found
value showed against its own prior, and a diagonal margin by their ratio where both exceed 1 ps,
because the margins of two corners differ by a share of the margin. The half width then becomes
twice the error of the latest prediction, at least 0.15 ps and at most the source's width. The
CI sample seeds tt from the last full run and ff and ss from tt of the same run. No prior is
taken from the other data edge, because the two edges of one slew pair share no value to seed
from (at tt their s_ind differ by 7 to 18 ps with no common trend).

A seed only chooses where to look. Every bracket is confirmed by simulation, and a value lies
within 0.05 ps of the boundary whatever the seed. To show that on the sample, the CI run searches
every slew pair at ff again by plain bisection in a bench of its own, from -20 to 40 ps (0 to
60 ps of margin on the diagonal, which is placed on the seeded s_ind and h_ind), halving every
bracket with no seed and no secant step. Both methods count runs and cache hits together, t0 and
G runs are counted in neither, and every pair of values must lie within 0.05 ps or the gate of
section 10 fails. The table below gives the figures of CI run ci-20261221T070000Z, two workers on
two cores, where tt took the seeds of run default-20261221T063229Z.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - runs a search at tt, committed seeds (216 searches)
     - 3.03
   * - runs a search at ff and ss, seeded from tt (108 searches)
     - 5.32
   * - runs a search over the whole sample, with the 27 searches at the first G of ss
     - 3.87, at most 8
   * - runs a search at ff, seeded and plain bisection (54 searches each)
     - 5.33 and 12.67, ratio 0.421
   * - greatest difference between a seeded and a plain value at ff
     - 0.041 ps (falling data, 40/40 ps, h_ind)

The first landing's searches, seeded from the neighbouring slew pair with a 3 ps half width and
started from -20 to 40 ps at the first data slew of every clock slew, took 7.69 runs a search at
tt (run ci-20261221T053624Z).

4 Delay, capacitance and leakage
================================

4.1 Flip-flops
--------------

Delay tables use the seven transitions 5 to 320 ps and seven loads doubling from the D pin's own
capacitance. The centre of every grid cell is run directly, and where it differs from the bilinear
value by more than 2.5% the midpoints of that cell's intervals are added, at most twice.

Pin capacitance is the charge drawn by the pin's source over one 40 ps ramp and 200 ps after it,
divided by VDD. The falling clock is measured after a rising one.

Leakage is the supply power in each of the eight static states of the reference pin, D and QN,
solved at DC on a netlist of the cell in which each net's parasitic resistor network is merged
into one node and every capacitor is dropped. The stored value is set by forcing the storage node
of the latch that holds at that clock level through a resistor, which a DC sweep of its control
voltage then raises from 1 ohm to 1e15 ohm in steps of 0.1 decade, each step starting from the
previous solution. cells.toml names the node of each flip-flop and clock level (for
DFFHQNx2_ASAP7_75t_R the slave node N_10 with the clock low and the master node N_8 with it high,
for the falling-edge DFFLQNx1_ASAP7_75t_L the reverse) and its level for a stored one. A state is
accepted only when the sum of all source currents at the last step is within 2 pA of zero and QN
holds its value within the glitch bound, and an error names any other state. The cell's
cell_leakage_power is the mean of the eight states.

At ss Newton fails on the first point of state !CLK & D & !QN, and ngspice falls back to dynamic
gmin stepping. It then warns of a singular matrix at the thermal node of a BSIM-CMG device
(self-heating is off in every model card of the kit) and completes. That warning is dropped only
for a node whose name ends in #t and only when the completion note follows, and every other
warning still stops the run. The state then closes to -0.25 pA. Source stepping instead of gmin
stepping converged without the warning but left a closure error of -21 pA in another state, so
it was not taken.

The extracted netlist's own operating point, used before, missed that sum by 15 to 19 pA with the
clock low and read about 5% high. The sum scatters by about 2 pA from one solve to the next, so
the bound sits close to ngspice's own noise. With KLU one state of DFFASRHQNx1_ASAP7_75t_R at tt
was refused at -2.38 pA, and with the sparse solver three of its states at ss, neither of which
the CI sample runs. One state (!CLK & !D & QN of DFFHQNx2_ASAP7_75t_R at tt) is compared with a
6 ns transient of the extracted netlist whose store pulse writes it (tests/test_leakage.py). The
supply charge over 3 to 6 ns gives 203.3 pW against 198.0 pW at DC. Its mean settles by about
4 ns, while the current at a single time point still rings on the parasitic network.

4.2 Combinational cells
-----------------------

INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R, NOR2xp33_ASAP7_75t_R and XOR2xp5_ASAP7_75t_R are
measured at every corner with the same ramps and thresholds. An input pin that Y follows with one
sense has one combinational timing arc to Y, with the other inputs at the levels that let Y follow
the pin (B high for A of NAND2xp5_ASAP7_75t_R, B low for A of NOR2xp33_ASAP7_75t_R). Where several
side states do so, each is run and the slowest is kept at every table point. A pin of both senses
has one arc for each side state, measured in that state alone and written under its when and
sdf_cond. The arcs of XOR2xp5_ASAP7_75t_R are given in the table below, those of B taking A as
their side pin in the same way.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - arc
     - when
     - sdf_cond
     - timing_sense
   * - A to Y, B low
     - !B
     - B == 1'b0
     - positive_unate
   * - A to Y, B high
     - B
     - B == 1'b1
     - negative_unate

The shipped library writes the same conditions as ~B and B. An sdf_cond is written here as an
equality with a constant, because Icarus 13 cannot parse ~ or ! in an SDF COND and stops reading
the file there, while OpenSTA matches either form against the COND text. The Liberty writer takes
two arcs from one pin only when their whens are exclusive and together cover every side state in
which Y follows the pin, each when allows the same states as its sdf_cond, the sense is the one
the function gives in those states, and the side states measured are exactly those the when
allows. Any other set of arcs fails with the pin and the states named.

One run ramps the input, lets Y
settle to within 0.2% of VDD of its rail and ramps it back, and gives all four tables. The grid
starts on the same seven transitions and seven loads doubling from the pin's own capacitance, and
the 2.5% centre rule refines it. Every start grid missed that rule, by about 3% at the 240 ps
centre, and one pass met it (INVx1_ASAP7_75t_R at tt 7 by 7 to 10 by 11). Pin capacitance is the
charge over swing at a 40 ps ramp, in the first side state of the pin's first arc (the other
input low for XOR2xp5_ASAP7_75t_R), and leakage the supply power of every input state from a DC
solve, within 0.5 pA of closure. The three corners of INVx1_ASAP7_75t_R and NAND2xp5_ASAP7_75t_R
took 1837 runs and 2.09 minutes in CI run ci-20261221T070000Z.

The full grids of all four gates took 4030 runs and 18.4 minutes on two cores in CI run
ci-20261221T135510Z, XOR2xp5_ASAP7_75t_R alone 0.9 s a run, because its loads reach 61.6 fF and
a run lasts two settle times of 300 ps and 100 ps a femtofarad. CI therefore measures the gates
on a delay sample grid, the [combinational] table of configs/ci.toml: the full grid's transitions
up to 40 ps and its first four loads, with no centre and no refinement. The full run measures and
refines the whole grid. signoff's arcs and reference checks passed every gate on the sample grid
(CI run ci-20261221T150043Z) and on the main job's refined grids (run default-20261221T132721Z,
reports/full-signoff.txt).

The cells go into utcorr_comb_CORNER.lib with the header of their own shipped libraries
(asap7sc7p5t_INVBUF_RVT and asap7sc7p5t_SIMPLE_RVT of the corner), which must agree in every value
that the file carries. The operating conditions take the corner's own name, because the SIMPLE
library at ff names the same process, voltage and temperature FF_0.77_0 where the others say
PVT_0P77V_0C. signoff/utcorr.toml judges them with the flip-flop at every corner, and the
independent configuration holds the flip-flop alone.

5 Constraint tables between grid points
=======================================

Constraint tables start on the 3 by 3 slew grid. At the centre of each grid cell the independent
values and the diagonal point are measured directly for both contours, and each written value
(s_ind and h_ind of the independent library, the setup and hold of the diagonal point in the
contour library) is compared with the bilinear value of its table. Where one misses by more than
the larger of 2.5% and 1 ps, the midpoints of that cell's data and clock intervals are added to
the grid, measured, and the centres of the new grid checked again. A centre that has become a
grid point is taken as measured. The loop is the one that refines the delay grid and runs at most
twice, once in CI. The cells that would take a further pass are printed and reported.

The gate then measures the fixed slew pairs of the configuration, which are never used for
refinement. Each lies at one third of a grid interval (20, 30, 80 or 120 ps), where no midpoint of
a refinement can fall. Every written constraint there must lie within the larger of 5% and 2 ps
of the direct value. A pair on a written index, outside the grid or not measured for both
contours fails the gate, and `utcorr gate` and the CI step fail with it.

Every corner has its own grid in the configuration ([constraint_grid.CORNER]), with the run that
found it. The main job refines each from its start grid, and its refined grids are written back
into both configurations. The table below gives the grids of run default-20261221T063229Z.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - corner
     - start grid and worst centre (ps)
     - after the first pass
     - after the second pass
   * - tt
     - 5 by 5 of 10, 25, 40, 100 and 160 ps (run default-20261220T222013Z), 1.018
     - data 70 and clock 130 ps added, 0.832
     - not needed
   * - ff
     - 3 by 3 of 10, 40 and 160 ps, 1.652
     - 5 by 5 of 10, 25, 40, 100 and 160 ps, 0.768
     - not needed
   * - ss
     - 3 by 3 of 10, 40 and 160 ps, 3.513
     - 5 by 5 as at ff, 2.157
     - data 70 ps and clock 17.5, 32.5, 70 and 130 ps added, 0.725

The tt grid moved from the 0.992 ps of an earlier run to 1.018 ps because the seeded searches
end their brackets elsewhere within 0.05 ps. The CI sample measures no centres, which would cost
about 700 runs at tt, and its log says so. It uses the main job's tt grid, and at ff and ss the
fixed sample grid of 10, 25 and 40 ps on both axes with the gate pairs (20, 30) and (30, 20) ps.
Its log states that their 100 and 160 ps slews are left to the main job. The off-grid gate runs
at every corner in both. In the main job the worst written constraint at the gate pairs missed
by 0.595 ps at tt (run default-20261221T043659Z).
The table below gives the gate pairs of the main job at every corner and of the CI sample at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - data slew (ps)
     - clock slew (ps)
   * - 20
     - 80
   * - 80
     - 20
   * - 30
     - 30
   * - 120
     - 120

6 Traced contours and their replay
==================================

6.1 Trace
---------

The contour of one data edge and slew pair is traced in two arms, with t0, G, s_ind, h_ind and
the diagonal point of that slew pair's grid entry. The arms meet at the first point, whose setup
is s_ind + 0.5 ps and whose hold is searched. The setup arm sweeps the setup from there to G and
searches the least passing hold at each setup. The hold arm sweeps the hold from the first point's
hold to G and searches the least passing setup at each hold. Each search runs to 0.05 ps. The
anchors (G, h_ind) and (s_ind, G) end the two arms and are not searched again.

Each arm takes eight steps, spaced evenly in the logarithm of the distance from its start, so that
the points lie close where the contour bends and spread toward G, where it flattens. The diagonal
point's setup is swept on the setup arm as well. The interval whose monotone cubic (PCHIP) deviates
most from its chord at its middle is then halved, until every such deviation is within 0.5 ps or
the arm holds 16 points. Each search starts from a bracket centred on the cubic through the
points measured so far, confirmed by its first two runs before use.

6.2 Shape
---------

A contour is monotone when no two of its measured points show a rise, a point whose setup and
hold both exceed another point's by more than 0.05 ps. The measured points are both arms, both
anchors and the true holds found at the unseen setups. A rise in one skew alone, as on a flat
tail where a search returns the passing end of its bracket, is not counted, and the size of a
rise is the lesser of its two excesses. Points of a rise within 0.05 ps of that slack (0.05 to
0.10 ps) are searched again to 0.01 ps inside their own brackets before the shape is judged.

The report gives every contour's greatest rise with its two points, its deepest dip under an
anchor and its overshoot over each anchor. The overshoot of the hold over h_ind is the greatest
hold above h_ind on the setup arm past the first setup at which the arm comes within 0.05 ps of
h_ind, and zero where the arm reaches h_ind only at its anchor. Before that setup the excess is the
contour's own margin. The overshoot of the setup over s_ind is taken the same way on the hold arm.
It measures by how much the independent value is optimistic with the other skew relaxed.

A contour that is not monotone is a property of the cell. It stands on signoff/pending by name
(contour:CELL/CORNER/EDGE/dD/cC) with its greatest rise, and the contour gate fails when such a
contour is not listed, or a listed one is monotone. Where a dip under an anchor is deeper than
0.05 ps, one batch run at the dip's setup and half its depth under h_ind (or at the dip's hold
and half its depth under s_ind) must pass.

6.3 Replay and the written point
--------------------------------

The setup arm's intervals, its anchor included, are cut into four groups in sweep order, and each
group gives one unseen setup at the middle of its interval whose holds differ most. At each
unseen setup s* the hold h* is read from the cubic. A deck is written afresh from the constraint
template and run by a separate ngspice batch process at (s*, h* + 2 ps), which must pass, and at
(s*, h* - 2 ps), which must fail, both judged by ngspice's own .meas. The true hold at s* is then
found to 0.01 ps by a search in the session, and the error is h* minus the true hold, at most
2 ps. At the unseen setup between the swept holds that differ most, the true hold is searched
again in the batch deck to 0.1 ps, from a bracket about h*, and must lie within 0.2 ps of the
session's.

A written setup S and hold H promise that every pair with s >= S and h >= H passes. On the setup
arm, the greatest hold needed at a setup s >= S is compared with H, and on the hold arm the
greatest setup needed at a hold h >= H with S. A value more than 0.05 ps over its bound fails,
and otherwise one batch run at the bound, at (s, H) or (S, h), must pass.

A contour whose replay, batch true hold, dip run or written point misses fails its arc. Its setup
and hold tables are left out of the written contour library, and the library's comment names
them with the reasons and the worst replay error. The results file refuses a contour whose
anchors or point differ from the constraint entry that the library writes.

6.4 Gate and results at tt
--------------------------

The gate judges every stored record again from its measured values: the shape, h*, each error,
the overshoots, the place of every batch run and the batch deck's true hold. A record whose
brackets, arms, limit, unseen setups or batch runs disagree with its own values is refused. The
records must also cover the configured slew pairs and both edges exactly once.

CI traces both data edges at tt with 40 ps data and clock slews, and `utcorr gate --only contour`
fails CI when a contour misses. The main job traces all nine slew pairs at tt. The table below
gives each contour's setup arm points, greatest rise and worst replay error from run
default-20261221T063229Z (reports/full-tt.txt), which read its traces from the cache of run
default-20261221T061904Z. Its hold arms held 7 points each. The worst replay error over the 72
unseen points was +1.542 ps (rising data, 160/160 ps), where the true hold at s* = 79.7 ps lies
1.45 ps under h_ind between two swept setups 10 ps apart, a dip that the cubic of the swept points
cannot show. The batch deck's true holds lay -0.007 to +0.055 ps from the session's. Every written
point held over its span, the greatest excess being 0.000 ps at the written point itself, each
confirmed by its batch run. The greatest overshoot of the hold over h_ind was +0.337 ps (rising
data, 40/40 ps, at s_ind + 28 ps), and of the setup over s_ind +0.040 ps. The runs a searched
point, counting cache hits, were 4.00 to 6.83.

Fifteen of the 18 contours were not monotone, and each stands on signoff/pending. The falling
contours rise on the hold arm, where a hold of 20 to 140 ps needs 0.05 to 0.66 ps less setup than
s_ind, which is measured at h = G. The rising contours at a 10 or 40 ps data slew fall under h_ind
after the knee and rise back to it, by up to 5.607 ps at 10/160 ps. Against the earlier run
default-20261221T053049Z, whose anchors lay up to 0.05 ps elsewhere, the rising contour at
160/10 ps now rises by 0.064 ps from its hold arm to the anchor and the falling contour at
160/40 ps, which rose by 0.053 ps, is monotone. Both figures are within a resolution of the
monotone bound. At 40/40 ps falling, the hold arm's rise was also seen with the tight reference of
section 8. In a probe at holds of 67 ps, 99 ps and G, with the anchors of a contour traced in a
cold build, the reference's setup at 67 ps lay 0.077 ps under its setup at the other two, against
0.074 ps with the adopted setting, so the rise is not an artefact of the adopted setting. Rises
under about 0.1 ps are within the transient setting's own limit on s_ind against that reference
(0.097 ps). Contours at ff and ss are not traced yet and stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - slews, data / clock (ps)
     - rise setup arm points
     - rise greatest rise (ps)
     - rise worst error (ps)
     - fall setup arm points
     - fall greatest rise (ps)
     - fall worst error (ps)
   * - 10 / 10
     - 9
     - 0.051
     - +0.094
     - 11
     - 0.661
     - +0.184
   * - 10 / 40
     - 8
     - 1.642
     - -0.139
     - 10
     - 0.584
     - -0.076
   * - 10 / 160
     - 8
     - 5.607
     - +0.055
     - 11
     - 0.433
     - +0.088
   * - 40 / 10
     - 9
     - 0.221
     - +0.036
     - 11
     - 0.101
     - +0.060
   * - 40 / 40
     - 9
     - 0.492
     - +0.318
     - 11
     - 0.115
     - -0.068
   * - 40 / 160
     - 8
     - 4.839
     - +0.021
     - 12
     - 0.091
     - -0.076
   * - 160 / 10
     - 14
     - 0.064
     - +0.154
     - 15
     - none
     - +0.085
   * - 160 / 40
     - 13
     - 0.204
     - +0.231
     - 16
     - none
     - +0.104
   * - 160 / 160
     - 12
     - 1.569
     - +1.542
     - 14
     - none
     - -0.125

7 Comparison with the shipped tables
====================================

signoff compares the independent library with the kit's tables and writes each entry to
models/reference.CORNER.csv. The report reads that file and signoff's report.json and draws two
histograms a corner (reports/reference_CORNER_constraints.png and
reports/reference_CORNER_delay_slew.png). The constraint errors are drawn in ps, own value minus
the kit's, because the kit's constraints pass through zero and a percentage is undefined at some
entries. The median in percent is signoff's own kit_median_error_CORNER_constraints_pct, held to
25% by a goal at every corner. Delay and slew errors are drawn against the kit's tables and, from
signoff's arc items, against signoff's own ngspice runs. The table below gives the figures of CI
run ci-20261221T070000Z and, from reports/full-signoff.txt, of the main job's libraries (run
default-20261221T132721Z), which hold the refined grids.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - corner
     - constraint median, CI sample
     - constraint median, main job
     - delay and slew median, CI sample
   * - tt
     - 14.73%, 1.457 ps over 144 entries
     - 14.70%
     - 4.30%
   * - ff
     - 23.33%, 0.856 ps over 36 entries
     - 24.80%
     - 3.06%
   * - ss
     - 8.92%, 0.955 ps over 36 entries
     - 9.09%
     - 6.36%

At ff the kit's constraints are the smallest of the three corners, so the median lies within
1.7 percentage points of its 25% bound in the CI sample and 0.2 in the main job although the median error is under 1 ps. A uniform shift
of a few tenths of a picosecond would carry it over, and signoff would then fail the goal.

8 Transient settings
====================

Every deck template names its direct solver and any tolerance in an .options line, and the tran
command names the largest step. The settings are chosen against a tight reference: ngspice's
sparse solver with trtol = 1 and a largest step of 0.25 ps, on the first landing's placement of
the reference edge and from the operating point with the data at its old value. A largest step of
0.125 ps moved its t0 by at most 0.0024 ps. `utcorr transient` measures a fixed study set with
the reference and each candidate: t0 of both data edges at clock slews of 10, 40 and 160 ps, and
s_ind and h_ind of both edges at the slew pairs 40/40, 10/160, 160/10 and 160/160 ps, each
searched to 0.01 ps. The set holds the negative setup of the falling edge at data 10 ps and clock
160 ps (s_ind -29.0 ps). A candidate is adopted when its worst differences from the reference
lie within t0 0.080 ps, s_ind 0.097 ps and h_ind 0.174 ps, the planning study's figures of the
sparse solver at 2 ps plus the 0.05 ps resolution, and none of its runs aborts. The cheapest such
candidate, by CPU seconds a run in the same study, is used. The limits are fixed, so that
successive changes cannot drift from the reference.

The table below gives the candidates of run transient-20261221T043617Z (reports/transient.txt,
with every value of every setting).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - setting
     - s a run
     - worst t0 (ps)
     - worst s_ind (ps)
     - worst h_ind (ps)
     - verdict
   * - sparse, 2 ps, first landing's timeline
     - 1.019
     - 0.030
     - 0.302
     - 0.115
     - refused (s_ind)
   * - KLU, 2 ps, first landing's timeline
     - 0.317
     - 0.030
     - 0.302
     - 0.115
     - refused (s_ind)
   * - KLU, 2 ps, settled start
     - 0.313
     - 0.030
     - 0.068
     - 0.115
     - passes
   * - KLU, trtol 1, 5 ps, settled start
     - 0.183
     - 0.209
     - 0.314
     - 0.417
     - refused, 2 aborted runs
   * - KLU, trtol 1, 10 ps, settled start
     - 0.149
     - 0.852
     - 1.695
     - 1.957
     - refused, 6 aborted runs
   * - KLU, 2 ps, earliest ramp, first store pulse
     - 0.247
     - 0.030
     - 0.068
     - 0.115
     - passes
   * - KLU, 2 ps, short timeline
     - 0.234
     - 0.030
     - 0.068
     - 0.115
     - passes, adopted

KLU with the short timeline is the engine's setting, in every constraint, delay and capacitance
deck and in the batch deck. The leakage bench keeps the sparse solver, because with KLU one state
of DFFASRHQNx1_ASAP7_75t_R closed to -2.38 pA against the 2 pA bound.

The first landing's rule took the sparse solver's bracket ends as the truth and refused KLU on 5
of 108 ends (reports/solver.txt, run ci-20261220T171808Z). Each is a fail end of the rising data
edge that KLU passes. The reference is late at four of them and passes at the fifth (rise d40
c40), so the flips are the scatter of any 2 ps setting within 0.07 ps of the boundary. Each
stays a strict expected failure in tests/test_solver.py and a tests:solver_klu row of
signoff/pending, with the reference's outcome.

9 Result cache
==============

Every run's result is stored in build/cache.sqlite under a SHA-256 key of the deck text, the
content of every included file (netlist cut, model file, OSDI library), the version lines of the
loaded libngspice, the simulator options, MEASURES_VERSION and the stimulus. Included paths are
replaced by their content hashes before the deck text is hashed, so a run in one worker's folder
is found again from any other. MEASURES_VERSION is raised whenever the pass rule or a measure
changes, and a test holds the fingerprint of that code.

A result read back from the cache is a cache hit, not a run. Hits are counted and reported apart
from ngspice runs, feed a search's interpolation like a run, and count only against the bound of
48 probes a search, never against its 24 runs. A second run on a warm cache simulates nothing and
says so.

10 Checks
=========

The independent setup of one slew pair is found again at every corner by a plain ngspice batch
deck, written from the same template apart from the search's session and judged by ngspice's own
.meas: it must pass at s_ind + 0.5 ps and fail at s_ind - 0.5 ps. signoff judges both written
libraries at every corner, and its reference check gives kit_median_error_CORNER_constraints_pct
for the independent library.

`utcorr gate --only searches` judges every constraint entry against its own trail of G and t0.
An entry must record the rule as its trail gives it and sit at the G that the rule picks, and
where G is not found it must hold both measurements of its range and write the greater values.
It also fails any seeded value at the comparison corner that lies 0.05 ps or more from its plain
bisection. Both failures name the entry, and CI fails with them.

11 SDF and Verilog views
========================

11.1 Harness and SDF
--------------------

The harness design (designs/harness.toml, written out as designs/harness.v by `utcorr harness`)
holds one instance of each characterised cell with a stated transition on every input and a load
on every output. The instances of the CI sample are listed below. Each value lies strictly
between two points of every table it is looked up in at every corner, so every SDF value is
interpolated in both axes, and `utcorr write` fails where one does not. The gate transitions
avoid 15, 25, 30 and 35 ps, which a refinement of the delay grid can add.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - instance
     - cell
     - input transitions (ps)
     - output load (fF)
   * - u_dffhqnx2
     - DFFHQNx2_ASAP7_75t_R
     - CLK 33, D 20
     - QN 3.0
   * - u_invx1
     - INVx1_ASAP7_75t_R
     - A 23
     - Y 1.5
   * - u_nand2xp5
     - NAND2xp5_ASAP7_75t_R
     - A 27, B 17
     - Y 1.5
   * - u_nor2xp33
     - NOR2xp33_ASAP7_75t_R
     - A 33, B 23
     - Y 1.3
   * - u_xor2xp5
     - XOR2xp5_ASAP7_75t_R
     - A 37, B 27
     - Y 1.7

`utcorr write` writes build/sdf/harness_contour.sdf and build/sdf/harness_independent.sdf with
TIMESCALE 1ps and values to 1 fs. Every value is a triple whose positions hold ff, tt and ss,
which the header states as VOLTAGE 0.77:0.70:0.63 and TEMPERATURE 0:25:100. Values are looked up
with the project's table lookup (bilinear inside the grid, linear from the last interval outside
it) in the tables of the stored results that the Liberty writer writes, and edges come from
cells.toml, so neither is read back from a written Liberty. A clocked output has an
edge-sensitive IOPATH such as (IOPATH (posedge CLK) QN (rise) (fall)), and a gate input a plain
IOPATH. A gate arc under a when has its IOPATH inside a COND of its sdf_cond, such as
(COND B == 1'b0 (IOPATH A Y (rise) (fall))). Each constrained pin has one SETUPHOLD a data edge, whose setup and hold come from
different contours as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - check
     - setup from
     - hold from
   * - SETUPHOLD (posedge D) (posedge CLK)
     - setup_rising rise_constraint, the contour capturing a one
     - hold_rising rise_constraint, the contour capturing a zero
   * - SETUPHOLD (negedge D) (posedge CLK)
     - setup_rising fall_constraint, the contour capturing a zero
     - hold_rising fall_constraint, the contour capturing a one

The positions of a triple are corners, not a numeric order. The independent hold of a rising
data edge in run ci-20261221T101530Z reads (-2.259:-2.956:-4.338), its min above its max, because
the hold grows more negative from ff to ss. A data edge whose setup or hold table is left out of
the library at any corner, because its contour misses a gate, gets no check in SDF or Verilog,
and the writer and the comparison print a note naming it.

11.2 Verilog models
-------------------

Each cell has a model in build/verilog/contour and build/verilog/independent. A flip-flop's state
is clocked in an always block on the catalogue's edge of delayed_CLK and takes delayed_D, and a
notifier block sets it to x. The specify block declares specparams named after their Liberty
entries (tpd_CLK_QN_rise, tsetup_D_rise, thold_D_fall and so on), holding tt values at the input
transition and load of the configuration's [views] table (40 ps and 2 fF), which the model's
header states. The paths and checks are written as below.

.. code-block:: verilog

   (posedge CLK => (QN : D)) = (tpd_CLK_QN_rise, tpd_CLK_QN_fall);
   $setuphold(posedge CLK, posedge D, tsetup_D_rise, thold_D_rise, notifier, , ,
              delayed_CLK, delayed_D);

$setuphold is used because IEEE 1364 allows negative limits only there, and the delayed signals
let a simulator that honours them capture with a negative setup or hold what the cell captures.
A gate's function is a continuous assignment through a buffer, with one path an input. An arc
under a when is a state-dependent path whose condition is the arc's sdf_cond and whose specparams
carry the side state as a suffix.

.. code-block:: verilog

   if (B == 1'b0) (A => Y) = (tpd_A_Y_rise_B0, tpd_A_Y_fall_B0);

signoff's logic check simulates the contour models against the transistors ([library] verilog).

11.3 View comparison
--------------------

`utcorr views` reads every written Liberty with liberty-parser, each SDF with sdf-timing and each
model with the project's own reader, which accepts exactly the lines that the model writer emits
and names any other line. sdf-timing keys the entries of an instance by type and pins, so the two
SETUPHOLD checks of one pin would overwrite each other. The comparison therefore collects every
entry as the parser hands it to its cell table. It also names a two-value delay list fast and
slow, which are read as rise and fall. sdf-timing keeps one condition for the whole file, so each
COND is read from the file text, where it must hold exactly one condition and one IOPATH, and is
taken off before the parser sees the IOPATH.

Every SDF IOPATH and SETUPHOLD and every specparam is traced to its Liberty table by cell, pin,
related pin, timing type, edge, sdf_cond and corner, and looked up again at the harness
instance's transitions and load, or at the model's reference. A COND or an `if` of a gate arc is
accepted only when it is the Liberty sdf_cond of the arc whose table gives its values. The
comparison fails on any of the following,
and each message names the cell, pin, arc and both values:

* a difference of more than 0.01 ps;
* a triple in another corner order, which the message names (for example SS:TT:FF);
* an edge, or a reference event, that is not the Liberty related pin's edge or the catalogue's
  reference edge, such as a $setuphold with reference and data swapped;
* a constraint group's timing type or an ff group's clocked_on that differs from cells.toml;
* a missing or extra entry or specparam, a missing delayed signal, or a state not clocked from
  the delayed reference or not taking the delayed data;
* a COND or `if` that names no Liberty sdf_cond of its pin pair, a conditional arc written
  without one, or values that belong to another condition's arc, which the message names as
  swapped;
* a COND around a check, a condition of a $setuphold event, or a CONDELSE;
* a missing, unreadable or garbled file.

11.4 Tool reads
---------------

`utcorr reads` reads each corner's Liberty of each variant, with the combinational library, the
harness netlist and that variant's SDF into OpenSTA (sta/read_views.tcl: read_liberty,
read_verilog, link_design, read_sdf). Any warning or error fails, and report_annotated_delay and
report_annotated_check must show every cell arc and setup and hold check annotated. Icarus
(iverilog -gspecify) compiles every model with the harness and a generated testbench, which
annotates the SDF and drives each delay arc in turn, at -T min, typ and max. Each output arrival
after its input edge must equal the written IOPATH value of that triple position within 1 fs.
A gate arc under a when is driven in its own side state, and OpenSTA lists it with its sdf_cond.

Icarus 13 prints two warnings on these models, which the CI log and the sample report quote.

* "Timing checks are not supported. Delayed reference and data signals become copies of the
  original reference and data signals." (compile, once a $setuphold)
* "SDF WARNING: TIMINGCHECK not supported." (run, once a TIMINGCHECK block)

Icarus therefore evaluates no setup or hold check and does not delay the reference and data
signals, so neither the limits nor their negative values are simulated here. Both are judged by
the view comparison alone, which fails a model whose state is not driven from the delayed
signals.

Icarus 13 parses a COND IOPATH and drops it, and says "SDF WARNING: COND not supported." only
when vvp is given -sdf-warn, which every run passes. It does evaluate the model's `if`
conditions, so the arcs of XOR2xp5_ASAP7_75t_R keep the specparams of their own side state. Their
arrivals are compared with those specparams, each COND line of the SDF must be named by one such
warning, and the reads print that the SDF values of these arcs are judged by OpenSTA and the
view comparison alone.

11.5 Faults
-----------

Each fault is a patch under tests/faults, applied by signoff to a copy of the project. Its build
writes every view again from the stored results (`utcorr write`), and its command is the view
comparison, which must fail and print the line that `says` names.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - fault
     - patch changes
     - caught by
   * - setup_swapped
     - the model writer emits $setuphold with reference and data swapped
     - the comparison on the D setup_rising and hold_rising arc
   * - sdf_triple_order
     - the SDF writer writes every triple max:typ:min
     - the comparison on each SETUPHOLD and IOPATH triple

12 Path correlation
===================

12.1 Design and mapping
-----------------------

The first pipeline (designs/pipeline3.v) holds three DFFHQNx2_ASAP7_75t_R registers in a chain.
The stage from R1 to R2 passes an inverter, a NAND2, the XOR2 and a NOR2, and the stage from R2
to R3 an inverter and a NAND2, so the two capturing registers fail at different periods. The
XOR2 is instanced, because abc otherwise builds it from NAND2 and NOR2 gates whose cone
reconverges from R1. The clock, the input delay and transition and the output load are stated
once in designs/pipeline3.toml, which the deck and sta/correlate.tcl both read. The table below
gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - figure
     - value
   * - long period, every interval a run does not shorten
     - 1000 ps
   * - clock transition
     - 20 ps
   * - input delay after each rising edge
     - 100 ps
   * - input transition
     - 20 ps
   * - load on y
     - 3 fF

Yosys maps the design with synth/map_path.tcl: dfflibmap on a written sequential library and
abc on the written combinational library. The registers keep their names through `rename -wire
-move-to-cell`. abc's default script ends in &nf, which stops with status B on these libraries,
so the gates are mapped by `strash; dch -f; map; topo`. The JSON netlist is written from the
Verilog read back, because write_verilog renames the cells that abc named privately. Every run
has a temporary folder of its own as TMPDIR, because abc names its merged cache of a Liberty file
without regard to its contents and would map a rewritten library from the old one. A mapped cell
that is not a characterised cell of both libraries, a missing register or a Yosys error fails.
`utcorr map` maps the design with both sequential variants and the combinational library of
every corner, and CI runs it.

12.2 OpenSTA timings
--------------------

sta/correlate.tcl times the mapped netlist with a 1000 ps clock and the stated constraints. For
both data edges of every register data pin it writes report_checks -format json of the worst
setup and hold paths, and, because the JSON of OpenSTA 3.1 has no rise or fall and four digits,
the edge, arrival and slew of every point from the path objects. The two are held against each
other pin by pin. Any warning or error of sta fails.

The STA minimum period of a path is its period less its setup slack divided by the share of the
period between launch and capture edges. Three timings are given for each capturing register.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - timing
     - setup and hold of the capturing register
   * - independent
     - the independent library (s_ind, h_ind)
   * - library point
     - the contour library (the diagonal point)
   * - own point
     - for each data edge, the setup that one ngspice search finds at the hold margin of that
       edge's trailing transition, written as SETUP and HOLD on the register in SDF and read
       with read_sdf on the contour library

The hold margin is the data arrival of the trailing edge's hold path less the clock arrival. The
own point's values are held against the setup and hold that the annotated reports use.

12.3 Failing period
-------------------

The JSON netlist becomes a deck in which every instance is the kit's extracted subcircuit of its
cell, run with the engine's setting (KLU, 2 ps). The clock is a PWL ramp source on every
register's clock pin, primary inputs change 100 ps after each rising edge, and y carries its
load. Each run's waves are written into its deck, because libngspice cuts a command near 1000
characters. A run whose step collapses to 2.5e-24 s on a source corner, as one of the pattern's
falling clock edges does at 15.69 ns with a 2 ps step, is run once more with a largest step 5%
shorter. Any other abort is an error.

For each capturing register the stimulus launches OpenSTA's worst setup path into it. A
breadth-first search over input vectors and register states in the zero-delay evaluation finds
the shortest sequence after which the launching register makes the path's launch edge, every
side input holds the value the path's arcs need, the capturing register holds its value through
the launch edge, and no side input depends on a register that changes at that edge. A path that
no sequence sensitises is refused with its name. A fixed-seed pattern of 16 further cycles at the
long period checks every register against the zero-delay evaluation.

Only the interval from the launch edge to the capture edge is shortened to T, with the clock high
for its first half. A run passes when the register takes the predicted value within (1 + f) of
its clock-to-output delay at the long period. The failing period, the largest failing T, is
bracketed about the library point's STA minimum period and halved to 0.5 ps in at most 15 runs.
The ngspice path delay is taken on the same transition at the long period, from the launch
clock's 50% to the data pin's 50%.

The data pin of a register reached 50% some time before the capture edge in its failing run. A
margin more than 2 ps over the largest setup of the three timings means that the failure was the
clock's high or low phase, which no timing here checks, so the report names such a register as
limited by the clock.

12.4 Report and gate
--------------------

`utcorr path` writes build/path/CORNER/correlation.json and the report lines, and `utcorr gate
--only path` judges them. Path delay within 10% of ngspice on every path is an accuracy gate. The
gate refuses a record of another run than the build's results, one that leaves out a register
OpenSTA timed, and one without the pattern check.

The failing period of the first register that its data limits is compared with a hand period
from the stored results: the clock-to-output of the launching register, each arc at its carried
input transition and load, and the independent setup of the capturing register at its
transitions. The whole period must agree within 10%, which catches a factor of 2 and leaves room
for the tables' delay error of about 5%. The failing period less the ngspice path delay must lie
within 2 ps of the hand setup, which catches a swapped data edge, because the two setups of R2
differ by about 10 ps.

12.5 Figures
------------

The table below gives the figures of the main job's run default-20261221T132721Z
(reports/full-path.txt). Path delay errors are OpenSTA against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - corner
     - R2 path delay error, failing period
     - R3 path delay error, failing period
     - R2 capture part against hand setup
     - limited by the clock
   * - tt
     - +5.69%, 122.062 ps
     - +4.40%, 99.705 ps
     - 9.540 against 9.905 ps
     - R3 (phases of 49.853 ps)
   * - ff
     - +4.09%, 80.031 ps
     - +4.17%, 69.713 ps
     - -0.702 against -0.548 ps
     - R3 (phases of 34.856 ps)
   * - ss
     - +5.06%, 191.690 ps
     - +4.10%, 155.441 ps
     - 19.080 against 18.910 ps
     - R3 (phases of 77.721 ps)

At every corner R2 is limited by its data and R3 by the clock's high or low phase. The own point
removes 2.1 to 9.5 ps of the library point's pessimism at R2, where its hold margins of 74 to
169 ps lie far past the knee of the contour, so its setups sit within 0.09 ps of the independent
library's at every corner and register.
