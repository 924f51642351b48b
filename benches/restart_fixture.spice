* ============================================================================
* restart_fixture.spice : tick_osc with bench switches that hold its state
* ============================================================================

* ---------------------------------------------------------------------------
* Schedule, seconds
* ---------------------------------------------------------------------------

* PD is released at pd_release and the bias lines settle with the states
* held. The states are let go at force_end, which is t = 0 of the figure.
.param pd_release = 100n
.param force_end  = 1u
.param run_end    = 4.6u
.param edge       = 2n

* ---------------------------------------------------------------------------
* Supplies, reference and pins
* ---------------------------------------------------------------------------

VDD   VDD   0    {vdd}
VLOG  VLOG  0    {vdd}
VREFS VREFS 0    0.6
VPD   PD    0    PWL(0 {vdd} {pd_release} {vdd} {pd_release + edge} 0)
VFRC  FORCE 0    PWL(0 {vdd} {force_end} {vdd} {force_end + edge} 0)

VT0   TRIM0 0    {trim0*vdd}
VT1   TRIM1 0    {trim1*vdd}
VT2   TRIM2 0    {trim2*vdd}
VT3   TRIM3 0    {trim3*vdd}

* ---------------------------------------------------------------------------
* One macro with its forced state
* ---------------------------------------------------------------------------

* Bench switches hold CA, CB, Q and QB at a rail each (1 for VDD, 0 for
* VSS) until FORCE falls. They overpower the latch's gates, which are small.
* The operating point is taken in power-down, as in the osc bench, because
* with PD low it does not converge.
.subckt restart_cell VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OSC
+ ca=0 cb=0 q=0 qb=1
RREF  VREFS VREF 10k
CREF  VREF  0    1p
XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XL    OSCN  OSC  VLOG 0 sg13g2_inv_1

ECA   FCA   0    VDD 0 {ca}
ECB   FCB   0    VDD 0 {cb}
EQ    FQ    0    VDD 0 {q}
EQB   FQB   0    VDD 0 {qb}
SCA   xdut.ca       FCA FORCE 0 SFORCE
SCB   xdut.cb       FCB FORCE 0 SFORCE
SQ    xdut.xring_q  FQ  FORCE 0 SFORCE
SQB   xdut.xring_qb FQB FORCE 0 SFORCE
.model SFORCE sw vt={vdd/2} vh=0 ron=10 roff=1e12
.ends restart_cell
