* ============================================================================
* tick_pd.spice : power-down buffer, VREF pass gate and node parking
* ============================================================================

.subckt tick_pd VDD VSS PD PDB VREF VREFI VB1 VB2 VA ND TA TB

* PD buffer, drives the footer gates
XBP   PDB  PD   VDD  VDD sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XBN   PDB  PD   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* VREF pass gate into N0 and its pull-down. The gate is long, so VREFI
* rises over about 30 ns and N0's channel fills from its source; a fast step
* drew that charge from VB1 and lifted it 0.45 V above VDD at release.
XTN   VREFI PDB VREF VSS sg13_lv_nmos w=0.3u l=8u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP   VREFI PD  VREFP VDD sg13_lv_pmos w=0.3u l=8u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN   VREFI PD  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* XTP's source is fed through an NMOS. With VDD at 0 every gate here is at
* 0 V, so a PMOS on VREF conducts and its junctions in the VDD well draw
* VREF's current (0.18 uA at fast, 9 uA with the old PMOS parks). XIS is
* off there, and far stronger than XTP when on.
XIS   VREFP PDB VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* bias lines pulled up, mirrors off
XUB1  VB1  PDB  VDD  VDD sg13_lv_pmos w=0.42u l=0.3u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XUB2  VB2  PDB  VDD  VDD sg13_lv_pmos w=0.42u l=0.3u as=0.143p ad=0.143p ps=1.52u pd=1.52u

* comparator outputs held high, so no trip is read at release
XUTA  TA   PDB  VDD  VDD sg13_lv_pmos w=0.42u l=0.3u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XUTB  TB   PDB  VDD  VDD sg13_lv_pmos w=0.42u l=0.3u as=0.143p ad=0.143p ps=1.52u pd=1.52u

* VA parked at VREF, near its working level, with the trim string open. The
* parks are NMOS alone, which still pass 1 uA at 1.08 V and -40 C, so no
* PMOS junction on VA or ND can draw VREF into an unpowered VDD.
XVAN  VA   PD   VREF VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ND parked at VREF, close to its working level, so the loop restarts fast
XHN   ND   PD   VREF VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends tick_pd
