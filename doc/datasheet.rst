.. =============================================================================
.. datasheet.rst
.. Metastability characterisation method and its limits
.. =============================================================================

stasync metastability characterisation
======================================

1. Design
---------

stasync simulates each flip-flop in ngspice on the C-only extraction of the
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
cells and corners of the requirements stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Corner
     - Master nodes in the extraction
   * - sky130_fd_sc_hd__dfxtp_1
     - hd
     - tt_025C_1v80
     - a_466_413, a_634_159
   * - sky130_fd_sc_hdll__dfrtp_1
     - hdll
     - tt_025C_1v80
     - m0, m1 (RESET_B held high)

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

Setup and hold are found by bisection to 2 ps on the kit's 3 by 3 constraint
index. A data time passes when Q ends at the captured level no more than 10%
later than its clock-to-Q with the data far from the edge. The output is
loaded with the third load of the clock-to-Q index.

3.3 Capacitance
~~~~~~~~~~~~~~~

Each input pin is driven by its own source, with the clock and data low, and
its rise and fall capacitance is the charge through that source over each
edge divided by the supply.

4. Metastability
----------------

4.1 Balance point
~~~~~~~~~~~~~~~~~

A probe deck first gives the nominal clock-to-Q and the kick tau. With the
clock held high, ``.nodeset`` places the master loop on its balance point, a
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

Both sides of the balance point are sampled two points a decade from 10 ps
down to 100 final brackets, with one more point wherever the slope changes
by more than 10% between neighbouring pairs, up to 12 in all. Each sample
records the master's decision time (the last time after the clock edge at
which the two master nodes are half the supply apart), Q's last crossing and
Q's largest move towards the other rail.

The decision time d of every side of both edges is fitted together with lmfit
as d = a - tau ln(delta / 1 s), one tau and one intercept a for each side. The
fit starts at the first point from which every pair of neighbouring slopes
agrees within 10%, and ends at the floor, the last point before the first one
that is decided the wrong way or does not rise. Alternate points and the two
deepest points are held out.

The master's decision time is fitted rather than Q's crossing, because the
transparent slave drifts towards its own threshold while the master hovers.
For hd dfxtp_1 at tt, Q's crossing on falling data led the decision by up to
10 ps at the deepest samples and its slope fell to 64 ps, while the decision
times of all four sides settled within 1% of the kick tau.

4.3 Window
~~~~~~~~~~

Q's final transition comes the master-to-Q delay p after the decision. The
window in which Q is still unresolved t seconds after its nominal clock-to-Q
is T0 exp(-t / tau), with

    T0 = 1/2 sum over counted sides of exp((a + p - tcq_nom) / tau)

where tcq_nom is the clock-to-Q of the same deck with the data well ahead,
and rising and falling data are equally likely. The capturing side always
counts. The other side counts when Q, read at the balance point, differs
from that side's final level by more than 10% of the supply, or when Q moved
that far in the samples. p is taken from the kick that ends at the side's
final level, or, where Q does not cross in that kick, from the side's three
deepest samples.

4.4 Checks
~~~~~~~~~~

A cell at a corner whose fit misses any check below has no result and is
left out of the written Liberty.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Held-out and two deepest points against the fit
     - 5% of the measured decision delay or 2 ps, whichever is larger
   * - Fitted tau against the slope of the two deepest points of each side
     - 2%
   * - Fitted tau against the kick tau
     - 15%
   * - Convergence rerun, reltol divided by 10 and time step halved: tau
     - 1%
   * - Convergence rerun: fitted lines over the common range of delta
     - 0.5 ps
   * - tau at tt and ff
     - 10 ps to 200 ps
   * - tau at ss at the design supply
     - 20 ps to 2 ns
   * - tau at ss, 1.44 V
     - 50 ps to 50 ns

4.5 Numerics
~~~~~~~~~~~~

Metastability decks use gear integration with reltol 1e-5 and a time step
capped at the larger of 1 ps and tau/70. With the trapezoidal rule, single
samples on the falling-data capturing side of hd dfxtp_1 jumped by up to 5 ps
near 1 ns, which gear did not show on two shifted sample grids.

5. Results
----------

The fitted figures of the characterised cells, every check with its value
and limit, and the decks that made them stand in ``reports/metastability.md``.
