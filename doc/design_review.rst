.. =============================================================================
.. design_review.rst
.. Findings against the plan and their cover
.. =============================================================================

Design review
=============

1. Review of the plan
---------------------

The plan was reviewed before design work by reviewers who had no part in it.
Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run in this repository that covers it. A row whose part is
not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - Six-digit substitution of vectors into ``alterparam`` made the last
       bisection steps rerun one deck, and the 1e-15 s and 1e-16 s samples
       were the same deck.
     - high
     - The data time is a six-digit coarse parameter plus a fine one, and the
       coarse one moves to the rounded low end whenever the bracket falls
       below 1e-5 of the fine value. The script keeps the sum that it really
       applied.
     - ``tests/test_built.py::test_deepest_data_times_read_back_exactly``
       reads the data time back through ``@iprobe[dc]`` from the four deepest
       decks of every side: distinct, and within 1e-21 s of the applied sum.
   * - DR2
     - hdll has ``slew_derate_from_library`` 0.75; dividing the index by it
       drove 0.376 ns where 0.212 ns was meant.
     - high
     - The time between the slew thresholds is the index times the derate,
       and a measured slew is written divided by it.
     - ``tests/test_kit.py::test_hdll_ramp_multiplies_the_index_by_the_derate``;
       signoff arcs on hdll dfrtp_1 in CI.
   * - DR3
     - At ss and cold, tau is nanoseconds, beyond the 10-200 ps bound and
       beyond a run of a few nanoseconds.
     - high
     - Run length is 25 kick taus past the nominal clock-to-Q; a run that
       ends mid-rail is rerun longer up to three times and is otherwise an
       error. The tau bound is set per corner group.
     - ``tests/test_fit.py::test_tau_bounds_just_inside_and_past``. The run at
       ss 1.44 V, -40 C is open, issue to come.
   * - DR4
     - The unseen-point gate could not pass below the numeric floor and could
       not limit tau.
     - high
     - The two deepest monotonic points are held out, and the fitted tau must
       agree within 2% with their slope.
     - ``tests/test_fit.py::test_deep_tau_three_percent_off_fails_slope_check``
       and the held-out checks of the CI sample.
   * - DR5
     - The convergence rerun moves the balance point, so a 0.5 ps per-point
       test rejected every tau.
     - high
     - The rerun searches its own balance point; tau within 1% and the fitted
       lines within 0.5 ps over the common range.
     - ``tests/test_fit.py::test_convergence_*``; the rerun of the CI sample,
       whose figures stand in ``reports/metastability.md``.
   * - DR6
     - The corner mixture mixed supplies with processes.
     - high
     - Every sweep point at the design supply.
     - Open, issue to come (lifetime stage).
   * - DR7
     - A synchroniser flop whose Q also drives logic was given the slack of
       the path to the next flop.
     - high
     - Worst slack of any path from Q; see also row R2-3.
     - Open, issue to come (lifetime stage).
   * - DR8
     - A three-flop chain got the two-flop rate.
     - medium
     - Sum of the stages' resolution times; see also row R2-3.
     - Open, issue to come (lifetime stage).
   * - DR9
     - T0 was fitted at the deck's slew and load, and the non-capturing side
       was assumed harmless.
     - medium
     - t is measured beyond the nominal clock-to-Q of the same deck. The
       non-capturing side's excursion is measured and reported, and a side
       counts in T0 by the rule of row C5.
     - ``tests/test_fit.py::test_window_hand_calculation_at_one_point``; the
       excursion per cell in ``reports/metastability.md``.
   * - DR10
     - ss and ff Liberty corners may miss the kit median, leaving no flop
       timing there for the lifetime stage.
     - medium
     - Slack at tt, corrected per class; see row R2-4.
     - Open, issue to come.
   * - DR11
     - Linear interpolation of tau in temperature overstated lambda 8.5 times.
     - medium
     - Interpolate ln tau and ln T0; a -20 C sweep point.
     - Open, issue to come (temperature sweep).
   * - DR12
     - Absolute paths in cache keys miss in signoff's fault copies.
     - medium
     - Decks name files as ``$ROOT/...`` and ``$PDK_ROOT/...``.
     - ``tests/test_ngspice.py::test_key_follows_included_file_and_not_the_folder``;
       the fault builds of CI read the cache.
   * - DR13
     - The special_nfet of the master latch at twice its length has no model
       bin, so ngspice stops.
     - medium
     - The fault names the feedback inverter's pMOS.
     - Open, issue to come (netlist-damaging fault).
   * - DR14
     - Rise and fall clock-to-Q delays differ by 1.4 to 3.5% at light loads,
       so a swap of delays alone may pass the arcs check.
     - low
     - The planted swap exchanges both the delay and the transition tables.
     - ``[[fault]] clock_to_q_rise_fall_swapped`` in ``signoff/stasync_hd.toml``.

2. Second review of the plan
----------------------------

Five further cases were found by reading the plan. Each was taken to the
shortest simulation that shows it where the part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R2-1
     - With CLK high the slave is transparent, so Q reads the metastable
       master the same way for both data edges, and on one edge the
       logarithmic delay lies on the side that the plan ignores.
     - high
     - Held in part. On falling data Q's crossing of hd dfxtp_1 at tt led
       the master's decision by up to 10 ps at the deepest samples. The fit
       uses the master's decision time on all four sides, and a side counts
       in T0 by the rule of row C5.
     - ``tests/test_fit.py::test_window_counts_the_sides_where_q_crosses``;
       the counted sides per cell in ``reports/metastability.md``.
   * - R2-2
     - The master's tau is applied to the whole period although the slave
       resolves the low phase.
     - high
     - Held as a rule, not yet as a fault of the figures: a kick run on the
       slave of hd dfxtp_1 at tt, 25 C with CLK low gave 67.8 ps against the
       master's 72.0 ps. The slave tau and the duty-cycle formula belong to
       the lifetime stage.
     - Pending row ``stasync:lifetime:slave_tau``.
   * - R2-3
     - Later flops are credited with protecting logic fed from an earlier
       stage.
     - high
     - A rate for each exit from the chain, summed over exits.
     - Pending row ``stasync:lifetime:resolution_time``.
   * - R2-4
     - Slack at other corners ignores the change in logic delay, and tt is
       not corrected at all.
     - high
     - Correct every class by a gate-delay ratio measured at its sweep point.
     - Pending row ``stasync:lifetime:resolution_time``.
   * - R2-5
     - T0 of the latch depends on how early the reference deck switches data.
     - medium
     - Refer dlxtp_1 to its D-to-Q delay with GATE held high.
     - Pending row ``stasync:latch:t0_reference``.

3. Review of the changed method
-------------------------------

The implementation changed sections 5.1 to 5.4 of the plan: the fit uses the
master's decision time, data edges are behavioural ramps, decks integrate with
gear, and the window sides follow measured behaviour. A reviewer who had no
part in the change received the requirements, the plan and the change, and
worked cases through it with runs of their own. The findings and their cover
are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - hd dfxtp_1 at ss_n40C_1v44 has a kick tau near 20 ns, so a step cap
       of tau/70 (270 ps) is three times the 88.6 ps data ramp. With no
       breakpoint at the data edge, capture was not monotonic in data time
       (no, no, yes, yes, no, yes, no over 13 times 2e-14 s apart), and the
       slope never settled.
     - high
     - Not fixed yet: the ss corner is not built. The step cap must also
       hold a fraction of the data ramp there, or the ramp corners must
       return as breakpoints, chosen by measurement at that corner.
     - Pending row ``stasync:corner:ss_n40C_1v44``.
   * - C2
     - The convergence rerun at reltol 1e-6 scattered single samples by up
       to 140 ps on hdll dfrtp_1 (non-capturing side, rising data), and with
       the baseline cap of tau/70 the fitted lines moved by 0.84 ps (hd) and
       1.2 to 1.7 ps (hdll) against the 0.5 ps bound.
     - high
     - trtol is scaled by the baseline reltol over the run's reltol, so the
       truncation-error control, which does not bind at the baseline, does
       not start to bind in the rerun; the four curves of both cells were
       then smooth. The step cap is tau/160 at the baseline and tau/320 in
       the rerun.
     - ``convergence_line`` check of the CI sample, with its value in
       ``reports/metastability.md``.
   * - C3
     - The settled-start rule accepted a slope that drifts from 63 ps to
       72 ps, so a held-out point at 3.16e-12 s missed by 19.8 ps against
       16.4 ps allowed; one noisy pair could also reject a whole curve.
     - high
     - The fit starts where every slope lies within 2% of the median slope
       of the deeper half, leaving out the two pairs that touch the deepest
       points, which the deep-slope check judges.
     - ``tests/test_fit.py::test_settled_start_just_inside_and_past_two_percent``.
   * - C4
     - T0 used the master-to-Q delay of a kick from the DC balance state,
       but at the sampled resolution times Q crossed up to 70 ps later than
       that on hdll, and 11 of 13 predicted clock-to-Q points missed 5%. The
       requirements prove T0 on clock-to-Q, which was not checked.
     - high
     - The window intercept of each counted side is fitted to Q's own last
       crossing with tau from the decision fit, and a ``clock_to_q`` check
       holds the held-out and deepest clock-to-Q points to 5% or 2 ps.
     - ``tests/test_fit.py::test_clock_to_q_check_just_inside_and_past_its_allowance``;
       the check on the CI sample.
   * - C5
     - Counting a side by Q's DC reading at the balance point is a knife
       edge: the reading is 0.36 of the supply for hd at tt, -40 C, 0.000 at
       25 C and 1.0 at ss, -40 C, and at tt, 25 C it counted a side on which
       Q never moved more than 1.7%, doubling T0.
     - medium
     - A side counts when Q crosses half the supply at its two deepest
       samples; a side on which Q moves by more than 10% there without
       crossing cannot be timed and fails.
     - ``tests/test_fit.py::test_window_counts_the_sides_where_q_crosses``,
       ``test_disturbed_side_without_a_crossing_fails``.
   * - C6
     - The probe timed the decision from the offset-corrected difference and
       the decks from the raw difference of the master nodes; the offset at
       balance reaches 50 mV at ff, 1.95 V, 150 C.
     - low
     - The probe's decision time is no longer used for T0; it is recorded
       only.
     - None needed.
   * - C7
     - The reviewer's hold runs show that the transparent slave settles with
       a time constant of about 3 ns: the master-to-Q delay of hdll was
       128 ps after a 4 ns hold and 108 ps after 8 ns, while the deepest
       samples reach about 1.7 ns. Resolution times beyond the samples are
       extrapolated.
     - medium
     - Not fixed: the fit cannot see behaviour past its deepest sample.
     - Pending row ``stasync:model:slave_drift``.
