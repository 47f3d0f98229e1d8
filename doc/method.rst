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

Every transient solves its own operating point with the clock and data low, which holds a stored
zero. The data then ramps to its old value (50% at 40 ps), a store clock pulse (50% at 120 ps and
300 ps, 50 ps ramps) writes the old value, and no edge of the bench itself starts before 440 ps.
The reference edge of a constraint run lies at 440 ps + 20 ps + max(G + w_data/2, w_clock/2),
where w is the 0 to 100% ramp time. The start is the same for every bench and for the batch deck
of the cross-check, so both see the same clock history.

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
   * - operating point with data high
     - Found only by gmin stepping, eight times slower than a start with data low.

A run took 1.32 s on one core on average in CI run ci-20261220T120908Z and 3.12 s in run
ci-20261220T153116Z on a slower machine, against about 0.2 s from initial conditions in the probe
runs. This cost is counted in every stage's run and minute figures.

3 Searches
==========

The generous skew G starts at 100 ps plus the largest data ramp plus half the clock ramp and is
doubled until doubling moves t0 by less than 0.05 ps, at most four times. Every run at s = h = G
must pass, and a late or not captured run there is an error, so t0 never comes from an output
that crossed 50% more than once. t0 and G are found once for each contour and clock slew. The independent values are found to 0.05 ps by a bracketed
search that confirms its bracket first, widens it at most four times by doubling its width, uses
inverse interpolation on the measured delays where both ends carry one and halving otherwise, and
stops at 24 runs. The first data slew of a clock slew starts from the bracket -20 to 40 ps, and
each later one from its neighbour's value plus and minus 3 ps.

The diagonal point lies at equal margins m over s_ind and h_ind. A pulse whose 50%-to-50% width
s + h is at most half its ramp never reaches 50% and is decided as not captured without a run, so
the search on m starts at max(0, (w_data/2 - s_ind - h_ind)/2) as its known failing end. At 160 ps
data slew this width floor put the diagonal point 33 to 40 ps above both independent values for
the rising contour and 50 to 59 ps above them for the falling contour (CI sample runs
ci-20261220T120908Z and ci-20261220T153116Z, reports/ci-sample.txt).

4 Delay, capacitance and leakage
================================

Delay tables use the seven transitions 5 to 320 ps and seven loads doubling from the D pin's own
capacitance. The centre of every grid cell is run directly, and where it differs from the bilinear
value by more than 2.5% the midpoints of that cell's intervals are added, at most twice.

Pin capacitance is the charge drawn by the pin's source over one 40 ps ramp and 200 ps after it,
divided by VDD. The falling clock is measured after a rising one.

Leakage is the supply power at a DC operating point. ngspice's operating point holds a stored zero
while the clock is low and a stored one while it is high, for either data value. Only these four
states are written. The other four stand on the pending list. In probe runs, a transient to reach
them left the supply current far from DC (up to 13 nA after 300 ps, against 0.3 to 0.45 nA in the
kit's tables), a longer quiet interval stalled ngspice at femtosecond steps, an operating point
with the latch's loop nodes held by .ic did not converge with the clock low, and a .nodeset on the
same nodes either did not converge or settled the other value.

5 Result cache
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

6 Checks
========

The independent setup of one slew pair is found again by a plain ngspice batch deck, written from
the same template apart from the search's session and judged by ngspice's own .meas: it must pass
at s_ind + 0.5 ps and fail at s_ind - 0.5 ps. signoff judges both written libraries, and its
reference check gives kit_median_error_tt_constraints_pct for the independent library.
