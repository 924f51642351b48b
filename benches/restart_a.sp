* restart_a: tick_osc released from the latch state Q/QB = 01

.param trim3=1 trim2=0 trim1=0 trim0=0
.include restart_fixture.spice

* ---------------------------------------------------------------------------
* Four macros, CA and CB each empty (e) or full (f)
* ---------------------------------------------------------------------------

* Each name gives CA, CB and the latch, which is held with Q low and QB high (state A).
XEEA  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEEA restart_cell ca=0 cb=0 q=0 qb=1
XEFA  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OEFA restart_cell ca=0 cb=1 q=0 qb=1
XFEA  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFEA restart_cell ca=1 cb=0 q=0 qb=1
XFFA  VDD VLOG VREFS PD FORCE TRIM0 TRIM1 TRIM2 TRIM3 OFFA restart_cell ca=1 cb=1 q=0 qb=1

* The step ceiling stays at 1 ns. At 5 ns a lone macro ran 1.4 % fast at the
* fast corner, and four together showed 1.3 % period steps. Each state is
* judged against its own settled period from the same run.
.tran 1n {run_end}

* ---------------------------------------------------------------------------
* Data for tools/restart_measure.py
* ---------------------------------------------------------------------------

.control
save v(vdd) v(force) v(oeea) v(oefa) v(ofea) v(offa)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata restart.dat v(vdd) v(force) v(oeea) v(oefa) v(ofea) v(offa)
.endc

.end
