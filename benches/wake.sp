* ============================================================================
* wake.sp : wake-up of tick_osc after a sleep entered at a comparator trip
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0

.param ramp_end    = 1u
.param rst_release = 1.2u
.param trip_arm    = 1.7u
.param trip_wake   = 3.5u
.param run_end     = 8.25u
.param edge        = 2n

.include wake_fixture.spice

* ---------------------------------------------------------------------------
* Trip sleep
* ---------------------------------------------------------------------------

* A bench switch latches PDT high at the first TA fall after trip_arm and
* holds it to trip_wake, so pd rises as CA reaches its trip point at every
* corner. trip_arm lies after the first edge, so the sleep starts at the
* second trip, after the counter's first falling edge. A pd that rises
* before that edge parks the macro at it with no CLK pulse. The control is
* ARM - TA, with thresholds outside the range that TA alone can reach.
VPDS  PDS   0    0
VARM  ARM   0    PWL(0 0 {trip_arm} 0 {trip_arm + edge} {vdd}
+                  {trip_wake} {vdd} {trip_wake + edge} {-vdd}
+                  {trip_wake + 20n} {-vdd} {trip_wake + 20n + edge} 0)
VLIFT LIFT  0    {vdd}
STRIP LIFT  PDT  ARM xdut.ta STRIP
RTRIP PDT   0    100k
.model STRIP sw vt={-0.5*vdd} vh={vdd} ron=10 roff=1e12

VKE   KICKE 0    0
VKL   KICKL 0    0

.tran 5n {run_end}

.control
save v(vdd) v(pd) v(rst_n) v(osc) v(clk) v(clk_ok) v(osc_pd) v(pdm)
+    v(xdut.ta) v(xdut.tb) v(xdut.ca) v(xdut.cb) v(xdut.nd) v(xdut.vb1)
+    v(xdut.vb2)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat v(vdd) v(pd) v(rst_n) v(osc) v(clk) v(clk_ok) v(osc_pd)
+    v(pdm) v(xdut.ta) v(xdut.tb) v(xdut.ca) v(xdut.cb) v(xdut.nd) v(xdut.vb1)
+    v(xdut.vb2)
.endc

.end
