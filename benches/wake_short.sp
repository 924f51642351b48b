* ============================================================================
* wake_short.sp : wake-up of tick_osc after a short sleep
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0

.param ramp_end    = 1u
.param rst_release = 1.2u
.param short_sleep = 1.9u
.param short_wake  = 3.4u
.param run_end     = 8.15u
.param edge        = 2n

.include wake_fixture.spice

* ---------------------------------------------------------------------------
* Short sleep
* ---------------------------------------------------------------------------

* pd is high for 1.5 us, which outlasts the entry latency of two OSC periods
* at every corner, so the macro parks before it is released. It rises after
* the counter's first falling edge, because a pd that rises before it parks
* the macro at that edge with no CLK pulse.
VPDS  PDS   0    PWL(0 0 {short_sleep} 0 {short_sleep + edge} {vdd}
+                  {short_wake} {vdd} {short_wake + edge} 0)
VPDT  PDT   0    0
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
