* wiring_schematic.spice : tick_osc as a schematic, blocks and no capacitors
.subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC
Xmirror VDD vb1 vb2 ca cb ta tb tick_mirror
Xtiming VSS pdb ca cb ta tb da db tick_timing
.ends tick_osc
