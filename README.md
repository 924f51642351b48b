# tick: 2 MHz temperature-compensated clock for IHP SG13G2

tick is the 2.00 MHz switching clock of an automotive buck controller. It runs
from the 1.08 to 1.32 V core rail on IHP SG13G2 with sg13_lv devices, rppd
resistors and cap_cmim capacitors, needs no external part, and takes only the
shared 0.6 V reference VREF. Two timing capacitors are charged in turn by a
copy of a reference current and discharged by NMOS switches. A comparator that
copies the input device N0 trips each branch exactly at VREF, so the half
period is C·VREF/Ic plus the comparator delay.

The current comes from a VREF-to-current converter. N0 (size k0) sets I0 with
its gate at VREF, and a loop holds the gate-source voltage of N1 (size k1),
which carries a copy of I0, across the rppd string R:

    Vgs1 = a·VREF − (a − 1)·Vth,   a = sqrt(k0/k1),   Ir = Vgs1 / R(code)

The threshold falls with temperature while rppd rises, so with a > 1 the two
cancel. This is the technique of Xia et al., "A temperature-compensated CMOS
ring oscillator for DC-DC converters", section 2. Here k0/k1 = 2.0, taken from
the temperature run of the whole circuit, because the comparator delay adds
its own coefficient (doc/design_notes.rst, note 1).

## 1 Block diagram

    VREF ─► tick_pd: pass gate ─► VREFI ─► tick_v2i: N0 → P0 ═ VB1 ══════════════╗
                                             N1, N2, R(TRIM) → P3 ═ VB2 ═╗        ║
                                                                         ▼        ▼
                                             tick_mirror: P6, P7 (Ic)    P5, P8 (I0)
                                                         │                  │
                                             tick_timing: CA, CB ──► N4, N7 ─► TA, TB
                                                         ▲                      │
                                                       DA, DB ◄── tick_ring: latch ─► OSC ─► tick_ready ─► CLK, CLK_OK
    pd, rst_n ─► tick_ready ─► osc_pd = PD ─► tick_pd parks VREFI, VB1, VB2, VA, ND, TA, TB; tick_ring holds state A

The blocks are listed in this table.

| Block | File | Function |
|---|---|---|
| tick_v2i | spice/tick_v2i.spice | VREF to current converter, 4-bit trim of a 35-segment rppd string, Miller compensation with nulling resistor |
| tick_mirror | spice/tick_mirror.spice | PMOS copies of Ir into CA and CB, and of I0 into the comparator loads |
| tick_timing | spice/tick_timing.spice | cap_cmim branches CA and CB, discharge switches, comparators N4 and N7 |
| tick_ring | spice/tick_ring.spice | NAND toggle latch, discharge drivers, two-stage OSC driver |
| tick_pd | spice/tick_pd.spice | PD buffer, VREF pass gate and parking of every bias node |
| tick_osc | spice/tick_osc.spice | the macro, five blocks joined with estimated wire loads |
| tick_ready | rtl/tick_ready.sv | clock gate and clock-ready counter, built as kit standard cells |

The macro's pins are given in this table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | core rail, 1.08 to 1.32 V |
| VREF | analog in | shared reference, 0.600 V |
| PD | digital in | power-down, active high, driven by tick_ready's osc_pd |
| TRIM3 to TRIM0 | digital in | static trim, frequency rises with the code, mid-code 1000 |
| OSC | digital out | raw clock, low in power-down |

tick_ready takes osc, the chip's pd and rst_n, and gives clk, clk_ok and
osc_pd. It holds the macro running until the second falling OSC edge after pd
rises, so the last CLK pulse is whole and CLK_OK falls one period before it.
Reset parks the macro through osc_pd as power-down does.

## 2 Results

The table below is spec/table.md of one whole `signoff run signoff/tick.toml`
on revision RUN_REVISION. Every figure comes from the schematic with junction
areas and estimated wire loads; no block is drawn yet.

RESULTS_TABLE

Rows not met or not built yet stand in signoff/pending with their reasons.
One whole `signoff run` took RUN_TIME on 8 cores, and one osc run at tt took
OSC_TIME of wall time on one thread.

## 3 Use

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under
PDK_ROOT, GNU make and Python 3 with numpy, scipy and pytest. `signoff` is the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is
signed off.

Two commands set up and run everything on a fresh machine:

    make typical    # the osc bench at tt: frequency, duty cycle and current
    make check      # builds from source, runs the tests and signoff, prints signoff/pending

`.ci/run` installs the packages and runs `make check`. While designing, one
bench is run at one corner with `signoff sim signoff/tick.toml BENCH --corner tt`.

## 4 Benches

The benches are listed in this table.

| Bench | Kind | Measures |
|---|---|---|
| osc | deck | frequency, duty cycle, supply current, oscillation over mismatch |
| trim | command, tools/trim.py | trim code per process corner, frequency over 3 supplies and 5 temperatures, drift |
| wake | deck with tools/wake_measure.py | first edge, CLK_OK time, period at CLK_OK, ND and VB1 settling, shortest CLK pulse |
| pd | deck | power-down current from a transient, and the counter's leakage beside it |
| v2i_loop | deck with tools/loop_margin.py | phase margin at codes 0000, 1000 and 1111, bias line capacitance |

The loop bench uses Blackman's impedance formula at VA, because the loop is
closed inside tick_v2i. Z(VA) is taken once as built and once with a 1 F
capacitor on VB2, which holds P4's gate still, and T = Zol/Zcl − 1.

## 5 Documents

doc/design_review.rst holds the review findings and their status, and
doc/design_notes.rst each design failure met, with cause and fix.
