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
     - ``[[fault]] feedback_pmos_length`` in ``signoff/stasync_hd.toml``: the
       netlist reader doubles the length of the pMOS from VPWR to a_561_413
       gated by a_634_159, and
       ``tests/test_built.py::test_kick_tau_of_the_netlist_agrees_with_the_result``
       finds the kick tau of that netlist 49.4% from the result's tau
       against 15%.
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
     - Fixed by the window model of datasheet section 4.3. A hold run per
       data edge measures the slave's own flip within 10 ns and Q's return,
       T0 changes at the flip, and past t_deep a band is reported. The fit
       still cannot see the slope past its deepest sample.
     - ``tests/test_built.py::test_flip_time_with_a_stronger_hold_and_finer_steps``,
       ``test_return_after_the_flip_against_the_probe_kick``,
       ``test_band_at_the_longest_hold_by_hand``.

4. Review of the metastability checks
-------------------------------------

A review of the landed method looked for checks that cannot fail, or that
fail for the wrong reason. Each case below was reproduced on the landed code
or on a clean-clone CI run of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - The start of the fit range was chosen from the slopes of every point,
       held-out points included, and the floor trimmed at the first point
       that did not rise. On a clean 16-point curve with tau 70 ps, moving
       any one held-out point late by 0.5 ps to 60 ps never gave a FAIL,
       because the point was dropped by the start rule or the fit errored.
     - high
     - Roles are fixed by rank parity. The start is chosen from the even
       (fitted) ranks alone, the range runs to the deck's last sample, and
       every held-out and deepest point inside it is judged. A sample that
       is decided the wrong way or has no decision fails the fit (row V1).
     - ``tests/test_fit.py::test_each_held_out_rank_just_inside_and_past_its_allowance``
       (every held-out rank), ``test_settled_start_ignores_held_out_ranks``,
       ``test_held_out_point_that_does_not_rise_is_judged_not_trimmed``.
   * - M2
     - The worst-point checks stored the share of the allowance as their
       limit, so the report printed a clock-to-Q limit of 6.8e11 ps. An
       empty list or a NaN error passed with value 0.
     - medium
     - A check keeps the allowance at its worst point as its limit. An empty
       list or a non-finite value raises, and so does a check built with a
       non-finite value or limit.
     - ``tests/test_fit.py::test_worst_check_*``,
       ``test_check_with_a_non_finite_value_fails``;
       ``tests/test_report.py`` (first tests of the report).
   * - M3
     - The tau-bound test of the built models looked only at cells whose
       checks passed, so a planted hdll tau of 5 ns passed both it and the
       written-tau test.
     - high
     - The fitted tau of every sample result and of its rerun is bounded
       whatever the verdict, at least one per library. Each pending row
       that names a sample cell quotes its missed figures, and the quotes
       are compared with the result.
     - ``tests/test_built.py::test_fitted_tau_within_its_bound_whatever_the_verdict``,
       ``test_pending_figures_are_those_of_the_result``; ``[[fault]]
       rerun_tau_70x`` in ``signoff/stasync_hdll.toml``.
   * - M4
     - The convergence rerun fitted another point set (from 1e-13 s against
       the baseline's 1e-12 s), reused nothing of the baseline's ranks, and
       its own checks were never read. T0 moved from 6.27 ps to 5.91 ps
       unchecked, and the report did not say that trtol changed.
     - high
     - The rerun samples the baseline's own distances over its fit range,
       keeps every rank's role, times Q from its own nominal clock-to-Q, and
       adds its own checks (``rerun_*``) and a window check
       (``convergence_t0``, 0.5 ps) to the cell's verdict. The report lists
       every solver setting of both runs.
     - ``tests/test_fit.py::test_rerun_plan_keeps_ranks_and_roles``,
       ``test_convergence_*``; the convergence rows of the CI sample in
       ``reports/metastability.md``.
   * - M5
     - Mutations of the worst picks (max to min in the convergence check, in
       the deepest-point excursion and in the rise and fall pick of the
       decks) and the written slews multiplied by the derate survived the
       unit tests. The push-out rule, the three-point minimum of the window
       intercept, the point count of the split, the readers of every deck
       and the fatal ngspice lines had no test.
     - medium
     - Tests with unequal values in both orders, just-past cases and
       garbled inputs for each.
     - ``tests/test_fit.py``, ``tests/test_deck_times.py``,
       ``tests/test_readers.py``, ``tests/test_push_out.py``,
       ``tests/test_ngspice.py::test_fatal_ngspice_line_fails``.
   * - M6
     - Row R2-1 cited a test that did not exist and described the side rule
       that row C5 replaced, and row DR9 pointed at it.
     - low
     - Both rows point at the rule of row C5 and at tests that exist.
     - This table.
   * - M7
     - ``Curve.final_level`` and ``Header.slew_index`` were dead code, a test
       helper kept an idle ``balance_q`` parameter, and ``ref`` and ``lib``
       were not whole words.
     - low
     - Removed and renamed.
     - None needed.
   * - M8
     - Tests compared times in seconds with ``pytest.approx`` and a relative
       bound only, which keeps an absolute floor of 1e-12, a whole
       picosecond. Two hand values of T0 were off by 0.3% and 2.2% and
       passed.
     - medium
     - Every comparison of seconds passes ``abs=0``, and the hand values are
       corrected.
     - ``tests/test_fit.py::test_t0_against_a_hand_calculation``,
       ``test_window_hand_calculation_at_one_point``.

5. Review of the repaired method
--------------------------------

The repairs of section 4 and the step chosen by the ladder of datasheet
section 4.5 were reviewed by a reviewer who had no part in them, with worked
cases on synthetic curves and on the stored sample results. The findings and
their cover are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The floor was still the last even rank that rose, so the deepest
       point moved the range that judged it. Moved 6% early it failed at
       84.1 ps against 65.9 ps. Moved 12% early it no longer rose, the range
       ended two ranks higher and the check passed.
     - medium
     - The range runs to the deck's last sample, whose floor the bracket
       sets. Every sample must be usable, and no sample moves the floor.
     - ``tests/test_fit.py::test_deepest_point_early_fails_however_far``,
       ``test_point_decided_the_wrong_way_fails``.
   * - V2
     - With an even count of samples the deepest one was dropped by parity
       and never judged. hd falling data and hdll both have 12, and setting
       the deepest to 300 ps left the verdict unchanged.
     - medium
     - The two deepest samples of the list are the deep points, whatever
       the parity of the count.
     - ``tests/test_fit.py::test_deepest_sample_of_an_even_count_is_judged``.
   * - V3
     - The rerun's range was matched on applied deltas within 1% in
       ln(delta), but the deltas are rounded to the 1e-20 s grid of the
       bisection, 0.5% at 1e-18 s, so two good runs could differ by just
       over 1% and fail the whole cell.
     - medium
     - The two runs must have aimed at the same distances within 1e-9, and
       the lines are compared at the baseline's applied deltas.
     - ``tests/test_fit.py::test_convergence_accepts_deltas_rounded_apart_at_the_same_distances``,
       ``test_convergence_over_other_distances_fails``.
   * - V4
     - Datasheet section 4.5 still gave the old step and the old rerun.
     - low
     - Section 4.5 rewritten, with the ladder.
     - Datasheet section 4.5.
   * - V5
     - The result's convergence verdict came from the rerun's own checks
       only, so it said passed while the line check failed, and numpy
       verdicts were written as 1.0.
     - low
     - ``passed`` covers every convergence and rerun check, ``rerun_passed``
       the rerun's own, and a check's verdict is a plain bool.
     - ``tests/test_fit.py::test_check_verdict_is_a_plain_bool``.
   * - V6
     - The change halves with the step, so the baseline's own step error at
       tau/320 is about twice the 0.33 ps change, 0.7 ps, while the limit
       of 0.5 ps bounds the change.
     - low
     - Not changed: the specification asks for a convergence check, and the
       0.5 ps bound is the plan's. Datasheet section 4.5 states that the
       limit bounds the change between the runs and not the error.
     - Datasheet section 4.5.

6. Review of the characteriser in use
-------------------------------------

The characteriser was tried as a new user would, with bad input and
interrupts, and its constraint and writer code was read against the rules
for checks. Each case was reproduced on the landed code. Rows S1 to S9 follow
the items of that review, and rows S10 and S11 are finds of the test pass
that went with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The setup reference run put the data at the bracket end that must
       pass, so the 10% push-out rule held there by construction.
     - high
     - The setup reference puts the data twice the bracket end ahead of the
       clock, and the bracket-end run is judged against it.
     - ``tests/test_push_out.py::test_bracket_end_just_past_push_out_fails``,
       ``test_bracket_end_just_inside_push_out_passes``.
   * - S2
     - A rising_edge arc with only cell_rise, and a cell with no arcs, were
       written without error.
     - medium
     - Every table of the arc kind, the clock-to-Q arc and setup and hold of
       every data pin (from the roles that the result records) are
       required, and a missing one names the cell and table.
     - ``tests/test_liberty.py::test_malformed_input_raises``.
   * - S3
     - The results did not record the kit header, so a time_unit of 1ps or
       a derate of 0.5 set between characterise and liberty wrote a wrong
       Liberty with exit 0, and a garbled derate gave a bare conversion
       error.
     - high
     - Each result records the header's units, thresholds and derate, and
       the writer refuses any difference. Every garbled header value names
       its attribute and the kit file.
     - ``tests/test_liberty.py`` (recorded header cases),
       ``tests/test_kit.py::test_garbled_value_names_attribute_and_file``.
   * - S4
     - A changed digit inside a cached record was accepted and changed the
       Liberty.
     - high
     - Each entry carries the SHA-256 of its output. A missing or wrong
       digest, or output that does not parse, sets the entry aside under
       ``build/cache/corrupt`` with a line that says so, and the deck runs
       again.
     - ``tests/test_ngspice.py`` cache tests, on a copy of a real entry in
       ``tests/cases/cache``.
   * - S5
     - ``characterise`` deleted the result files before it checked anything,
       so a bad argument, a missing ngspice or an interrupt threw good
       results away, and an earlier Liberty stayed in ``build/lib`` with
       nothing marking it stale.
     - high
     - Arguments, ngspice and the netlists are checked first, a result is
       replaced through a temporary file, and a cell that fails has its old
       result and its library withdrawn.
     - ``tests/test_cli.py`` (selection, jobs, missing ngspice, interrupt,
       failed cell and half-written result).
   * - S6
     - An interrupt was acted on only when the running phase ended, about 4
       minutes later, and ended in a traceback.
     - medium
     - Queued decks are cancelled, running ngspice processes that stasync
       started are stopped, finished cache entries stay, and the command
       exits 130 with one line.
     - ``tests/test_interrupt.py``, ``tests/test_cli.py::test_interrupt_exits_130_with_one_line``.
   * - S7
     - A duplicated cell, a read-only build folder, a truncated result, a
       result of ``{}`` and ``--jobs 0`` gave tracebacks or silent defaults.
     - low
     - Each gives one line that names the argument or file, and exit 2.
     - ``tests/test_cli.py``.
   * - S8
     - Progress was shown only on a terminal, so a CI run was silent for
       minutes.
     - low
     - Off a terminal, one line per finished deck with its label, its
       verdict and the elapsed times.
     - ``tests/test_interrupt.py`` progress tests.
   * - S9
     - The README lacked the run time of the sample, the venv in each shell,
       what ``make sample`` rewrites and the meaning of LEFT OUT, and listed
       a folder that did not exist.
     - low
     - README sections 1 and 3.
     - README.
   * - S10
     - Sixteen constraint records with one case repeated left a hole in a
       table, and an out-of-range case number raised IndexError.
     - medium
     - Every case must come back exactly once.
     - ``tests/test_readers.py::test_garbled_constraint_case_fails``.
   * - S11
     - With a data ramp over twice the clock-to-Q plus 1 ns the data PWL of
       the setup deck had non-increasing times, which ngspice only warned
       about, and the spinit warning was not caught.
     - medium
     - The return edge follows the run and the latest data edge, and both
       warnings are fatal.
     - ``tests/test_push_out.py::test_data_times_increase_in_every_kit_case``,
       ``tests/test_ngspice.py::test_fatal_ngspice_line_fails``.

7. Review of the window model
-----------------------------

A reviewer who had no part in the window model read the specification, the
plan and datasheet section 4, and broke the built model with worked cases on
the two sample results and with short ngspice runs of its own decks. Rows W1
to W15 follow its findings. Figures quoted for a fix come from the sample
run of ``reports/metastability.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - W1
     - Searched directly at 16 tau, one check time past the reach of the
       samples, hd dfxtp_1's window missed by 26.65 ps against 24.99 ps,
       while the model was written to 10 ns with an ungated band of 1.2e8
       at 10 ns.
     - high
     - The model is claimed to t_deep only. The window table carries t_deep
       and the band at the hold, and refuses any t past the hold. The
       extrapolation stands open in ``signoff/pending`` for the lifetime
       stage.
     - Pending row ``stasync:model:extrapolation``;
       ``tests/test_window_table.py`` hold and band tests;
       ``tests/test_built.py::test_band_at_the_longest_hold_by_hand``.
   * - W2
     - The check judges the summed window, so hd dfxtp_1's falling-data term
       halved still passed at 24.90 ps against 24.99 ps. Alone, that side
       misses by up to 44.7 ps.
     - high
     - Not fixed: the written model is the sum, and the falling-data side of
       hd dfxtp_1 alone is not exponential in tau over the range. The
       per-side check is a listed miss.
     - ``tests/test_built.py::test_each_counted_side_alone_within_the_bound``
       (expected to fail for hd dfxtp_1, passes for hdll dfrtp_1); pending
       row ``stasync:model:per_side``.
   * - W3
     - The after-flip term was never checked, and hdll dfrtp_1's return
       after the flip moved from -29.5 ps to 96.8 ps with the release time
       because Q had not settled (0.127 of the supply at 10 ns).
     - high
     - The hold deck records when Q settles within 10% of the level it
       flips to. The after-flip term is written only where Q settled before
       the release. For hd dfxtp_1 a test compares it with a hand
       calculation, and its return with the probe's kick. For hdll dfrtp_1
       only the flip time is written.
     - ``tests/test_built.py::test_after_flip_term_by_hand``,
       ``test_return_after_the_flip_against_the_probe_kick``,
       ``tests/test_window.py`` settle tests; pending row
       ``stasync:model:unsettled_flip``.
   * - W4
     - About the flip the two-part model is wrong on both sides. T0 steps
       up by 1.29 times at hd dfxtp_1's flip, and nothing marked the span.
     - medium
     - The span from 2 tau before the flip to the settling plus the return
       is written into the result and the window table, which refuses a
       window inside it.
     - ``tests/test_window.py`` span tests,
       ``tests/test_window_table.py::test_inside_the_flip_span_raises``.
   * - W5
     - The table and the model disagreed at t_min by 18.3 ps (hd) and
       23.8 ps (hdll), and t_min itself was never checked.
     - medium
     - The direct check starts at t_min with the table's search there.
     - ``tests/test_window.py`` direct-check tests on the table's last row.
   * - W6
     - T0 was anchored at 10 tau, itself a check time, where the error
       could not exceed 0.11 ps.
     - low
     - The anchor is 9 tau, off the check times.
     - ``tests/test_fit.py::test_window_intercept_is_taken_at_the_anchor``.
   * - W7
     - Every fitted offset sits at its bound with the same sign on both
       sides of an edge, so the offsets do not measure a balance point.
     - low
     - Not changed. One offset per edge with opposite signs was built and
       run, and it moved hdll dfrtp_1's convergence lines to 1.01 ps against
       0.5 ps through offsets the data do not determine. The offsets stay
       per curve, the datasheet says what they are, and the report gives
       each as a share of its bracket.
     - ``tests/test_fit.py`` offset tests; report section 3.1.
   * - W8
     - At a corner with tau 150 times larger, the first fitted point lay
       past the anchor, and the cell failed.
     - medium
     - Not fixed: the cell fails loudly there. Slow corners stand in
       ``signoff/pending``.
     - ``tests/test_fit.py::test_anchor_just_inside_and_past_the_fitted_points``.
   * - W9
     - The hold time is set for tt only, so the window model cannot run at
       ss or ff, and the pending list did not say so.
     - medium
     - The corner rows of ``signoff/pending`` say so.
     - Pending rows ``stasync:corner:ss_n40C_1v44`` and
       ``stasync:corner:ff_100C_1v95``.
   * - W10
     - The window table's reader returned the exponential past the hold,
       and 0.0 by underflow at 100 ns.
     - medium
     - It refuses t past the hold and inside the flip span, works in ln W,
       and refuses a window that would underflow.
     - ``tests/test_window_table.py``.
   * - W11
     - The table repeat was held to the window bound, 50 times the rerun's
       0.5 ps, and the check times and hold runs had no second run.
     - medium
     - The repeat is held to 0.5 ps. The flip time of hd dfxtp_1 is run
       again at the rerun's numerics with a hold ten times as strong. The
       check times are not run again.
     - ``tests/test_model.py::test_repeat_just_inside_and_past_half_a_picosecond``,
       ``tests/test_built.py::test_flip_time_with_a_stronger_hold_and_finer_steps``.
   * - W12
     - A flip on both edges gave three segments, and the writer then
       stopped the whole library.
     - low
     - Such a cell's metastability attributes are left out with the reason,
       and the other cells are written.
     - ``tests/test_liberty.py::test_flip_on_both_edges_leaves_out_only_that_cell``.
   * - W13
     - A counted other side failed the plan, because its shallow samples
       have no Q crossing.
     - low
     - On the other side a sample without a crossing counts as early.
     - ``tests/test_window.py`` bracket tests.
   * - W14
     - The new decks add about 13 minutes of CI on two cores, and the README
       quoted run times from before them.
     - low
     - The README gives the run times of the clean-clone run of the final
       code.
     - README section 1.
   * - W15
     - Stated facts disagreed with the code. The comment on the disturbed
       side said it counts in T0, the floor rule of DR18 is not the one
       built, and the datasheet did not say which nominal clock-to-Q sets
       the bound.
     - low
     - The comment is corrected. The floor is 100 brackets, as DR20 has it,
       and the 2% deep-slope check stands for DR18. Datasheet section 4.4
       names the smaller nominal clock-to-Q.
     - ``stasync/characterise/fit.py``; datasheet sections 4.2 and 4.4.

8. Review of the full set of flip-flops
---------------------------------------

A reviewer who had no part in the change read the specification, the plan and
the issue that asks for every requested flip-flop in both kits, and broke the
change with worked cases and its own short runs of the scan cell's decks.
Rows F1 to F10 follow its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - SCE was characterised only with D low and SCD high. With D high and
       SCD low, SCE rising makes Q fall and needs 381.2 ps of setup at the
       fastest slews (hd), where the table had 249.5 ps.
     - high
     - SCE is characterised under both held sets. The sense of each set is
       taken from the kit's next_state, and each grid point writes the
       larger value of the two.
     - ``tests/test_select_pins.py``; signoff's arcs check on
       ``signoff/stasync_hd_cells.toml`` and ``stasync_hdll_cells.toml``.
   * - F2
     - No check read the committed libraries of every cell. They could drift
       from the CI-built samples, or carry a tau in ps, and CI would pass.
     - high
     - Each sample cell's group in the full library must equal the sample's,
       every sync_tau lies in its bound and equals the window table.
     - ``tests/test_models.py``.
   * - F3
     - A cell whose metastability attributes were left out of a committed
       library needed no pending row, and a missed accuracy gate there
       failed nothing.
     - high
     - Every left-out cell needs a pending row that quotes its failed
       checks, and a missed accuracy gate fails outright.
     - ``tests/test_models.py::test_left_out_cells_stand_in_pending``.
   * - F4
     - The committed library did not name the run that made it.
     - medium
     - Each cell group names every deck of its run by cache key, and the
       report lists the same keys.
     - ``tests/test_models.py::test_every_cell_names_its_run_in_the_report``.
   * - F5
     - ``make library`` stopped at the first failed cell and wrote nothing.
     - medium
     - It writes the library from the cells that have results and lists the
       others, which then need pending rows.
     - ``tests/test_models.py::test_every_cell_in_the_library_or_pending``.
   * - F6
     - A new cell needs its name in its library's signoff configuration too,
       so the README's "one entry" was false.
     - medium
     - The configurations' cell lists must equal the cell table, and the
       README says so.
     - ``tests/test_models.py`` configuration test; README section 3.
   * - F7
     - The feedback-length fault is caught by the kick tau of the netlist
       against the result, not by a written figure, and row DR13 still read
       open.
     - low
     - Row DR13 names the fault and its catch. The test's figure is the kick
       tau, 107.76 ps against 72.11 ps.
     - ``[[fault]] feedback_pmos_length``; the signoff run of the closing
       note.
   * - F8
     - The README named ``reports/pairs.md`` among the outputs of
       ``make library`` though the Makefile did not write it, and
       ``stasync report`` without ``--output`` overwrote the report of every
       cell with the sample's.
     - low
     - ``make library`` writes the pairs report. ``stasync report`` writes
       to ``build/reports`` unless told otherwise.
     - Makefile targets ``library`` and ``report``.
   * - F9
     - Held levels under which the pin cannot decide Q passed the table and
       failed only inside ngspice.
     - low
     - Such a set is refused before any deck runs.
     - ``tests/test_select_pins.py``.
   * - F10
     - ``stasync liberty --output`` with a folder outside the project wrote
       one file and then failed.
     - low
     - The written path is printed relative to the project only where it
       lies inside it.
     - ``tests/test_liberty.py``.

9. Review of the fit-range start and the rerun floor
----------------------------------------------------

A reviewer who had no part in them broke two changes made while the full set
of flip-flops was characterised: the fit range that starts no shallower than
4 kick taus, and the convergence rerun held to the baseline's floor. It
rebuilt every fit of the seven cells with and without the first change from
the cached decks. Rows R1 to R10 follow its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The constant 4 was set after the one failing cell, hd sdfrtp_1,
       which would pass from about 3.3 tau. Q's slope lies 2% to 13% below
       tau on every cell, so the error grows with the distance from the
       anchor at both ends, up to 0.84 of the bound at 14 tau (hd dfxtp_1).
     - medium-high
     - Not changed: 4 is the first check time, and t_min stays the
       resolution of the first fitted point as the method defines it. The
       deep end is judged at every check time.
     - ``tests/test_fit.py`` least-resolution tests; report section 3.2.
   * - R2
     - The rule moves each side's start, not only t_min, so it refitted
       cells that did not need it: tau moved by up to 0.11% and T0 by up to
       1.04%, and the worst held-out clock-to-Q share fell from 0.77 to
       0.34 on hd dfrtp_4.
     - medium
     - Not changed: a side whose first fitted point resolved earlier than
       4 kick taus would otherwise claim the exponential below t_min.
     - ``tests/test_fit.py::test_rerun_plan_keeps_ranks_and_roles``.
   * - R3
     - At ss 1.44 V the 5% branch of the bound binds up to about 6.8 tau,
       where it is 0.225 tau at 4.4 tau against 0.19 to 0.21 tau of model
       error measured at tt.
     - medium
     - Not fixed: no ss corner is characterised. The corner rows of
       ``signoff/pending`` stand.
     - Pending row ``stasync:corner:ss_n40C_1v44``.
   * - R4
     - The datasheet said 4 tau where the rule uses 4 kick taus, which can
       differ by up to the kick check's 15%.
     - low
     - Datasheet section 4.3 says kick taus.
     - Datasheet section 4.3.
   * - R5
     - A start moved past the last ranks failed with a message that did not
       name the rule.
     - low
     - The message names the least resolution that moved it.
     - ``tests/test_fit.py`` least-resolution tests.
   * - R6
     - The table's accuracy off its grid is not searched in the flow; the
       reviewer's searches agreed within 0.36 ps.
     - low-medium
     - Not fixed: the repeat point checks the table at one grid time only.
     - Closing note of this change.
   * - R7
     - The deck's bisection can end one rounding step over its 1e-20 s
       target and stall to its 48-step limit: 2 of 28 bisections did, a
       stalled rerun spends about 20 trials more, and hd sdfrtp_1's
       baseline lost its 1e-18 s sample.
     - high
     - Not fixed: stopping on no progress changes every metastability deck
       and so every result. The floor is judged to 1e-4 of the bracket.
     - Pending row ``stasync:deck:bisection_stall``.
   * - R8
     - Holding the rerun to the baseline's floor removed its own guard: a
       rerun bracket 100 times too wide would pass its own checks.
     - medium
     - Reverted. Each run is held to its own floor, judged to 1e-4 of the
       bracket, which keeps hd dfrtp_4's rerun at 99.998 brackets and
       refuses one 1.0001 times over.
     - ``tests/test_fit.py::test_bracket_one_rounding_step_over_keeps_its_deepest_sample``.
   * - R9
     - On the committed cells a dropped side passes at 14 tau for four
       cells, and T0 times sqrt(2) passes from t_min to 8 tau on all seven,
       while a comment claimed sqrt(2) always failed.
     - medium-low
     - The comment in ``model.py`` is corrected. The planted cases of the
       sample cells keep failing at every check time. The other cells'
       escapes are listed here and in the closing note.
     - ``tests/test_built.py`` planted cases.
   * - R10
     - Neither change had a review row.
     - low
     - Rows R1 to R10.
     - This table.

10. Review of the latch's loop timing and of faster decks
---------------------------------------------------------

A reviewer who had no part in them broke three changes made for the latch
dlxtp_1: timing a latch sample at its loop's decision plus one output lag,
starting every metastability run from its operating point instead of a
first clock pulse, and ngspice ``stop`` breakpoints that end a trial once it
is decided. It ran the latch decks at tt_025C_1v80, fixed trials with and
without the breakpoints at tt and at ss_n40C_1v44, and the project's own
analysis on those runs. Rows L1 to L10 follow its findings.

The faster decks were then taken back out, because they change every
metastability result and the latch could not be signed off with them.
Measured before that, on an otherwise idle machine, they cut hd dfxtp_1's
rising-data baseline from 347 s to 249 s with the breakpoints alone, and to
about 180 s with the start from the operating point as well. On the latter,
hdll dfrtp_1's convergence rerun moved its decision lines by 0.633 ps
against 0.5 ps, because its falling-data decision times jumped together by
0.61 ps from 3e-14 s down, where the earlier decks showed a jump of 0.33 ps
on rising data. With the breakpoints read from a late copy of the edge,
which puts no breakpoint in the transient, it still moved them by
0.644 ps. The same start moved hd dfxtp_1's T0 from 3.598 ps to 3.907 ps,
8.6%, while its convergence rerun moved its window lines by 0.259 ps, so T0
depends on how the deck brings the cell to its old level by more than the
convergence check can see. A first form of the breakpoints stopped on
time, which puts a breakpoint in the transient, and a second stopped at 90%
of the gate edge itself, which let the latch's falling-data bisection settle
on trials halted before the data had reached its loop. None of these decks
is in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The convergence rerun took its own output lag but samples only the
       baseline's fit range, while the baseline's lag of 34.33 ps came from
       its 1 ps sample. A rerun that repeats the baseline exactly got
       27.81 ps and failed convergence_t0 at 6.55 ps against 0.5 ps.
     - high
     - The rerun takes the baseline's lag. A convergence_lag check compares
       the rerun's own lag with the baseline's over the distances that the
       rerun sampled, within 0.5 ps.
     - ``tests/test_latch_timing.py`` lag convergence just inside and past
       0.5 ps, and a rerun at the baseline's lag that keeps its window
       lines while its own lag would lose the shallow 300 ps.
   * - L2
     - Timed by the loop, the latch's held-out clock-to-Q and window checks
       compare the loop time with a model fitted to it and cannot fail.
       Against Q's own band entry, held-out errors reach 1.03 and 5.66 of
       their bounds and the model window is 2.05 to 2.81 times Q's, 44 ps
       to 64 ps against the 21.4 ps cap. All are pessimistic.
     - high
     - A settling check judges Q's own band entry against the model at the
       held-out and deepest points of every side. Where Q never left its
       band it is judged as settling at the edge. The latch misses it by
       779.0 ps against 2.0 ps, so it is characterised for its tables only
       and stands in ``signoff/pending``.
     - ``tests/test_latch_timing.py`` settling cases; the latch's run at
       commit 4fcc018 (datasheet section 4.6).
   * - L3
     - The table's shallowest searches on falling data reach 4.7e-12 s to
       1.4e-11 s, where the fall-capture lag is 39 ps to 49 ps, above the
       lag. That side's window is 0.90 to 0.97 of Q's there.
     - medium
     - Not changed. The datasheet claims the bound only over the sampled
       distances and gives these figures.
     - Datasheet section 4.6.
   * - L4
     - The lag comes from a 1 ps sample that resolves before the reference
       D-to-Q, and with all four sides at one lag T0 is 2.71 times Q's
       window at the anchor. The factor was stated nowhere.
     - medium
     - The datasheet states the factor. The settling check fails a model
       this far from Q.
     - Datasheet section 4.6; the settling check.
   * - L5
     - At ss_n40C_1v44 the breakpoints stopped latch trials 40 ps to 80 ps
       before the gate edge as not captured, which full runs captured,
       because the gate's own buffers turn off 432 ps after the edge there.
     - medium
     - The breakpoints are not in the project. A later form must also wait
       for the data time plus the reference delay, which made all 26 ss
       trials agree with full runs.
     - None yet; the breakpoints are not built.
   * - L6
     - The operating-point start checked only Q at time 0, and the
       probe's polarity accepted kicks 1 nV about half the supply.
     - low
     - Not in the project with the faster decks.
     - None yet.
   * - L7
     - With the breakpoints the excursion is read only up to the stop.
     - low
     - Not in the project with the breakpoints.
     - None yet.
   * - L8
     - No test ran the convergence of a latch, the window deck's lag lines
       or the refusals of ``run_window``.
     - medium
     - Tests added.
     - ``tests/test_latch_timing.py`` window-deck and refusal cases, and
       the lag convergence cases.
   * - L9
     - The latch's tests computed expected brackets with the functions
       under test and gave every sample one lag.
     - medium
     - The new lag tests put a larger lag on a shallow sample outside the
       rerun's range. The bracket test still compares with the functions
       it tests.
     - ``tests/test_latch_timing.py``.
   * - L10
     - A non-finite lag gave an answer that depended on the order.
     - low
     - ``output_lag`` refuses a non-finite lag.
     - ``tests/test_latch_timing.py`` garbled lag in both orders.

11. Review of the latch timed by Q's band entry
-----------------------------------------------

The loop timing of section 10 was replaced. Every latch trial is now timed
where Q last enters the 10% band of its final rail, tau comes from the
loop's decisions, a side that leaves its band only below a distance d_leave
is timed and anchored on its samples below it, and its window searches stop
at d_leave (datasheet section 4.6). The output lag, its convergence check and
the settling check are gone, so rows L1, L2, L4 and L8 to L10 no longer
apply and their tests went with the code. The plan asked for t_min where
every counted side's Q slope lies within 2% of tau, and the latch fails that
rule on two sides for the whole sampled range. t_min is instead the latest
first fitted Q point of the counted sides, as for the flip-flops, whose Q
slopes depart from tau by up to 11%. The repeated table search now runs about
the convergence rerun's own balance point for every cell, and the searches
take their ends from the baseline's own trials.

A reviewer who had no part in the change received the requirements, the plan
and the change, and broke it with its own ngspice runs of the project's
decks at tt_025C_1v80, at other slews and loads, and with probes at
ss_n40C_1v44 and ff_100C_1v95. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - M1
     - T0 moves with slew and load. At a clock and data slew index of
       0.650743 ns, Q's time past its reference delay at fixed distances
       moved by +130.4 ps and +135 ps on rising data and +28.0 ps and
       +30.7 ps on falling data, so the latch's T0 became 2.13 times as
       large, 46.9 ps of time-equivalent error against the 21.45 ps bound.
       hd dfxtp_1's rising data moved +29.8 ps at the same slew. At a load
       of 61.25 fF neither other side left its band down to 1e-17 s and T0
       fell to 0.61 to 0.71 of its value. Every check runs at the reference
       slew and load alone.
     - high
     - The window table and the Liberty comment name the reference slew
       and load of every cell, and T0 is claimed there alone. T0 at other
       conditions is not characterised and stands in ``signoff/pending`` as
       ``stasync:model:slew_load`` with these figures.
     - ``tests/test_window_table.py`` and ``tests/test_liberty.py``
       reference cases; the pending row.
   * - M2
     - The latch's reference delay is its D-to-Q delay timed at Q's band
       entry (396.02 ps and 268.73 ps), not the Liberty D-to-Q arc at 50%
       at the same point (349.42 ps and 244.84 ps). A lifetime stage that
       took the Liberty arc would get a window 1.52 times too small,
       26.0 ps of time-equivalent error.
     - medium-high
     - The window table writes each data edge's reference delay and the
       share of the supply at which Q is timed (``reference_delay``,
       ``reference_level``), and the Liberty comment beside the attributes
       gives both.
     - ``tests/test_window_table.py`` round trip and garbled reference
       entries; ``tests/test_liberty.py`` comment of a latch and a
       flip-flop.
   * - M3
     - Q's hover level is 0.80 of the supply at tt but 0.918 at
       ff_100C_1v95 and 0.033 at ss_n40C_1v44, inside a final band. There a
       capturing side enters its band while the loop still hovers, its Q
       slope falls to 3.4 ps against a tau of 30.4 ps (ff), and the baseline
       fit raises, which withdrew the latch's timing tables too.
     - medium-high
     - A failure of the metastability part keeps the cell's timing tables
       and leaves out its attributes. A side that reaches its band during
       the hover is not modelled yet, and stands in ``signoff/pending`` as
       ``stasync:latch:hover_in_band`` until the latch's corners are built.
     - ``tests/test_runner.py`` cases of each kind of failed
       metastability part; the pending row.
   * - M4
     - With the latch in the CI sample, CI was expected to take about
       53 minutes on two cores, over the 50-minute budget of the plan.
     - medium
     - The searches take their ends from the baseline's trials and reuse a
       found d_leave, which took the latch's searches from 686 s to 275 s,
       and the decks of all cells share one pool without phases. The
       clean-clone CI run is timed and its minutes stand in the README.
     - The README's minutes of that run.
   * - M5
     - The latch's falling-data other side has only two timed fitted
       points, the first 13.7 ps below the 9 tau anchor. A d_leave below
       1e-16 s, which the slew and load of M1 give, left one point and
       withdrew the cell.
     - low
     - A band side whose first timed point lies past the anchor takes a_q
       there, and one timed fitted point suffices.
     - ``tests/test_latch_timing.py`` anchor cases.

The reviewer also found sound the d_leave stop and its reuse, the rank
rules of a band side, the known search ends, the repeat about the rerun's
balance point, the convergence of the window lines and the held-out check of
Q, which judges ranks below t_min as well.

12. Constraint tables against direct runs
-----------------------------------------

A check of the committed sample against direct bisections found setup and
hold values past the specification's bound (K1). Reviews of the repaired
decks, by stubbed runs that stand in a smooth function for ngspice, found
the cases K2 to K8, and a check of the committed sample at slow clock slews
found K9. Each finding and its cover are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - K1
     - A 2 ps bisection, a step of 1/800 of the run and the 3 by 3 index
       missed the 2 ps bound against direct runs.
     - high
     - A 0.1 ps bisection, and index points where the lookup between grid
       points misses. The step is K9's.
     - ``tests/test_constraint_direct.py``.
   * - K2
     - A boundary bent with opposite signs along the two slews passes at
       every interval centre. With the kit's hd dfxtp_1 tables as a stand-in
       boundary, the refined setup table missed by -5.70 ps against 5.13 ps
       at an edge midpoint.
     - high
     - The lookup is judged at every edge midpoint as well as the centre.
     - Saddle case in ``tests/test_constraint_grid.py``.
   * - K3
     - A centre that missed became an edge midpoint of a one-axis
       refinement and was not judged again.
     - medium
     - A verdict stands only for the lookup it judged, and a point whose
       lookup moved by more than 1e-18 s is judged again.
     - Verdict cases and the bent boundary's second judging deck in
       ``tests/test_constraint_grid.py``.
   * - K4
     - A bend that is not even about the midpoint passes every judged
       point. A hold kinked at a data slew of 0.1 misses by +2.94 ps against
       2.00 ps, and a setup with an 8 ps tanh step by +5.81 ps against
       2.74 ps.
     - medium
     - Not fixed. The direct check judges quarter points of the first and
       last intervals of the sample.
     - Listed misses in ``tests/test_constraint_grid.py`` and
       ``stasync:constraint:off_midpoint_bends``.
   * - K5
     - The direct check judged between grid points only points that the
       characterisation had judged, with the same deck and step.
     - medium
     - The direct check judges quarter points, which the method never
       judges, at a finer step of another rule (K9).
     - ``tests/test_constraint_direct.py`` and
       ``stasync:proof:constraint_direct``.
   * - K6
     - The writer accepted garbled checks between grid points, among them a
       bracket of -1 s to 1 s, one check for a whole 3 by 3 arc and an error
       of 0 for a 79 ps miss.
     - low
     - The writer checks each bracket, error, bound, lookup and point
       against the arc's own tables and index.
     - Garbled cases in ``tests/test_liberty.py``.
   * - K7
     - A new grid point found inside its bracket on one data edge and
       outside on the other is bisected again in full on both. Over 300
       random stand-in boundaries that re-ran 1.3% of the transients.
     - low
     - Not fixed. Bisecting only the data edges outside moved the written
       stand-in tables by at most 0.11 ps.
     - The review's count only.
   * - K8
     - Each bracketed bisection spans 4 bounds either side of a lookup that
       the round before judged. For a point judged to pass, the bracket of
       the judging case would do, two steps fewer, 3.1% of the transients
       over 150 stand-in boundaries.
     - low
     - Not fixed.
     - The review's count only.
   * - K9
     - The default chgtol left the step to a cap of 1/800 of the run. hd
       dfxtp_1's hold at clock slew 1.25 ns missed by 2.9 ps (commit
       e8d6e64).
     - high
     - chgtol 1e-17 C, the trapezoidal rule.
     - Step and slow-clock hold tests.
