* ============================================================================
* wake_park_wide.sp : osc_pd pulses of 10 ns and 30 ns, about 2 ns after an OSC fall
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0

.param ramp_end    = 1u
.param rst_release = 1.2u
.param kick_start  = 3.9u
.param kick_step   = 1.4u
.param park_delay  = 1p
.param park_first  = 10
.param park_second = 30
.param run_end     = {kick_start + 2*kick_step}
.param edge        = 2n

.include wake_fixture.spice
.include wake_parks.spice

VPDS  PDS   0    0
VPDT  PDT   0    0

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
