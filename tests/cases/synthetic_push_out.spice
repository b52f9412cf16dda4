* =============================================================================
* synthetic_push_out.spice
* Flops whose clock-to-Q grows as setup shrinks
* =============================================================================
* Q moves from the deck's level v0 to v1 through a 20 ps tanh centred on the
* clock edge plus a delay. The delay is 100 ps while the data edge td1 leads
* the clock edge by the knee or more, and grows by 0.25 ps for each ps of
* setup below that. stasync_test_push_out has its knee at 200 ps, so
* clock-to-Q is 10% late at 160 ps of setup and 5% late at 180 ps. Any data
* edge further ahead gives the same 100 ps.
*
* The other two cells move the knee beyond the setup bracket end of 350 ps,
* which constraints.case() sets for 100 ps probe delays and 100 ps ramps.
* At the bracket end stasync_test_push_out_inside is 7.5% late (knee 380 ps)
* and stasync_test_push_out_past 12.5% late (knee 400 ps).
*
* a1 and o1, whose sum is td1, and v0, v1, w and sr are the global
* parameters of decks/constraint.sp, which alterparam and reset evaluate
* afresh for each run. The clock edge
* crosses 50% at w + sr/2 after the storing pulse ends, which is at 0.44 ns
* for 100 ps probe delays; tests/test_push_out.py checks that it still is.

.subckt stasync_test_push_out CLK D VGND VNB VPB VPWR Q knee=200e-12
.param stored=0.44e-9 base=100e-12 slope=0.25
.param clock={stored + w + sr / 2}
.param crossing={clock + base + slope * max(0, knee - (clock - a1 - o1))}
bq q vgnd v = v(vpwr) * ({v0} + ({v1} - {v0}) * (1 + tanh((time - {crossing}) / 20e-12)) / 2)
.ends

.subckt stasync_test_push_out_inside CLK D VGND VNB VPB VPWR Q
x1 CLK D VGND VNB VPB VPWR Q stasync_test_push_out knee=380e-12
.ends

.subckt stasync_test_push_out_past CLK D VGND VNB VPB VPWR Q
x1 CLK D VGND VNB VPB VPWR Q stasync_test_push_out knee=400e-12
.ends
