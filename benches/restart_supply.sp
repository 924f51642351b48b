* restart_supply: tick_osc through a slow supply ramp and a supply dip

.param trim3=1 trim2=0 trim1=0 trim0=0

* ---------------------------------------------------------------------------
* Supply, seconds and volts
* ---------------------------------------------------------------------------

* VDD ramps from 0 V over 10 us, holds for 6 us, falls to 0.6 V in 1 us,
* stays there for 1 us and comes back in 1 us. The rail settles at 10 us
* and at 19 us.
.param ramp_end  = 10u
.param dip_start = 16u
.param dip_low   = 0.6
.param dip_edge  = 1u
.param dip_hold  = 1u
.param run_end   = 24u

VDD   VDD   0    PWL(0 0 {ramp_end} {vdd} {dip_start} {vdd}
+                  {dip_start + dip_edge} {dip_low}
+                  {dip_start + dip_edge + dip_hold} {dip_low}
+                  {dip_start + 2*dip_edge + dip_hold} {vdd})

* ---------------------------------------------------------------------------
* Reference, power-down and trim
* ---------------------------------------------------------------------------

* VREF is there from the start and PD is held low throughout, with no
* counter to park the macro.
VREFS VREFS 0    0.6
RREF  VREFS VREF 10k
CREF  VREF  0    1p
VPD   PD    0    0

* trim pins follow the rail
ET0   TRIM0 0    VDD 0 {trim0}
ET1   TRIM1 0    VDD 0 {trim1}
ET2   TRIM2 0    VDD 0 {trim2}
ET3   TRIM3 0    VDD 0 {trim3}

* ---------------------------------------------------------------------------
* Macro and OSC load
* ---------------------------------------------------------------------------

XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XL    OSCN  OSC  VDD 0 sg13g2_inv_1

.tran 1n {run_end}

* ---------------------------------------------------------------------------
* Data for tools/restart_measure.py
* ---------------------------------------------------------------------------

.control
save v(vdd) v(osc) v(xdut.ca) v(xdut.cb) v(xdut.ta) v(xdut.tb)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata restart_supply.dat v(vdd) v(osc) v(xdut.ca) v(xdut.cb) v(xdut.ta) v(xdut.tb)
.endc

.end
