* ============================================================================
* tick_osc.spice : tick clock macro, six blocks joined
* ============================================================================

.include tick_pd.spice
.include tick_v2i.spice
.include tick_mirror.spice
.include tick_timing.spice
.include tick_ring.spice
.include tick_start.spice

* The macro is drawn, so its benches simulate the extracted layout and this
* netlist serves LVS. Wire loads are left to the extraction.

.subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC

XPD   VDD VSS PD PDB VREF VREFI VB1 VB2 VA ND TA TB                tick_pd
XV2I  VDD VSS PDB VREFI TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VA ND      tick_v2i
XMIR  VDD VB1 VB2 CA CB TA TB                                      tick_mirror
XTIM  VSS PDB CA CB TA TB DA DB                                    tick_timing
XRING VDD VSS TA TB PD PDB DA DB OSC                               tick_ring
XST   VDD VSS PD VREFI VB1 VB2                                     tick_start

.ends tick_osc
