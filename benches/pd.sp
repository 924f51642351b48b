* pd: tick_osc parked by its counter, VDD current over the last 2 us

.param trim3=1 trim2=0 trim1=0 trim0=0
.include ../build/logic/tick_ready.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* VREF is up from the start and every rail stays at 0 V for the first
* microsecond, as when the shared reference is up before the core rail, so
* the reference's load with the macro unpowered can be read. The rails then
* ramp over 200 ns, so the start needs no operating point.
.param up = 1u
VDD   VDD  0    PWL(0 0 {up} 0 {up + 200n} {vdd})
VREFS VREFS 0   0.6
RREF  VREFS VREF 10k
CREF  VREF 0    1p
VT0   TRIM0 0   PWL(0 0 {up} 0 {up + 200n} {trim0*vdd})
VT1   TRIM1 0   PWL(0 0 {up} 0 {up + 200n} {trim1*vdd})
VT2   TRIM2 0   PWL(0 0 {up} 0 {up + 200n} {trim2*vdd})
VT3   TRIM3 0   PWL(0 0 {up} 0 {up + 200n} {trim3*vdd})

* ---------------------------------------------------------------------------
* Counter, reset and pd
* ---------------------------------------------------------------------------

* rst_n released 300 ns after the ramp starts with pd low, pd raised 1 us
* after it once OSC runs, through kit inverters on the counter's supply
VLOG  VLOG 0    PWL(0 0 {up} 0 {up + 200n} {vdd})
VPDS  PDS  0    PWL(0 0 {up + 1u} 0 {up + 1.002u} {vdd})
XPDI1 PDN  PDS  VLOG 0 sg13g2_inv_1
XPDI2 PDQ  PDN  VLOG 0 sg13g2_inv_1
VRSTS RSTS 0    PWL(0 0 {up + 300n} 0 {up + 302n} {vdd})
XRST1 RSTB RSTS VLOG 0 sg13g2_inv_1
XRST2 RST_N RSTB VLOG 0 sg13g2_inv_1

* The counter runs the macro to its second falling OSC edge after pd rises
* and then parks it, so both are in their real sleep state. The counter has
* its own supply, so VDD's current is the macro's alone.
VCNT  VCNT 0    PWL(0 0 {up} 0 {up + 200n} {vdd})
XCNT  OSC  PDQ  RST_N CLK CLKOK PD VCNT 0 tick_ready
XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc

.tran 10n {up + 7u} 0 1n

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

* The row pd_park holds the park within 2 us of pd rising, so the window
* starts 2 us or more after the park. Idle current comes from the transient,
* never an operating point, because a failed operating point can leave the
* latch anywhere. VREF's current is read unpowered, running and parked, as a
* magnitude, because VREF can sink a little current as well as source it.
.control
run
let t_up = 1e-6
meas tran supply avg v(vdd) from=$&t_up+2e-6 to=$&t_up+3e-6
let half = supply/2
meas tran parked when v(pd)=$&half rise=1 from=$&t_up+1e-6
let parked_us = (parked - t_up - 1e-6)*1e6
meas tran idd_avg avg i(vdd) from=$&t_up+5e-6 to=$&t_up+7e-6
meas tran osc_max max v(osc) from=$&t_up+5e-6 to=$&t_up+7e-6
meas tran counter_avg avg i(vcnt) from=$&t_up+5e-6 to=$&t_up+7e-6
meas tran vref_off_avg avg i(vrefs) from=0.5e-6 to=$&t_up
meas tran vref_on_avg avg i(vrefs) from=$&t_up+0.6e-6 to=$&t_up+1e-6
meas tran vref_pd_avg avg i(vrefs) from=$&t_up+5e-6 to=$&t_up+7e-6
let idd_na = -idd_avg*1e9
let counter_leak_na = -counter_avg*1e9
let sum_na = idd_na + counter_leak_na
let vref_off_na = abs(vref_off_avg)*1e9
let vref_on_na = abs(vref_on_avg)*1e9
let vref_pd_na = abs(vref_pd_avg)*1e9
print parked_us idd_na osc_max counter_leak_na sum_na
print vref_off_na vref_on_na vref_pd_na
.endc

.end
