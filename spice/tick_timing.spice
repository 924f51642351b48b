* ============================================================================
* tick_timing.spice : matched timing capacitors and comparators
* ============================================================================

.subckt tick_timing VSS PDB CA CB TA TB DA DB

* ---------------------------------------------------------------------------
* Branch A
* ---------------------------------------------------------------------------

* four 0.26 pF units, for a common-centroid array
XCA1  CA   VSS  cap_cmim w=13u l=13u
XCA2  CA   VSS  cap_cmim w=13u l=13u
XCA3  CA   VSS  cap_cmim w=13u l=13u
XCA4  CA   VSS  cap_cmim w=13u l=13u
* Discharge switch, about 3 kohm against 1.2 pF. A faster discharge dumped
* N4's channel charge into TA and pulled it 0.3 V below ground.
XN5   CA   DA   VSS  VSS sg13_lv_nmos w=1u l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
* N4 copies N0 and its footer, so TA trips at CA = VREF
XN4   TA   CA   NS4  VSS sg13_lv_nmos w=2u l=14u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNF4  NS4  PDB  VSS  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Branch B
* ---------------------------------------------------------------------------

XCB1  CB   VSS  cap_cmim w=13u l=13u
XCB2  CB   VSS  cap_cmim w=13u l=13u
XCB3  CB   VSS  cap_cmim w=13u l=13u
XCB4  CB   VSS  cap_cmim w=13u l=13u
XN6   CB   DB   VSS  VSS sg13_lv_nmos w=1u l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7   TB   CB   NS7  VSS sg13_lv_nmos w=2u l=14u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNF7  NS7  PDB  VSS  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tick_timing
