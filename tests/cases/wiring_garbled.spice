* wiring_garbled.spice : wiring_ok.spice with one value mistyped
.subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC
X0 ca VSS cap_cmim l=13u w=13u
X1 cb VSS cap_cmim l=13u w=13u
X2 ta ca xtim_ns4 VSS sg13_lv_nmos w=2u l=14u
X3 tb cb xtim_ns7 VSS sg13_lv_nmos w=2u l=14u
Cw0 ta VSS 4e-15
Cw1 TA tb 1f
Cw2 vb1 ta 0.5e-15
Cw3 ta
+ xring_q 2.0e-15
Cw4 VSS tb 6.0e-15
Cw5 tb vb1 3.0e-l5
Cw6 ca cb 1.25e-15
Cw7 cb ca 0.75e-15 $ the same pair again, listed the other way
Cw8 ca VSS 40e-15
Cw9 ta ta 9e-15
.ends tick_osc

.subckt tick_other A B
C1 ta tb 100f
.ends tick_other
