* v2i_loop: return ratio of the VREF to current loop at codes 0000, 1000, 1111

* ---------------------------------------------------------------------------
* Converter with its power-down block and mirror loads
* ---------------------------------------------------------------------------

VDD   VDD  0    {vdd}
VREFS VREFS 0   0.6
RREF  VREFS VREF 10k
CREF  VREF 0    1p
VPD   PD   0    0

VT0   TRIM0 0   0
VT1   TRIM1 0   0
VT2   TRIM2 0   0
VT3   TRIM3 0   {vdd}

XPD   VDD 0 PD PDB VREF VREFI VB1 VB2 VA ND TA TB                 tick_pd
XV2I  VDD 0 PDB VREFI TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VA ND       tick_v2i
XMIR  VDD VB1 VB2 CA CB TA TB                                     tick_mirror

* mirror outputs held mid-ramp and at the trip level
VCA   CA   0    0.3
VCB   CB   0    0.3
VTA   TA   0    {vdd/2}
VTB   TB   0    {vdd/2}

* ---------------------------------------------------------------------------
* Loop probes
* ---------------------------------------------------------------------------

* Blackman: Z(VA) = Zol/(1+T), where Zol has P4's gate held still. The
* capacitor at VB2 is altered from nothing to 1 F to take Zol.
IINJ  0    VA   DC 0 AC 1

* bias line capacitance, from the admittance at 20 MHz
IVB1  0    VB1  DC 0 AC 0
IVB2  0    VB2  DC 0 AC 0
CBRK  VB2  0    1e-18

.ac dec 20 1k 1g

.control
foreach code 0 8 15
  op
  let rest = $code
  let bit3 = rest ge 8
  let rest = rest - 8*bit3
  let bit2 = rest ge 4
  let rest = rest - 4*bit2
  let bit1 = rest ge 2
  let bit0 = rest - 2*bit1
  let level3 = bit3*v(vdd)
  let level2 = bit2*v(vdd)
  let level1 = bit1*v(vdd)
  let level0 = bit0*v(vdd)
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter cbrk c = 1e-18
  ac dec 20 1k 1g
  wrdata closed_$code v(va)
  alter cbrk c = 1
  ac dec 20 1k 1g
  wrdata open_$code v(va)
end

alter cbrk c = 1e-18
alter iinj acmag = 0
alter ivb1 acmag = 1
ac lin 1 20meg 20meg
let vb1_cap_ff = 1e15*imag(1/v(vb1))/(2*pi*20e6)
print vb1_cap_ff
alter ivb1 acmag = 0
alter ivb2 acmag = 1
ac lin 1 20meg 20meg
let vb2_cap_ff = 1e15*imag(1/v(vb2))/(2*pi*20e6)
print vb2_cap_ff
.endc

.end
