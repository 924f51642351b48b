* v2i_loop: return ratio of the VREF to current loop at codes 0000, 1000, 1111

* ---------------------------------------------------------------------------
* Whole macro, running, with the mirror outputs held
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

XDUT  VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc

* The timing capacitors are held mid-ramp and the comparator outputs at the
* trip level, so the operating point has every mirror copy saturated as it
* is while a ramp runs.
VCA   xdut.ca 0 0.3
VCB   xdut.cb 0 0.3
VTA   xdut.ta 0 {vdd/2}
VTB   xdut.tb 0 {vdd/2}

* ---------------------------------------------------------------------------
* Loop probes
* ---------------------------------------------------------------------------

* Blackman: Z(VA) = Zol/(1+T), where Zol has P4's gate held still. The
* capacitor at VB2 is altered from nothing to 1 F to take Zol.
IINJ  0    xdut.va DC 0 AC 1

* bias line capacitance, from the admittance at 20 MHz
IVB1  0    xdut.vb1 DC 0 AC 0
IVB2  0    xdut.vb2 DC 0 AC 0
CBRK  xdut.vb2 0 1e-18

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
  wrdata closed_$code v(xdut.va)
  alter cbrk c = 1
  ac dec 20 1k 1g
  wrdata open_$code v(xdut.va)
end

alter cbrk c = 1e-18
alter iinj acmag = 0
alter ivb1 acmag = 1
ac lin 1 20meg 20meg
let vb1_cap_ff = 1e15*imag(1/v(xdut.vb1))/(2*pi*20e6)
print vb1_cap_ff
alter ivb1 acmag = 0
alter ivb2 acmag = 1
ac lin 1 20meg 20meg
let vb2_cap_ff = 1e15*imag(1/v(xdut.vb2))/(2*pi*20e6)
print vb2_cap_ff
.endc

.end
