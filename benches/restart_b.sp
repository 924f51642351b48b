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

* The step ceiling stays at 1 ns. At 5 ns a lone macro ran 1.4 % fast at the
* fast corner, and four together showed 1.3 % period steps. Each state is
* judged against its own settled period from the same run.
.tran 1n {run_end}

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
