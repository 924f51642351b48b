* ============================================================================
* tick_mirror.spice : PMOS current distribution
* ============================================================================

.subckt tick_mirror VDD VB1 VB2 CA CB TA TB

* charge currents Ic, copies of P3
XP6   CA   VB2  VDD  VDD sg13_lv_pmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP7   CB   VB2  VDD  VDD sg13_lv_pmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* comparator loads I0, copies of P0
XP5   TA   VB1  VDD  VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP8   TB   VB1  VDD  VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* row end dummies, held off
XPD1  VDD  VDD  VDD  VDD sg13_lv_pmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD2  VDD  VDD  VDD  VDD sg13_lv_pmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends tick_mirror
