* restart_h: tick_osc released from the latch state Q/QB = 11

.param trim3=1 trim2=0 trim1=0 trim0=0
.include restart_fixture.spice

* ---------------------------------------------------------------------------
* Four macros, CA and CB each empty (e) or full (f)
* ---------------------------------------------------------------------------

* Each name gives CA, CB and the latch, which is held with Q and QB both high.
XEEH  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEEH restart_cell ca=0 cb=0 q=1 qb=1
XEFH  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEFH restart_cell ca=0 cb=1 q=1 qb=1
XFEH  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFEH restart_cell ca=1 cb=0 q=1 qb=1
XFFH  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFFH restart_cell ca=1 cb=1 q=1 qb=1

* A 5 ns ceiling on the step keeps the run short. Each state is judged
* against its own settled period from the same run.
.tran 5n {run_end}

* ---------------------------------------------------------------------------
* Data for tools/restart_measure.py
* ---------------------------------------------------------------------------

.control
save v(vdd) v(force) v(oeeh) v(oefh) v(ofeh) v(offh)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata restart.dat v(vdd) v(force) v(oeeh) v(oefh) v(ofeh) v(offh)
.endc

.end
