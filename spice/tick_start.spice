* ============================================================================
* tick_start.spice : start-up of VB2 at power-down release
* ============================================================================

.subckt tick_start VDD VSS PD VREFI VB1 VB2

* ---------------------------------------------------------------------------
* Window
* ---------------------------------------------------------------------------

* PW copies a quarter of I0 from VB1 into CW, an NMOS gate of about 90 fF
* in 6 um2, a tenth of a cap_cmim's area. W crosses the NOR's threshold 110
* to 130 ns after release. The short PD switch keeps the long copy from
* leaking into the reset in power-down.
XPWS  W    PD   WS   VDD sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPW   WS   VB1  VDD  VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCW   VSS  W    VSS  VSS sg13_lv_nmos w=2u    l=3u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNW   W    PD   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* EN = NOR(PD, W), high only inside the window, and its complement
XEPA  EM   PD   VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XEPB  EN   W    EM   VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XENA  EN   PD   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XENB  EN   W    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIBP  ENB  EN   VDD  VDD sg13_lv_pmos w=0.42u l=0.3u  as=0.143p ad=0.143p ps=1.52u pd=1.52u
XIBN  ENB  EN   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------------------
* Replica of P3
* ---------------------------------------------------------------------------

* PR copies P3, and NR has five times N0's W/L, so that PR runs at several
* times P3's current density and the window holds VB2 below its level. The
* extra current through P4 recharges VA, which sags at release through the
* Miller capacitor. At P3's own density the loop still overshot at -40 C.
XPR   VR   VR   VDD  VDD sg13_lv_pmos w=4u    l=3u    as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XNR   VR   VREFI NSR VSS sg13_lv_nmos w=2.5u  l=3.5u  as=0.85p  ad=0.85p  ps=5.68u pd=5.68u
* footer cut by EN, so the replica draws nothing outside the window
XNRF  NSR  EN   VSS  VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Transmission gate onto VB2. VB2 settles near 0.46 V at 1.08 V and -40 C,
* where both halves run near threshold. At 0.5 um VB2 lagged the replica by
* 0.14 V there, so both are 2 um wide.
XTN   VB2  EN   VR   VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XTP   VB2  ENB  VR   VDD sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

.ends tick_start
