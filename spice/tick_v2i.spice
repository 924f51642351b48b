* ============================================================================
* tick_v2i.spice : VREF to current converter with 4-bit trim
* ============================================================================

.subckt tick_v2i VDD VSS PDB VREFI TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VA ND

* ---------------------------------------------------------------------------
* Reference branch, I0 = 4 uA
* ---------------------------------------------------------------------------

* long N0 sets I0 at VGS = VREF; L = 14u gives 4 uA at tt
XN0   VB1  VREFI NS0  VSS sg13_lv_nmos w=2u   l=14u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
* footer twin of the comparator footers, gate tied on
XNF0  NS0  VDD   VSS  VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P0 diode, about 0.3 V overdrive at 4 uA
XP0   VB1  VB1   VDD  VDD sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Vgs1 loop
* ---------------------------------------------------------------------------

* P1 copies I0 into N1
XP1   ND   VB1   VDD  VDD sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
* k0/k1 = 2.0 (a = 1.41): Vgs1 = a VREF - (a - 1) Vth rises with temperature
* to cancel rppd and the comparator delay. The threshold alone asks for 1.3;
* the ratio was taken from the whole circuit's drift at tt over -40 to 125 C.
XN1   ND1  VA    NS1  VSS sg13_lv_nmos w=2u   l=28u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Footer as N0's and held on as N0's. Power-down opens N1's drain instead,
* because a source footer let NS1 float up in sleep, and its step to ground
* at release pulled VA down 0.36 V through N1's gate.
XNF1  NS1  VDD   VSS  VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Drain switch, longer than minimum for its lower threshold. At 1.08 V and
* -40 C a 0.13 um switch ran near threshold and dropped 0.19 V, which left N1
* 60 mV above saturation. At 0.5 um it drops 0.09 V.
XSN1  ND   PDB   ND1  VSS sg13_lv_nmos w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* N2 narrow and long, so ND sits high enough to keep N1 saturated
XN2   VB2  ND    NS2  VSS sg13_lv_nmos w=0.7u l=6u    as=0.238p ad=0.238p ps=2.08u pd=2.08u
XNF2  NS2  PDB   VSS  VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P3 diode and P4 copy, Ir = 3 uA, at low overdrive so that P4 stays
* saturated with VA at 0.79 V and VDD at 1.08 V
XP3   VB2  VB2   VDD  VDD sg13_lv_pmos w=4u   l=3u    as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP4   VA   VB2   VDD  VDD sg13_lv_pmos w=4u   l=3u    as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller across N1 with nulling resistor
XCC   NC   ND    cap_cmim w=26u l=26u
XRZ   VA   NC    VSS rppd w=0.5u l=200u

* ---------------------------------------------------------------------------
* Trim string, 35 equal segments
* ---------------------------------------------------------------------------

* R(code) = (35 - code) units, so R(0) = 1.30 R(8) and R(15) = 0.74 R(8).
* Segments are 34.6 um long, which puts the extracted macro at 2.00 MHz at
* mid-code at tt now that TA and TB are wired short.
XR01  VA   R01  VSS rppd w=1u l=34.6u
XR02  R01  R02  VSS rppd w=1u l=34.6u
XR03  R02  R03  VSS rppd w=1u l=34.6u
XR04  R03  R04  VSS rppd w=1u l=34.6u
XR05  R04  R05  VSS rppd w=1u l=34.6u
XR06  R05  R06  VSS rppd w=1u l=34.6u
XR07  R06  R07  VSS rppd w=1u l=34.6u
XR08  R07  R08  VSS rppd w=1u l=34.6u
XR09  R08  R09  VSS rppd w=1u l=34.6u
XR10  R09  R10  VSS rppd w=1u l=34.6u
XR11  R10  R11  VSS rppd w=1u l=34.6u
XR12  R11  R12  VSS rppd w=1u l=34.6u
XR13  R12  R13  VSS rppd w=1u l=34.6u
XR14  R13  R14  VSS rppd w=1u l=34.6u
XR15  R14  R15  VSS rppd w=1u l=34.6u
XR16  R15  R16  VSS rppd w=1u l=34.6u
XR17  R16  R17  VSS rppd w=1u l=34.6u
XR18  R17  R18  VSS rppd w=1u l=34.6u
XR19  R18  R19  VSS rppd w=1u l=34.6u
XR20  R19  T3   VSS rppd w=1u l=34.6u

* bit 3, eight segments
XR21  T3   R21  VSS rppd w=1u l=34.6u
XR22  R21  R22  VSS rppd w=1u l=34.6u
XR23  R22  R23  VSS rppd w=1u l=34.6u
XR24  R23  R24  VSS rppd w=1u l=34.6u
XR25  R24  R25  VSS rppd w=1u l=34.6u
XR26  R25  R26  VSS rppd w=1u l=34.6u
XR27  R26  R27  VSS rppd w=1u l=34.6u
XR28  R27  T2   VSS rppd w=1u l=34.6u

* bit 2, four segments
XR29  T2   R29  VSS rppd w=1u l=34.6u
XR30  R29  R30  VSS rppd w=1u l=34.6u
XR31  R30  R31  VSS rppd w=1u l=34.6u
XR32  R31  T1   VSS rppd w=1u l=34.6u

* bit 1, two segments
XR33  T1   R33  VSS rppd w=1u l=34.6u
XR34  R33  T0   VSS rppd w=1u l=34.6u

* bit 0, one segment
XR35  T0   RF   VSS rppd w=1u l=34.6u

* trim switches, W/L = 4/0.13 keeps all four closed under 0.5 % of R
XS3   T3   TRIM3 T2   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2   T2   TRIM2 T1   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1   T1   TRIM1 T0   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS0   T0   TRIM0 RF   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* string footer, opened in power-down so VA can be parked at VREF with no
* current, which keeps Ir from overshooting at release
XSF   RF   PDB   VSS  VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends tick_v2i
