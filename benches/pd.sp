* pd: tick_osc parked by its counter, VDD current over the last 2 us

.param trim3=1 trim2=0 trim1=0 trim0=0
.include ../build/logic/tick_ready.spice

* supplies ramp from 0 V, so the start needs no operating point
VDD   VDD  0    PWL(0 0 200n {vdd})
VREFS VREFS 0   PWL(0 0 200n 0.6)
RREF  VREFS VREF 10k
CREF  VREF 0    1p
VT0   TRIM0 0   PWL(0 0 200n {trim0*vdd})
VT1   TRIM1 0   PWL(0 0 200n {trim1*vdd})
VT2   TRIM2 0   PWL(0 0 200n {trim2*vdd})
VT3   TRIM3 0   PWL(0 0 200n {trim3*vdd})

* rst_n released at 300 ns with pd low, pd raised at 1 us once OSC runs,
* through kit inverters on the counter's supply
VLOG  VLOG 0    PWL(0 0 200n {vdd})
VPDS  PDS  0    PWL(0 0 1u 0 1.002u {vdd})
XPDI1 PDN  PDS  VLOG 0 sg13g2_inv_1
XPDI2 PDQ  PDN  VLOG 0 sg13g2_inv_1
VRSTS RSTS 0    PWL(0 0 300n 0 302n {vdd})
XRST1 RSTB RSTS VLOG 0 sg13g2_inv_1
XRST2 RST_N RSTB VLOG 0 sg13g2_inv_1

* The counter runs the macro to its second falling OSC edge after pd rises
* and then parks it, so both are in their real sleep state. The counter has
* its own supply, so VDD's current is the macro's alone.
VCNT  VCNT 0    PWL(0 0 200n {vdd})
XCNT  OSC  PDQ  RST_N CLK CLKOK PD VCNT 0 tick_ready
XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc

.tran 10n 7u 0 1n

* The row pd_park holds the park within 2 us of pd rising, so the window
* starts 2 us or more after the park. Idle current comes from the transient,
* never an operating point, because a failed operating point can leave the
* latch anywhere.
.control
run
meas tran supply avg v(vdd) from=3u to=4u
let half = supply/2
meas tran parked when v(pd)=$&half rise=1 from=1u
let parked_us = (parked - 1e-6)*1e6
meas tran idd_avg avg i(vdd) from=5u to=7u
meas tran osc_max max v(osc) from=5u to=7u
meas tran counter_avg avg i(vcnt) from=5u to=7u
let idd_na = -idd_avg*1e9
let counter_leak_na = -counter_avg*1e9
let sum_na = idd_na + counter_leak_na
print parked_us idd_na osc_max counter_leak_na sum_na
.endc

.end
