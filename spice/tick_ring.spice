* ============================================================================
* tick_ring.spice : toggle latch, discharge drivers and OSC driver
* ============================================================================

* Gates are narrow, with PMOS at L = 0.3u, because their leakage at 125 C
* sets most of the power-down current. Speed is not needed at 2 MHz.

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt tick_ring_nand2 Y A B VDD VSS
XPA   Y    A    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPB   Y    B    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XNA   Y    A    NM   VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XNB   NM   B    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends tick_ring_nand2

.subckt tick_ring_nand3 Y A B C VDD VSS
XPA   Y    A    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPB   Y    B    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPC   Y    C    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XNA   Y    A    NM1  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB   NM1  B    NM2  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNC   NM2  C    VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends tick_ring_nand3

.subckt tick_ring_inv Y A VDD VSS
XP    Y    A    VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XN    Y    A    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tick_ring_inv

* output stage, wide enough for sharp edges into the counter's cells
.subckt tick_ring_nor2_out Y A B VDD VSS
XPA   NM   A    VDD  VDD sg13_lv_pmos w=2u    l=0.3u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPB   Y    B    NM   VDD sg13_lv_pmos w=2u    l=0.3u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNA   Y    A    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XNB   Y    B    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends tick_ring_nor2_out

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------

.subckt tick_ring VDD VSS TA TB PD PDB DA DB OSC

* toggle latch, PDB forces state A (Q low, CA charges first)
XGQ   Q    TA   QB        VDD VSS tick_ring_nand2
XGQB  QB   TB   Q    PDB  VDD VSS tick_ring_nand3

* Discharge drivers, both high in power-down. Both decode Q alone, so
* exactly one branch is discharged outside power-down. With Q and QB both
* high (two tripped comparators) CA is discharged, TA returns high and the
* latch falls into state A, so a full pair always restarts.
XGDA  DA   QN   PDB  VDD VSS tick_ring_nand2
XGDB  DB   Q    PDB  VDD VSS tick_ring_nand2

* OSC driver, high in state B, forced low by PD at the output; QN also
* feeds XGDA
XGO1  QN   Q         VDD VSS tick_ring_inv
XGO2  OSC  QN   PD   VDD VSS tick_ring_nor2_out

.ends tick_ring
