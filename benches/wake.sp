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
.param kick_start  = 31u
.param kick_step   = 1.4u
.param run_end     = 40u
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
* Short osc_pd pulses in an OSC low phase
* ---------------------------------------------------------------------------

* Once the last wake-up has settled, bench one-shots lay pulses of 1 to 30 ns
* over the counter's osc_pd, as the counter gives when pd falls just after
* its second falling edge. Each arm window lets exactly one falling OSC edge
* through a flip-flop; the early one-shot fires about 2 ns after that edge,
* the late one 120 ns after it. WIDE and WIDL set the widths in ns.
VARME ARME  0    PWL(0 0 {kick_start} 0 {kick_start + edge} {vdd}
+                  {kick_start + 0.5*kick_step} {vdd} {kick_start + 0.5*kick_step + edge} 0
+                  {kick_start + kick_step} 0 {kick_start + kick_step + edge} {vdd}
+                  {kick_start + 1.5*kick_step} {vdd} {kick_start + 1.5*kick_step + edge} 0
+                  {kick_start + 2*kick_step} 0 {kick_start + 2*kick_step + edge} {vdd}
+                  {kick_start + 2.5*kick_step} {vdd} {kick_start + 2.5*kick_step + edge} 0
+                  {kick_start + 3*kick_step} 0 {kick_start + 3*kick_step + edge} {vdd}
+                  {kick_start + 3.5*kick_step} {vdd} {kick_start + 3.5*kick_step + edge} 0)
VWIDE WIDE  0    PWL(0 1 {kick_start + 0.9*kick_step} 1 {kick_start + 0.9*kick_step + edge} 3
+                  {kick_start + 1.9*kick_step} 3 {kick_start + 1.9*kick_step + edge} 10
+                  {kick_start + 2.9*kick_step} 10 {kick_start + 2.9*kick_step + edge} 30)
VARML ARML  0    PWL(0 0 {kick_start + 4*kick_step} 0 {kick_start + 4*kick_step + edge} {vdd}
+                  {kick_start + 4.5*kick_step} {vdd} {kick_start + 4.5*kick_step + edge} 0
+                  {kick_start + 5*kick_step} 0 {kick_start + 5*kick_step + edge} {vdd}
+                  {kick_start + 5.5*kick_step} {vdd} {kick_start + 5.5*kick_step + edge} 0)
VWIDL WIDL  0    PWL(0 3 {kick_start + 4.9*kick_step} 3 {kick_start + 4.9*kick_step + edge} 30)

AKIN  [OSC ARME ARML] [OSCD ARMED ARMLD] KBRIN
AKNV  OSCD OSCND KINV
AKFE  ARMED OSCND NULL NULL FIRED NULL KDFF
AKFL  ARMLD OSCND NULL NULL FIRLD NULL KDFF
AKOUT [FIRED FIRLD] [FIRE FIRL] KBROUT
AKOE  FIRE WIDE 0 KICKE KONEE
AKOL  FIRL WIDL 0 KICKL KONEL
.model KBRIN  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model KINV   d_inverter(rise_delay=1p fall_delay=1p)
.model KDFF   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model KBROUT dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model KONEE  oneshot(cntl_array=[0 100] pw_array=[0 100n] clk_trig={vdd/2}
+                     pos_edge_trig=TRUE out_low=0 out_high={vdd} rise_time=100p
+                     fall_time=100p rise_delay=1p fall_delay=1p retrig=FALSE)
.model KONEL  oneshot(cntl_array=[0 100] pw_array=[0 100n] clk_trig={vdd/2}
+                     pos_edge_trig=TRUE out_low=0 out_high={vdd} rise_time=100p
+                     fall_time=100p rise_delay=120n fall_delay=1p retrig=FALSE)

* ---------------------------------------------------------------------------
* Macro, counter and CLK load
* ---------------------------------------------------------------------------

* The macro's PD is the counter's osc_pd with the bench pulses laid over it.
XDUT  VDD 0 VREF PDM TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XCNT  OSC PD RST_N CLK CLK_OK OSC_PD VDD 0 tick_ready
XKOR  PDMN  OSC_PD KICKE KICKL VDD 0 sg13g2_nor3_1
XKDR  PDM   PDMN VDD 0 sg13g2_inv_1
XLC1  CLKN1 CLK    VDD 0 sg13g2_inv_1
XLC2  CLKN2 CLK    VDD 0 sg13g2_inv_1
XLK1  OKN   CLK_OK VDD 0 sg13g2_inv_1

* Keep reltol at 1e-5 and chgtol at 1e-15. With the counter's flops on OSC,
* the defaults stop with timestep too small at a comparator trip. The
* one-shots would cut trtol to 1, which stopped the run at the trip sleep,
* so xtrtol keeps the default of 7.
.option reltol=1e-5 chgtol=1e-15 xtrtol=7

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
