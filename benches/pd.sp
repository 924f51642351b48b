* pd: tick_osc held in power-down, VDD current after 2 us

.param trim3=1 trim2=0 trim1=0 trim0=0
.include ../build/logic/tick_ready.spice

* supplies ramp from 0 V with PD high, so the start needs no operating point
VDD   VDD  0    PWL(0 0 200n {vdd})
VREFS VREFS 0   PWL(0 0 200n 0.6)
RREF  VREFS VREF 10k
CREF  VREF 0    1p
VT0   TRIM0 0   PWL(0 0 200n {trim0*vdd})
VT1   TRIM1 0   PWL(0 0 200n {trim1*vdd})
VT2   TRIM2 0   PWL(0 0 200n {trim2*vdd})
VT3   TRIM3 0   PWL(0 0 200n {trim3*vdd})

* PD high from the start, through two kit inverters on their own supply
VLOG  VLOG 0    PWL(0 0 200n {vdd})
VPDS  PDS  0    PWL(0 0 200n {vdd})
XPDI1 PDN  PDS  VLOG 0 sg13g2_inv_1
XPDI2 PD   PDN  VLOG 0 sg13g2_inv_1

XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc

* counter on its own supply, asleep, for its leakage alone
VCNT  VCNT 0    PWL(0 0 200n {vdd})
XCNT  OSC  PD   VCNT CLK CLKOK OSCPD VCNT 0 tick_ready

.tran 10n 4u 0 1n

* Idle current comes from the transient, never an operating point, because a
* failed operating point can leave the latch anywhere.
.control
run
meas tran idd_avg avg i(vdd) from=2u to=4u
meas tran osc_max max v(osc) from=2u to=4u
meas tran counter_avg avg i(vcnt) from=2u to=4u
let idd_na = -idd_avg*1e9
let counter_leak_na = -counter_avg*1e9
print idd_na osc_max counter_leak_na
.endc

.end
