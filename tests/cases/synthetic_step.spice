* =============================================================================
* synthetic_step.spice
* Ideal sampling flop with a known balance point
* =============================================================================
* The master node m follows D through a 1 ohm switch while CLK is below half
* the supply and holds on 1 fF once CLK passes it, so the balance point is
* the data crossing half the supply exactly when the clock does (within the
* 1 fs RC). The slave s follows a buffered copy of m while CLK is high. Q
* decides from s through a steep tanh, so only data within about 1e-16 s of
* the balance point leaves Q near mid-rail, and follows through 10 ps of RC,
* so it crosses after the clock edge.

.subckt stasync_test_step CLK D VGND VNB VPB VPWR Q
.model sampler sw vt=0.9 vh=0 ron=1 roff=1e12
smaster d m vpwr clk sampler
cm m vgnd 1f
bcopy c vgnd v = v(m)
sslave c s clk vgnd sampler
cs s vgnd 1f
bmb mb vgnd v = v(vpwr) - v(m)
bq qi vgnd v = v(vpwr) / 2 * (1 + tanh((v(s) - v(vpwr) / 2) * 1e6))
rq qi q 10k
cq q vgnd 1f
.ends
