* osc: tick_osc at mid-code, OSC loaded by the counter's cells

.param trim3=1 trim2=0 trim1=0 trim0=0
.include osc_fixture.spice

.tran 0.5n 4.5u

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

* Edges 3 to 7 are used, after the start-up ramp. A sample that stops has no
* edges in the last microsecond and prints oscillates = 0.
.control
run
meas tran osc_pp pp v(osc) from=3.5u to=4.5u
meas tran supply avg v(vdd) from=0 to=100n
let half = supply/2
let oscillates = osc_pp gt 0.8*supply
print oscillates
meas tran t_rise3 when v(osc)=$&half rise=3
meas tran t_rise7 when v(osc)=$&half rise=7
meas tran t_fall3 when v(osc)=$&half fall=3
meas tran idd_avg avg i(vdd) from=$&t_rise3 to=$&t_rise7
let period = (t_rise7 - t_rise3)/4
let freq_mhz = 1e-6/period
let duty_pct = 100*(t_fall3 - t_rise3)/period
let idd_ua = -idd_avg*1e6
print freq_mhz duty_pct idd_ua
.endc

.end
