* ============================================================================
* wake_power.sp : first start of tick_osc after the supply ramp
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0

.param ramp_end    = 1u
.param rst_release = 1.2u
.param run_end     = 5.9u

.include wake_fixture.spice

* pd stays low, so the release of rst_n starts the macro
VPDS  PDS   0    0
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
