* ============================================================================
* osc_fixture.spice : tick_osc with its sources and OSC load
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

VDD   VDD  0    {vdd}
VREFS VREFS 0   0.6
RREF  VREFS VREF 10k
* reference line load, which also keeps ngspice's steps on VREF finite
CREF  VREF 0    1p

* ---------------------------------------------------------------------------
* Trim pins from the rails
* ---------------------------------------------------------------------------

VT0   TRIM0 0   {trim0*vdd}
VT1   TRIM1 0   {trim1*vdd}
VT2   TRIM2 0   {trim2*vdd}
VT3   TRIM3 0   {trim3*vdd}

* ---------------------------------------------------------------------------
* PD through two kit inverters, released at 100 ns
* ---------------------------------------------------------------------------

* kit cells sit on their own supply, so VDD's current is the macro's alone
VLOG  VLOG 0    {vdd}
VPDS  PDS  0    PWL(0 {vdd} 100n {vdd} 102n 0)
XPDI1 PDN  PDS  VLOG 0 sg13g2_inv_1
XPDI2 PD   PDN  VLOG 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Macro and the counter cells that OSC drives
* ---------------------------------------------------------------------------

XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XL1   OSCN OSC  VLOG 0 sg13g2_inv_1
XL2   CLK  OSC  VLOG VLOG 0 sg13g2_lgcp_1
