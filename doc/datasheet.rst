.. =============================================================================
.. datasheet.rst
.. Metastability characterisation method and its limits
.. =============================================================================

stasync metastability characterisation
======================================

1. Design
---------

stasync simulates each flip-flop and latch in ngspice on the C-only extraction of the
kit layout that ``signoff extract`` writes, with the sky130 device models of
``libs.tech/combined``. For every cell and corner it measures the clock-to-Q
tables, the setup and hold tables and the input capacitances, fits the
resolution time constant tau and the window T0, and writes them to Liberty.
Every figure comes from the project's own runs. No table value is read from
the kits, whose Liberty files supply only units, thresholds, slew derate and
table indices.

Each deck loads the models once and loops inside one ngspice session. Every
finished run is cached by the SHA-256 of its deck, the files that it includes
and the ngspice version.

2. Cells and corners
--------------------

The cells and the Liberty corners built so far are listed below. All other
cells and corners of the requirements stand in ``signoff/pending``. Each cell
is one entry of ``stasync/cells.toml``, which gives its kind and capture edge,
its data pins with the pins held static while each is driven, the pins held
static in every deck, and the nodes of its master latch (for a latch, of
its own storage loop) in the extraction. The metastability decks drive D.
The sample cells, hd dfxtp_1 and hdll dfrtp_1, are characterised afresh in
every CI run. The others are characterised by
``make library``, and CI signs off their committed libraries.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Data pins, with the pins held while each is driven
     - Held in every deck
     - Master nodes in the extraction
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - D
     - none
     - a_466_413, a_634_159
   * - sky130_fd_sc_hd__dfrtp_1
     - tt_025C_1v80
     - D
     - RESET_B high
     - a_543_47, a_761_289
   * - sky130_fd_sc_hd__dfrtp_4
     - tt_025C_1v80
     - D
     - RESET_B high
     - a_543_47, a_761_289
   * - sky130_fd_sc_hd__sdfrtp_1
     - tt_025C_1v80
     - D (SCE low, SCD low), SCD (SCE high, D low), SCE (D low and SCD high,
       then D high and SCD low)
     - RESET_B high
     - a_1079_413, a_1245_303
   * - sky130_fd_sc_hd__dlxtp_1
     - tt_025C_1v80
     - D
     - none
     - a_560_47, a_713_21
   * - sky130_fd_sc_hdll__dfrtp_1
     - tt_025C_1v80
     - D
     - RESET_B high
     - m0, m1
   * - sky130_fd_sc_hdll__dfrtp_4
     - tt_025C_1v80
     - D
     - RESET_B high
     - m0, m1
   * - sky130_fd_sc_hdll__sdfrtp_1
     - tt_025C_1v80
     - D (SCE low, SCD low), SCD (SCE high, D low), SCE (D low and SCD high,
       then D high and SCD low)
     - RESET_B high
     - m0, m1

SCE selects the level captured. With D low and SCD high its rising edge
captures a 1, and with D high and SCD low a 0. Its setup and hold are found
under both sets, with the sense of each taken from the kit's next_state, and
each grid point writes the larger of the two values. A set under which a
pin does not decide the captured level is refused before any deck runs.

3. Timing tables
----------------

3.1 Clock-to-Q
~~~~~~~~~~~~~~

The ``rising_edge`` arc is measured on the kit cell's own 7 by 7 index. The
clock is a straight ramp whose time between the slew thresholds equals the
index times ``slew_derate_from_library``, and a measured slew is written
divided by the derate. One transient at each grid point stores 0, captures 1
and captures 0, so it gives ``cell_rise``, ``rise_transition``, ``cell_fall``
and ``fall_transition`` together.

3.2 Setup and hold
~~~~~~~~~~~~~~~~~~

A data time passes when Q ends at the captured level no more than 10% later
than its clock-to-Q with the data far from the edge. The passing end of the
bracket lies half the clock ramp, the data ramp and two clock-to-Q delays
from the clock edge. The setup reference puts the data edge twice that
distance ahead of the clock, and the hold reference moves the data only after
the run ends. Both bracket ends are judged against the reference like any
other time, so a cell already pushed out at the passing end fails. The output
is loaded with the third load of the clock-to-Q index.

Each value is bisected in ngspice to a 0.1 ps bracket, and the passing end
is written, so a written value lies at most 0.1 ps on the tight side of the
boundary that the deck finds. The data edges are behavioural ramps, which
put no breakpoint at the moving edge, and the bisection reaches ngspice as
an offset from the clock edge, so the six digits that ngspice substitutes
into commands lose nothing.

ngspice holds the truncation error of every capacitor's charge to trtol
times reltol times the larger of the charge and chgtol. The decks run the
trapezoidal rule with reltol 1e-5, trtol 7 and chgtol 1e-17 C, below the
charge on any node of these cells, so that the bound follows each node's
own charge. The step is capped at 1/200 of the run, at least 1 ps, which
only the quiet stretches reach. ngspice's default chgtol of 1e-14 C exceeds
those charges, so its bound is loose and the cap sets most steps. At trtol
7 and chgtol 1e-17 C the trapezoidal rule took 1346 time points in the hold
run counted below, against 1725 for gear.

The step's effect was measured by single cases of this deck, each bisected
to 0.05 ps within 10 ps of the sample's written value, at 63 points of the
three sample cells: both data edges of both kinds at the four corners and
the middle of each table, and falling data's hold at a slow clock slew.
Against gear at a fixed 1 ps cap, which a 0.5 ps cap moved by less than
0.05 ps at the first slow-clock point, the table below gives the largest
difference of each step.

.. list-table::
   :header-rows: 1

   * - Step
     - Points
     - Largest difference (ps)
     - Time points of one hold run
   * - Gear, default chgtol 1e-14 C, cap 1/800 of the run
     - 63
     - 4.26
     - 934
   * - Trapezoidal, trtol 7, chgtol 1e-17 C, cap 1/200 (the decks)
     - 63
     - 0.08
     - 1346
   * - Gear, trtol 1, chgtol 1e-17 C, cap 1/800 (the direct check)
     - 63
     - 0.08
     - 3486
   * - Gear, default chgtol 1e-14 C, fixed 1 ps cap
     - 63
     - reference
     - 9423

Gear at the default chgtol with a cap of 1/800 of the run put hd dfxtp_1's
falling-data hold at clock and data slews of 1.5 ns 4.26 ps early. The
decks' step and the direct check's differed by at most 0.04 ps at the same
points, and so did the direct check's and gear at trtol 0.5 and chgtol 1e-18
C. At the centre of the latch's last kit interval both data edges of
setup_falling lay within 0.04 ps of the 1 ps cap at the decks' step, and
0.43 and 0.51 ps from it at the default chgtol with a cap of 1/800 of the
run. The hold run counted is hd dfxtp_1's reference run at clock slew 1.25
ns and data slew 0.255 ns with falling data.

3.2.1 Index
^^^^^^^^^^^

Each arc starts on the kit's constraint index, whose grid points are
bisected first. Between them, STA's bilinear lookup is judged at the centre
of every interval and at the midpoint of each of its edges, where a boundary
curved evenly along either slew or twisted between both strays furthest from
it. A bend that is not even about the midpoint can stray further elsewhere,
and stands in ``signoff/pending``. The bound is the specification's, 5% of
the direct value or 2 ps, whichever is larger. A judging case brackets the
direct values whose bound holds the lookup and runs only the two ends, so it
needs three transients with its reference. The low end must fail and the
high end pass.

Where a point of an interval misses, an axis gains the interval's midpoint
where a judged edge midpoint on it misses. Where only the centre misses,
the midpoints of the interval's four edges are bracketed about the lookup
along their edge, 4 times the bound either side, and bisected, and the axis
whose edge points miss by the larger share gains the midpoint. The next
round brackets each new grid point about the lookup that the round before
judged there, 4 times the bound either side, bisects a point outside that
bracket in full, and judges the points of the new intervals. A verdict is
reused while the lookup it judged stays within 1e-18 s, and a point whose
lookup moved is judged again. There are at most four rounds. A point still
missing after the last round is bisected in full. An arc that still misses
is left out of the library with a comment that names its worst miss, and
stands in ``signoff/pending`` with its measured error.

The run of ``make library`` at commit 22acea9 refined arcs of every cell
and left no arc out. The table below gives the sample's arcs. Index is the
final index, index_1 by index_2. Checks counts the points between grid
points on both data edges, every one of which passed. Bisected counts those
with a direct value, the edge points of intervals whose centre alone missed,
and the last column gives the worst of them, the lookup less the direct
value against its bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Index
     - Checks
     - Bisected
     - Worst bisected (ps)
   * - hd dfxtp_1
     - setup_rising
     - 10 by 6
     - 298
     - 4
     - -1.88 against 2.00
   * - hd dfxtp_1
     - hold_rising
     - 9 by 8
     - 366
     - 4
     - +0.44 against 2.00
   * - hd dlxtp_1
     - setup_falling
     - 9 by 9
     - 416
     - 4
     - +1.12 against 2.16
   * - hd dlxtp_1
     - hold_falling
     - 8 by 9
     - 366
     - 0
     -
   * - hdll dfrtp_1
     - setup_rising
     - 9 by 6
     - 266
     - 4
     - -1.00 against 2.00
   * - hdll dfrtp_1
     - hold_rising
     - 9 by 6
     - 266
     - 4
     - +1.00 against 2.00

The sample's constraint decks took the transients and seconds below, one
job per cell and kind, beside the decks that they replace, gear at the
default chgtol with a cap of 1/800 of the run (commit e8d6e64). Each pair ran
side by side on the development host. hd dfxtp_1's new jobs ran in the
clean-clone run of ``.ci/run`` at commit 22acea9 on two cores while its old
jobs ran on two others, and ``make library`` held the last four. The other
two cells' old and new jobs, eight in all, ran at once on six cores.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transients, setup and hold
     - Transients replaced
     - Both jobs (s)
     - Both jobs replaced (s)
     - Ratio
   * - hd dfxtp_1
     - 3061 and 3592
     - 3062 and 3593
     - 2512
     - 2118
     - 1.19
   * - hd dlxtp_1
     - 3999 and 3482
     - 3479 and 4339
     - 2059
     - 1742
     - 1.18
   * - hdll dfrtp_1
     - 2709 and 2689
     - 2710 and 2380
     - 2399
     - 1805
     - 1.33

In the clean-clone run at commit 22acea9 the six jobs took 1122 and 1391 s
(hd dfxtp_1), 969 and 929 s (hd dlxtp_1) and 1051 and 1094 s (hdll
dfrtp_1), 6556 s in all.

3.2.2 Checks
^^^^^^^^^^^^

signoff compares constraints only roughly, so the project checks them
itself. A second simulation proves the written values at the second grid
point of each axis: each of the four values read back from the Liberty file
must pass and the same value 0.2 ps tighter must fail. A direct check judges
every written value of the sample again, read back from the Liberty file,
at every grid point, at the centre of the last interval of both axes, and at
the quarter points of the first and last intervals, a quarter and three
quarters along both slews. The characterisation judges centres and edge
midpoints alone, so the quarter points are new to the method. Each point
runs the two ends of the bracket of direct values whose bound holds the
written value, as the characterisation's judging cases do. The direct runs
take gear at trtol 1 and chgtol 1e-17 C with a cap of 1/800 of the run,
another rule at a finer step than the decks', so that neither a bias of the
decks' step nor a ringing of their rule moves the written value and its
judge alike.

Two further tests judge the step. Falling data's hold of hd dfxtp_1 and
hdll dfrtp_1 is judged like the direct check's points at four points each
between clock slews of 1.1 and 1.4 ns about a data slew of 0.255 ns, where
the boundary moves most with the step and the lookup bends along the clock
slew. At hd dfxtp_1's fastest hold, at falling data's hold at clock slew
1.25 ns and data slew 0.255 ns in both kits and at both data edges of the
latch's setup at the centre of its last kit interval, the decks' step and
the direct runs' step must agree within the 0.1 ps resolution, each
bisected to 0.025 ps.

The built tests of commit 995f658 on the sample libraries of the run of
``make library`` at commit 22acea9 held all 894 points of the direct check
within their bound, 300 of hd dfxtp_1, 342 of hd dlxtp_1 and 252 of hdll
dfrtp_1. The 8 slow-clock points lay within their bound as well, hd
dfxtp_1's written 6.19 ps at clock slew 1.25 ns within its bracket of 4.19
to 8.19 ps. The two steps agreed within 0.020 ps at the five step points.
The second simulation passed at each cell. The tests on the built models
took 10.4 minutes on six cores of the development host while a clean-clone
run of ``.ci/run`` held the other two.

3.3 Latch arcs
~~~~~~~~~~~~~~

The latch dlxtp_1 is open while GATE is high and stores as GATE falls. Its
``rising_edge`` arc times Q from GATE's opening edge with D already at the
new level, by the clock-to-Q deck of section 3.1. Its ``combinational`` arc
times Q from D with GATE held high, on the kit's own index of that arc, by
one transient at each grid point that moves D up and then down. Its
``setup_falling`` and ``hold_falling`` constraints of D to GATE use the
bisection of section 3.2. A setup run is timed from the data edge, because Q
follows D while the gate is open, and passes where Q ends at the captured
level and crosses half the supply no more than 10% later than the reference
D-to-Q delay. A hold run passes where Q ends at the captured level and moves
from it by no more than 10% of the supply after the gate falls.

signoff's run of ``signoff/stasync_hd_cells.toml`` on commit 2bf2ef1
simulated the latch's arcs again, each at one grid point and at one point
between grid points, and passed all 22 of its items (arcs 91 of 91 for the
library). The delays it compared are below, written value first.

.. list-table::
   :header-rows: 1

   * - Arc
     - Grid point (ps)
     - Between points (ps)
   * - GATE to Q, Q rising
     - 354.90 against 354.97
     - 326.29 against 326.97
   * - GATE to Q, Q falling
     - 362.26 against 362.39
     - 637.78 against 637.92
   * - D to Q, Q rising
     - 351.18 against 351.25
     - 328.43 against 328.73
   * - D to Q, Q falling
     - 750.75 against 757.95
     - 247.25 against 248.56

3.4 Capacitance
~~~~~~~~~~~~~~~

Each input pin is driven by its own source, with the clock and data low, and
its rise and fall capacitance is the charge through that source over each
edge divided by the supply. signoff compares it with its own simulation
within a factor of 1.35; no tighter bound is claimed.

4. Metastability
----------------

4.1 Balance point
~~~~~~~~~~~~~~~~~

A probe deck first gives the nominal clock-to-Q and the kick tau. With the
clock held high (a latch's gate low), ``.nodeset`` places the master loop on its balance point, a
charge of 2e-18 C is injected in each direction, and the growth of the
difference between the two master nodes from 4 mV to 40 mV gives tau. The same
runs time the master-to-Q delay from the balance state.

For each data edge a control script then bisects the data time between a
value that captures and one that does not, for at most 48 steps or until the
bracket is below 1e-20 s. The data edge is a behavioural ramp, which puts no
breakpoint at the data edge, so neighbouring runs keep alike time steps. The
data time is a six-digit coarse parameter plus a fine one, because ngspice
substitutes vectors into commands with six digits. Each run lasts 25 kick taus
past the nominal clock-to-Q, and a run that ends with Q between 10% and 90% of
the supply is rerun longer up to three times and is otherwise an error.

4.2 Samples and fit
~~~~~~~~~~~~~~~~~~~

Both sides of the balance point are sampled two points a decade from 1 ps
down to 100 final brackets, with one more point wherever the slope changes
by more than 10% between neighbouring pairs, up to 12 in all. The first
sample lies at 1 ps rather than 10 ps, because the slope settles only below
about 0.1 ps. Each sample records the master's decision time (the last time
after the clock edge at which the two master nodes are half the supply
apart), Q's last crossing of half the supply and Q's largest move towards
the other rail. ngspice returns measured times with six significant digits,
so these times are resolved to 10 fs at the run lengths of tt.

The decision time d of every side of both edges is fitted together with lmfit
as d = a - tau ln(delta / 1 s), one tau and one intercept a for each side.
Every sample of a side has a fixed role by its rank in delta, largest first.
The fit range runs from its start to the deepest sample, whose floor the
bisection bracket sets. Its two deepest points are held out, and of the
others even ranks are fitted and odd ranks held out. The start is the first
even rank from which every slope between successive fitted ranks lies within
2% of the median slope of the deeper half, so that a held-out point cannot
move the range that judges it. Every sample must be decided the right way and
have a decision, and a bad one fails the fit rather than being trimmed.

The balance point is known only to within its final bracket, so each curve
carries an offset that is added to every delta before any slope or
intercept is read. The offsets are fitted with tau and the intercepts on the
fitted points, each within half the bracket. No sample may lie below the
floor of 100 final brackets, where a sample below it fails the fit. At the
floor an offset of half a bracket moves delta by 0.5%, which is 0.36 ps of
decision time at a tau of 72 ps. There the data do not determine the
offsets, and in both sample cells every offset sits at its bound with the
same sign on both sides of an edge. They therefore say nothing of the
balance point, and the report gives each as a share of its bracket.

The master's decision time gives tau rather than Q's crossing, because the
transparent slave drifts towards its own threshold while the master hovers.
For hd dfxtp_1 at tt, Q's crossing on falling data led the decision by up to
10 ps at the deepest samples and its slope fell to 64 ps, while the decision
times of all four sides settled within 1% of the kick tau.

4.3 Window
~~~~~~~~~~

The window W(t) is the width of data times for which Q's last transition
comes more than t after the nominal clock-to-Q, where t is the resolution
time and the nominal clock-to-Q is that of the same deck with the data well
ahead. Rising and falling data are equally likely, so W is half the sum of
the widths of the counted sides. A side counts at t when Q's last transition
comes after t.

A side of an edge counts in the sampled range when Q crosses half the supply
at its two deepest samples. A side on which Q moves by more than 10% of the
supply there without crossing cannot be timed, and the fit fails. Q's
clock-to-Q beyond the nominal one on a counted side is written
a_q - tau ln(delta / 1 s), with tau from the decision fit. Q's own slope lies
a few per cent below tau while the slave drifts, so a_q grows shallower along
the curve. It is therefore taken at the fixed anchor of 9 tau of resolution
time, interpolated linearly between the fitted points on either side, so
that T0 does not move with the sampled range. The anchor lies off the check
times, so that no check time judges the model where it is exact. The model
is

    W(t) = T0 exp(-t / tau),  T0 = 1/2 sum over counted sides of exp(a_q / tau)

and it is claimed over three ranges of t, each with its own check.

.. list-table::
   :header-rows: 1

   * - Range of t
     - Model
     - Check
   * - From 0.25 tau up to t_min
     - Table of direct searches, ln W interpolated linearly in t
     - One table point searched again at the rerun's numerics
   * - t_min to t_deep
     - T0 exp(-t / tau) over the sides counted at t
     - Direct searches at the check times against the model
   * - Past t_deep
     - T0 exp(-t / tau), extrapolated
     - A band reported at 5 ns and 10 ns

The least resolution time t_min is the resolution time of the first fitted
point of the counted side that starts latest. It is fixed by the baseline fit
before any check runs. A fit range never starts where Q resolves less than 4
kick taus late. Where the decision slope settles earlier, the start moves on
by even ranks until it does. On hd sdfrtp_1 the decision slope settled from
the first sample, and the model then missed the window at 2.95 tau by
29.79 ps against 26.72 ps. Below that the table serves.

The check times are 4, 6, 8, 10, 12, 14, 16, 18, 20, 24, 28 and 32 tau, so
that the same list serves at every corner. Those from
t_min to the resolution time of the shallowest deepest sample of any counted
side are searched, and t_deep is the last of them. t_min itself is checked
too, with the table's search there. A direct search finds, on
each counted side, the distance from the balance point at which Q's last
crossing of half the supply comes exactly t after the deck's own nominal
clock-to-Q. It starts from the two baseline samples about t, whose trials
the baseline deck has already run at the same numerics and balance point,
so their times are taken from it. Where even the
first sample comes later than t, the far end lies 1.5 times as far out as
the slope of the first two samples asks, is run, and is widened by sqrt(10) up to 8
times until Q comes earlier. The search then runs false
position with the Illinois weighting on the logarithm of the applied
distance. It stops when Q misses t by 0.05 ps or less, or when a trial lands
on an end again because the six-digit data time steps no finer, and fails
after 12 trials. The distance at t is interpolated in ln(delta) between the
two final trials, whose misses have opposite signs, and the side's fitted
offset is added.

Below t_min the window is the table of direct searches at 0.25, 0.5, 1, 2, 3,
4, 5, 6, 7 and 8 tau, those more than half a tau below t_min, and at t_min
itself. It is
interpolated in ln W linearly in t and never extrapolated, and the
exponential is never evaluated there. The table point nearest the middle of
the list is searched a second time at the convergence rerun's numerics and
about the rerun's own balance point, with both ends run again, and the two
must agree within 0.5 ps of time-equivalent error, the limit of the rerun's
lines. The rerun's balance point lies 0.50 fs and 0.86 fs from the
baseline's on hd dlxtp_1 at tt, farther than the latch's narrowest side
reaches (section 4.6), so a repeat about the baseline's balance point would
measure the shift and not the search.

With the clock high and the master held at balance, the transparent slave
can flip Q by itself. A hold run per data edge places the data at the
baseline balance point and pulls the master's differential voltage to its DC
balance value from the probe, through a conductance of 1e-2 S switched in
and out over 10 ps, from the nominal clock-to-Q to 10 ns past it. That is the longest resolution time the
lifetime stage uses at tt. The flip time is Q's first crossing of half the
supply before the release, timed from the nominal clock-to-Q, and Q is
settled where it lies within 10% of the supply of the level it flipped to at
the release. At the release a current of 0.2 uA for 10 ps starts the
master's decision, once in each direction. Where Q flipped, the run that ends
at the old level gives Q's return, the time from the master's decision to
Q's last crossing. Once Q has settled, that edge's capturing side no longer
moves late and its other side counts instead, with

    a_after = a_d,other + return - nominal clock-to-Q

where a_d,other is the decision intercept of the other side. T0 changes at
the flip time, and both parts are written. From 2 tau before the flip to the
settling time plus the return, both sides count and Q is still moving, so
the model does not hold there. This span is written into the window table,
which refuses a window inside it. Where Q has not settled at the release,
the span runs to 10 ns and no second part is written. A span that starts at
or before t_deep fails the cell.

Past t_deep the model is extrapolated. A relative slope error e scales the
window by exp(e (t - t_deep) / tau), and the samples cannot tell its sign, so
the report gives the band exp(+-(t - t_deep) max|1/tau - 1/s|) at 5 ns and
10 ns, where s runs over the offset-corrected deepest Q slopes of the counted
sides and the kick taus of both directions.

T0 holds at the reference slew and load alone. The nominal delay of the same
deck takes up most of a change of slew or load, but not all of it: at a
slew index of 0.650743 ns the review measured the latch's T0 2.13 times as
large and hd dfxtp_1's rising data 29.8 ps later, and at 61.25 fF the
latch's T0 at 0.61 to 0.71 of its value (design review M1). The window
table therefore names the reference slew and load of every cell, each data
edge's reference delay and the share of the supply at which Q is timed, and
T0 at other conditions stands in ``signoff/pending``.

``stasync liberty`` writes t_min as ``sync_t_min`` beside ``sync_tau`` and
``sync_t0``, and where a flip lies within 10 ns, its time as
``sync_t_flip`` and, where Q settled before the release, the T0 from it as
``sync_t0_flip``, all in the library's time unit. Beside each Liberty it writes ``LIB__CORNER_stasync_window.toml``,
which holds tau, the segments of T0, t_min, t_deep, the hold, the flip span,
the band at the hold, the table and the reference conditions for the
lifetime stage. A comment beside the Liberty attributes names the reference
delays, the level at which Q is timed, and the slew and load. Its reader gives
ln W and W at any t from the first table row to the hold, and refuses a t
past the hold or inside the flip span.

4.4 Checks
~~~~~~~~~~

The checks below are made on every fit. When one misses, the metastability
attributes of that cell and corner are left out of the written Liberty and
the cell stands in ``signoff/pending`` with its figure, while its timing
tables are kept. The two held-out checks and the direct window check are
accuracy gates, so a miss there also fails CI.

The window bound is 5% of the delay or 2 ps, whichever is larger, but never
more than tau ln(2) / 2. The delay is t plus the smaller of the two edges'
nominal clock-to-Q. The cap makes a T0
off by a factor of 2 fail at every check time however long the delay.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Held-out and two deepest decision times against the fit
     - 5% of the measured delay or 2 ps, whichever is larger
   * - Held-out and two deepest clock-to-Q of counted sides against tau and T0
     - 5% of the measured delay or 2 ps, whichever is larger
   * - Fitted tau against the slope of the two deepest points of each side
     - 2%
   * - Fitted tau against the kick tau
     - 15%
   * - Convergence rerun, reltol divided by 10 and time step halved: tau
     - 1%
   * - Convergence rerun: fitted decision lines at both ends of each range
     - 0.5 ps
   * - Convergence rerun: window lines of the counted sides, each referred to
       its own run's nominal clock-to-Q, at both ends of each range
     - 0.5 ps
   * - Convergence rerun: every check above on its own fit
     - as above
   * - Direct window search at t_min and at every check time to t_deep
       against the model, time-equivalent error tau ln(W_measured / W_model)
     - the window bound
   * - Table point searched again at the rerun's numerics
     - 0.5 ps of time-equivalent error
   * - tau at tt and ff
     - 10 ps to 200 ps
   * - tau at ss at the design supply
     - 20 ps to 2 ns
   * - tau at ss, 1.44 V
     - 50 ps to 50 ns

4.5 Numerics
~~~~~~~~~~~~

Metastability decks use gear integration with reltol 1e-5 and a time step
capped at tau/320 from the kick. With the trapezoidal rule, single samples on
the falling-data capturing side of hd dfxtp_1 jumped by up to 5 ps near 1 ns,
which gear did not show on two shifted sample grids. The clock phases before
the edge under test last 1.5 times the nominal clock-to-Q plus the ramp, and
at least 0.5 ns, because every run integrates them at the fine step.

The convergence rerun divides reltol by ten, halves the step cap and
multiplies trtol by ten, so that the truncation-error bound, which does not
bind at the baseline, does not start to bind there either. Where it did,
single samples jumped by 50 ps to 140 ps. The rerun searches its balance point
again from a bracket of 1 ps either side of the baseline's, whose ends the
deck checks. It then samples exactly the distances of the baseline's fit
range from its own balance point, fits them with the same ranks in the same
roles, and times Q from its own nominal clock-to-Q. Each run's samples are
held to its own floor, judged to 1e-4 of it. Near the balance point the
six-digit data time steps by 1e-20 s, so a bisection can end one rounding
step over its 1e-20 s target and stall there until its 48-step limit, as
hd dfrtp_4's rerun on rising data did at 1.00002e-20 s. The report lists every
setting of both runs.

The step cap was chosen by a ladder of steps and tolerances on both sample
cells at tt_025C_1v80, whose results are given below. Each rung ran a
baseline and its rerun with the rerun's reltol ten times smaller and its step
cap half as large. The figures are the worst changes between the two runs at
either end of any curve, with the limits of section 4.4 (0.5 ps for both
lines, 1% for tau).

.. list-table::
   :header-rows: 1

   * - Cell
     - Baseline reltol
     - Baseline step cap
     - Decision lines (ps)
     - Window lines (ps)
     - tau (%)
   * - hd dfxtp_1
     - 1e-5
     - tau/160
     - 0.506
     - 0.463
     - 0.011
   * - hd dfxtp_1
     - 1e-6
     - tau/160
     - 0.508
     - 0.462
     - 0.011
   * - hd dfxtp_1
     - 1e-5
     - tau/320
     - 0.027
     - 0.015
     - 0.001
   * - hd dfxtp_1
     - 1e-6
     - tau/320
     - 0.031
     - 0.019
     - 0.002
   * - hdll dfrtp_1
     - 1e-5
     - tau/160
     - 1.354
     - 1.048
     - 0.017
   * - hdll dfrtp_1
     - 1e-6
     - tau/160
     - 1.356
     - 1.044
     - 0.018
   * - hdll dfrtp_1
     - 1e-5
     - tau/320
     - 0.487
     - 0.335
     - 0.026
   * - hdll dfrtp_1
     - 1e-6
     - tau/320
     - 0.495
     - 0.317
     - 0.025

reltol moved nothing, and the step alone decided the result, so the
baseline runs at tau/320. hdll dfrtp_1 passes there with 0.013 ps to spare
on its decision lines. Its decision times on rising data move by a nearly
constant amount from 3e-14 s down, while falling data moves by less than
0.05 ps. An earlier ladder on hdll dfrtp_1, with clock phases of 3 times the
clock-to-Q plus the ramp, gave 0.74 ps at tau/160 and 0.39 ps at tau/320.

The rungs at tau/320 and reltol 1e-5 are the sample run of
``reports/metastability.md``. The other rungs are the cache entries below,
baseline and rerun of rising data.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rung
     - Baseline
     - Rerun
   * - hd dfxtp_1
     - 1e-5, tau/160
     - ``f4c57f821c23``
     - ``1ecfc57e9a05``
   * - hd dfxtp_1
     - 1e-6, tau/160
     - ``47a0c21518fa``
     - ``94080cd688c7``
   * - hd dfxtp_1
     - 1e-6, tau/320
     - ``51cf26dfb9ac``
     - ``9ad51de5e7e5``
   * - hdll dfrtp_1
     - 1e-5, tau/160
     - ``3ba48d5ccef1``
     - ``575b9b5f1575``
   * - hdll dfrtp_1
     - 1e-6, tau/160
     - ``cb6ff01d7024``
     - ``94c1a4fadb2f``
   * - hdll dfrtp_1
     - 1e-6, tau/320
     - ``612a61a9ce3b``
     - ``83b51ebebd2b``

The change shrinks by a factor of 3 to 19 from tau/160 to tau/320, so the
baseline's own step error at tau/320 may be of the order of the change
itself. The 0.5 ps limit bounds the change between the two runs, not that
error.

4.6 Latch
~~~~~~~~~

The latch dlxtp_1 resolves in its storage loop (a_560_47 and a_713_21)
after GATE falls. Its decks are those of the flip-flops with the gate
inverted, and the probe kicks the loop with the gate low. Its reference
delay is its D-to-Q delay with the gate held high, timed from the data edge
to Q's last entry into the 10% band of its final rail, in the same deck with
the data well ahead. Its resolution time therefore starts that long after
GATE falls, and ``sync_t0`` of a latch is referred to that D-to-Q delay.
A latch has no slave, so it has no hold runs and no flip.

The window of a latch is that of Q, because Q is what the next stage
samples. A sample fails at t while Q lies outside the 10% band of its final
rail, so every trial is timed where Q last enters that band after the gate
edge. tau is fitted to the loop's decision times of all four sides, with the
fit range, held-out ranks and checks of section 4.2.

Q hangs on the loop through an inverter whose input sits near its own
switching point while the loop hovers, so Q drifts towards its level at the
probe's balance point, 0.80 of the supply at tt_025C_1v80, on a time scale
of nanoseconds. On falling data the non-capturing side therefore leaves its
band only at distances below d_leave, the largest distance at which Q
leaves it. Above d_leave that side never fails, and below the resolution
time at d_leave its width is d_leave itself. On each counted side the window
intercept, the clock-to-Q check and the first fitted point use only the
ranks at which Q left its band, and those ranks must run on to the deepest
sample. A side whose first such point lies past the anchor of 9 tau takes
its intercept there, because below it the table serves. t_min is the latest
such first fitted point of any counted side, as for the flip-flops.

The hover level depends on the corner: the review's probes found 0.918 of
the supply at ff_100C_1v95 and 0.033 at ss_n40C_1v44, inside a final band.
There a capturing side enters its band while the loop still hovers, so its
window is bounded rather than exponential. The method does not model such a
side yet, and the latch's metastability at those corners stands in
``signoff/pending``.

A window search counts a trial in which Q stays in its band as early, with
no miss. Beside such an end it halves the bracket in ln(delta) instead of
taking false position, and stops when the bracket is narrower than 0.05 ps
over the kick tau. The width is then d_leave, taken at the geometric mean of
the two ends. A later goal of the same side whose late end still comes
after it has the same d_leave, and its search repeats those ends without a
trial. A latch search may take 12 halvings beyond the 12 trials of a
flip-flop's.

The drift also bends Q's own slope away from tau, as a flip-flop's slave
does. The slopes of Q between the two deepest samples of each side of hd
dlxtp_1 at tt_025C_1v80 are given below beside tau, from the run that
``reports/metastability.md`` names (baseline decks 963e06c13d7c and
1e4434de92fd). The anchor of T0 at 9 tau and the checks at points that the fit
never saw bound its effect inside the range. Past t_deep the band of
section 4.3 carries it.

.. list-table::
   :header-rows: 1

   * - Side
     - Q slope at the deepest samples (ps)
     - Against tau 61.90 ps
     - d_leave
   * - Rising data, capturing
     - 57.87
     - -6.5%
     - above the sampled range
   * - Rising data, other
     - 62.90
     - +1.6%
     - above the sampled range
   * - Falling data, capturing
     - 61.52
     - -0.6%
     - above the sampled range
   * - Falling data, other
     - 66.23
     - +7.0%
     - 0.898 fs

The figures of that run are given below. Every check of section 4.4
passes, and signoff's run of ``signoff/stasync_hd.toml`` on commit 70c0fc8
passed all 22 items of the latch's arcs and capacitances.

.. list-table::
   :header-rows: 1

   * - Figure
     - hd dlxtp_1, tt_025C_1v80
   * - tau, kick tau
     - 61.90 ps, 61.74 ps
   * - T0, referred to the D-to-Q delay
     - 3.968 ps
   * - Reference D-to-Q delay, rising and falling data
     - 396.02 ps, 268.73 ps
   * - t_min, t_deep
     - 543.4 ps (falling data, other side), 742.8 ps
   * - Held-out decision times
     - 1.40 ps against 59.78 ps
   * - Held-out and deepest Q times
     - 21.12 ps against 36.07 ps, falling data, other side, 3.162e-16 s
   * - Direct window check
     - +0.82 ps against 21.45 ps at 742.8 ps
   * - Table point searched again
     - 0.035 ps against 0.5 ps at 247.6 ps
   * - Convergence: tau, decision lines, window lines
     - 0.042%, 0.30 ps, 0.37 ps

5. Results
----------

The fitted figures of the characterised cells, every check with its value
and limit, and the decks that made them stand in ``reports/metastability.md``.
