* =============================================================================
* synthetic_push_out.spice
* Flop whose clock-to-Q grows as setup shrinks
* =============================================================================
* Q moves from the deck's level v0 to v1 through a 20 ps tanh centred on the
* clock edge plus a delay. The delay is 100 ps while the data edge td1 leads
* the clock edge by 200 ps or more, and grows by 0.25 ps for each ps of setup
* below that, so clock-to-Q is 10% late at 160 ps of setup and 5% late at
* 180 ps. Any data edge further ahead gives the same 100 ps.
*
* td1, v0 and v1 are the global parameters of decks/constraint.sp, which
* alterparam and reset evaluate afresh for each run. The clock edge is fixed
* at 1.19 ns, where constraints.case() puts it for 100 ps probe delays and
* 100 ps ramps; tests/test_push_out.py checks that it still does.

.subckt stasync_test_push_out CLK D VGND VNB VPB VPWR Q
.param clock=1.19e-9 base=100e-12 knee=200e-12 slope=0.25
.param crossing={clock + base + slope * max(0, knee - (clock - td1))}
bq q vgnd v = v(vpwr) * ({v0} + ({v1} - {v0}) * (1 + tanh((time - {crossing}) / 20e-12)) / 2)
.ends
