* restart_b: tick_osc released from the latch state Q/QB = 10

.param trim3=1 trim2=0 trim1=0 trim0=0
.include restart_fixture.spice

* ---------------------------------------------------------------------------
* Four macros, CA and CB each empty (e) or full (f)
* ---------------------------------------------------------------------------

* Each name gives CA, CB and the latch, which is held with Q high and QB low (state B).
XEEB  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEEB restart_cell ca=0 cb=0 q=1 qb=0
XEFB  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEFB restart_cell ca=0 cb=1 q=1 qb=0
XFEB  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFEB restart_cell ca=1 cb=0 q=1 qb=0
XFFB  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFFB restart_cell ca=1 cb=1 q=1 qb=0

* A 5 ns ceiling on the step keeps the run short. Each state is judged
* against its own settled period from the same run.
.tran 5n {run_end}

* ---------------------------------------------------------------------------
* Data for tools/restart_measure.py
* ---------------------------------------------------------------------------

.control
save v(vdd) v(force) v(oeeb) v(oefb) v(ofeb) v(offb)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata restart.dat v(vdd) v(force) v(oeeb) v(oefb) v(ofeb) v(offb)
.endc

.end
