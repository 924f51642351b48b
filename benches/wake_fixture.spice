* ============================================================================
* wake_fixture.spice : tick_osc, its counter and drivers for wake decks
* ============================================================================

* The deck sets ramp_end and rst_release, drives PDS and PDT (the two pd
* requests, NOR-ed) and KICKE and KICKL (pulses laid over osc_pd).

.include ../build/logic/tick_ready.spice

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

* rst_release lies after ramp_end, so VDD is within its range before the
* counter leaves reset
VRSTS RSTS  0    PWL(0 0 {rst_release} 0 {rst_release + 2n} {vdd})
XRST1 RSTB  RSTS VDD 0 sg13g2_inv_1
XRST2 RST_N RSTB VDD 0 sg13g2_inv_1

XPDI1 PDN   PDS  PDT VDD 0 sg13g2_nor2_1
XPDI2 PD    PDN  VDD 0 sg13g2_inv_1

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
* one-shots of the park decks would cut trtol to 1, which stopped the run
* at the trip sleep, so xtrtol keeps the default of 7.
.option reltol=1e-5 chgtol=1e-15 xtrtol=7
