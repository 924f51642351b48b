* ============================================================================
* tick_osc.spice : tick clock macro, five blocks joined
* ============================================================================

* The leaf blocks are listed cells, so their files are not included here.

.subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC

XPD   VDD VSS PD PDB VREF VREFI VB1 VB2 VA ND TA TB                tick_pd
XV2I  VDD VSS PDB VREFI TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VA ND      tick_v2i
XMIR  VDD VB1 VB2 CA CB TA TB                                      tick_mirror
XTIM  VSS PDB CA CB TA TB DA DB                                    tick_timing
XRING VDD VSS TA TB PD PDB DA DB OSC                               tick_ring

* estimated wire loads between blocks
XW1   VB1  VSS cparasitic c=30f
XW2   VB2  VSS cparasitic c=30f
XW3   TA   VSS cparasitic c=10f
XW4   TB   VSS cparasitic c=10f
XW5   DA   VSS cparasitic c=8f
XW6   DB   VSS cparasitic c=8f
XW7   CA   VSS cparasitic c=15f
XW8   CB   VSS cparasitic c=15f
XW9   PDB  VSS cparasitic c=20f
XW10  VREFI VSS cparasitic c=10f
XW11  VA   VSS cparasitic c=10f
XW12  ND   VSS cparasitic c=10f
XW13  OSC  VSS cparasitic c=5f

.ends tick_osc
