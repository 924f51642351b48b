* ============================================================================
* wake.sp : wake-ups of tick_osc with its clock-ready counter
* ============================================================================

.param trim3=1 trim2=0 trim1=0 trim0=0
.include ../build/logic/tick_ready.spice

* ---------------------------------------------------------------------------
* Schedule, seconds
* ---------------------------------------------------------------------------

.param ramp_end    = 1u
.param rst_release = 1.2u
.param trip_arm    = 5.5u
.param trip_wake   = 8u
.param short_sleep = 12.2u
.param short_wake  = 14.2u
.param long_sleep  = 19.4u
.param long_wake   = 22.4u
.param hold_start  = {long_wake - 20n}
.param run_end     = 32u
.param edge        = 2n

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

VDD   VDD   0    PWL(0 0 {ramp_end} {vdd})
VREFS VREFS 0    0.6
RREF  VREFS VREF 10k
CREF  VREF  0    1p

VT0   TRIM0 0    {trim0*vdd}
VT1   TRIM1 0    {trim1*vdd}
VT2   TRIM2 0    {trim2*vdd}
VT3   TRIM3 0    {trim3*vdd}

* ---------------------------------------------------------------------------
* Reset and power-down request through kit cells
* ---------------------------------------------------------------------------

VRSTS RSTS  0    PWL(0 0 {rst_release} 0 {rst_release + edge} {vdd})
XRST1 RSTB  RSTS VDD 0 sg13g2_inv_1
XRST2 RST_N RSTB VDD 0 sg13g2_inv_1

VPDS  PDS   0    PWL(0 0 {short_sleep} 0 {short_sleep + edge} {vdd}
+                  {short_wake} {vdd} {short_wake + edge} 0
+                  {long_sleep} 0 {long_sleep + edge} {vdd}
+                  {long_wake} {vdd} {long_wake + edge} 0)
XPDI1 PDN   PDS  PDT VDD 0 sg13g2_nor2_1
XPDI2 PD    PDN  VDD 0 sg13g2_inv_1

* Trip sleep: a bench switch latches PDT high at the first TA fall after
* trip_arm and holds it to trip_wake, so pd rises as CA reaches its trip
* point at every corner without a second run. The control is ARM - TA, with
* thresholds outside the range that TA alone can reach.
VARM  ARM   0    PWL(0 0 {trip_arm} 0 {trip_arm + edge} {vdd}
+                  {trip_wake} {vdd} {trip_wake + edge} {-vdd}
+                  {trip_wake + 20n} {-vdd} {trip_wake + 20n + edge} 0)
VLIFT LIFT  0    {vdd}
STRIP LIFT  PDT  ARM xdut.ta STRIP
RTRIP PDT   0    100k
.model STRIP sw vt={-0.5*vdd} vh={vdd} ron=10 roff=1e12

* Long sleep: bench switches on the inner nets pull TA and TB low for the
* last 20 ns of the sleep against the power-down pull-ups. They open at the
* pd source edge, ahead of the macro's own release through the counter.
VHOLD HOLD  0    PWL(0 0 {hold_start} 0 {hold_start + 1n} {vdd}
+                  {long_wake} {vdd} {long_wake + 1n} 0)
SHTA  xdut.ta 0  HOLD 0 SHOLD
SHTB  xdut.tb 0  HOLD 0 SHOLD
.model SHOLD sw vt={vdd/2} vh=0 ron=10 roff=1e12

* ---------------------------------------------------------------------------
* Macro, counter and CLK load
* ---------------------------------------------------------------------------

XDUT  VDD 0 VREF OSC_PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XCNT  OSC PD RST_N CLK CLK_OK OSC_PD VDD 0 tick_ready
XLC1  CLKN1 CLK    VDD 0 sg13g2_inv_1
XLC2  CLKN2 CLK    VDD 0 sg13g2_inv_1
XLK1  OKN   CLK_OK VDD 0 sg13g2_inv_1

* Keep reltol at 1e-5 and chgtol at 1e-15. With the counter's flops on OSC,
* the defaults stop with timestep too small at a comparator trip.
.option reltol=1e-5 chgtol=1e-15

.tran 5n {run_end}

.control
save v(vdd) v(pd) v(rst_n) v(osc) v(clk) v(clk_ok) v(osc_pd)
+    v(xdut.ta) v(xdut.tb) v(xdut.ca) v(xdut.cb) v(xdut.nd) v(xdut.vb1)
+    v(xdut.vb2)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat v(vdd) v(pd) v(rst_n) v(osc) v(clk) v(clk_ok) v(osc_pd)
+    v(xdut.ta) v(xdut.tb) v(xdut.ca) v(xdut.cb) v(xdut.nd) v(xdut.vb1)
+    v(xdut.vb2)
.endc

.end
