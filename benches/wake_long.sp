* ============================================================================
* wake_long.sp : wake-up of tick_osc after a long sleep, TA and TB discharged
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0

.param ramp_end    = 1u
.param rst_release = 1.2u
.param long_wake   = 4.2u
.param hold_start  = {long_wake - 20n}
.param run_end     = 8.9u
.param edge        = 2n

.include wake_fixture.spice

* ---------------------------------------------------------------------------
* Long sleep
* ---------------------------------------------------------------------------

* pd follows the supply ramp up, so the reset parks the macro, and it sleeps
* for 3 us after the reset is released.
VPDS  PDS   0    PWL(0 0 {ramp_end} {vdd} {long_wake} {vdd} {long_wake + edge} 0)
VPDT  PDT   0    0
VKE   KICKE 0    0
VKL   KICKL 0    0

* Bench switches on the inner nets pull TA and TB low for the last 20 ns of
* the sleep against the power-down pull-ups. They open at the pd source
* edge, ahead of the macro's own release through the counter.
VHOLD HOLD  0    PWL(0 0 {hold_start} 0 {hold_start + 1n} {vdd}
+                  {long_wake} {vdd} {long_wake + 1n} 0)
SHTA  xdut.ta 0  HOLD 0 SHOLD
SHTB  xdut.tb 0  HOLD 0 SHOLD
.model SHOLD sw vt={vdd/2} vh=0 ron=10 roff=1e12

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
