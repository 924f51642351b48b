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
its own coefficient (doc/design_notes.rst, note 1). The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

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
                                              tick_start joins a P3 replica to VB2 for about 120 ns after release

The blocks are listed in this table.

| Block | File | Function |
|---|---|---|
| tick_v2i | spice/tick_v2i.spice | VREF to current converter, 4-bit trim of a 35-segment rppd string, Miller compensation with nulling resistor |
| tick_mirror | spice/tick_mirror.spice | PMOS copies of Ir into CA and CB, and of I0 into the comparator loads |
| tick_timing | spice/tick_timing.spice | cap_cmim branches CA and CB, discharge switches, comparators N4 and N7 |
| tick_ring | spice/tick_ring.spice | NAND toggle latch, discharge drivers that both decode Q so exactly one branch is discharged, two-stage OSC driver |
| tick_pd | spice/tick_pd.spice | PD buffer, VREF pass gate and parking of every bias node, with no PMOS path from VREF while VDD is down |
| tick_start | spice/tick_start.spice | start-up of the converter: a P3 replica fed by a copy of I0, joined to VB2 by a transmission gate for a window of 110 to 130 ns after release |
| tick_osc | spice/tick_osc.spice | the macro, six blocks joined; the schematic that LVS compares with the layout |
| tick_ready | rtl/tick_ready.sv | clock gate and clock-ready counter, built as kit standard cells |
| model | model/ | Python model of the frequency, with its parameters measured on the extracted macro |

The macro's pins are given in this table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | core rail, 1.08 to 1.32 V |
| VREF | analog in | shared reference, 0.600 V |
| PD | digital in | power-down, active high, driven by tick_ready's osc_pd |
| TRIM3 to TRIM0 | digital in | static trim, frequency rises with the code, mid-code 1000 |
| OSC | digital out | raw clock, low in power-down |

tick_ready takes osc, the chip's pd and rst_n, and gives clk, clk_ok and
osc_pd. Every flip-flop acts on OSC's falling edge. CLK leaves through the
kit's clock gate (sg13g2_lgcp_1), so it starts and stops with whole pulses.
The macro is parked at the second falling edge that finds pd high, and a
set-reset latch holds osc_pd until pd falls, so releasing rst_n with pd high
starts nothing. Parked is the reset state, and the reset's park request
passes a latch that is open only while OSC is low. CLK_OK is a flip-flop
output that rises at the falling edge after the fifth rising CLK edge, then
holds itself with the count parked at 000, and falls at the first falling
edge that finds pd high. Every count state outside the sequence rejoins it
within six falling edges. The chip must launch pd from a flip-flop on
CLK's rising edge while CLK runs, and must hold rst_n low until VDD is
within its range.

## 2 Layout

The whole macro is drawn by one Magic script, layout/tick_osc.tcl, from the
kit's device generators. It places four parts, each drawn by a procedure in
its own file, and joins them in Metal3 and Metal4 over a routing channel.
`make layout` writes build/layout/tick_osc.gds and the picture below
(doc/img/layout.png, made by layout/picture.py).

![tick_osc layout](doc/img/layout.png)

The parts are listed in this table with their drawn areas.

| Part | File | Devices | Size (um) | Area (um2) |
|---|---|---|---|---|
| timing | layout/timing.tcl | CA and CB as eight 13 x 13 um cap_cmim units in a common-centroid array (A A B B over B B A A), each branch's pair of units one plate, the pairs parted by a grounded TopMetal1 cross, inside a ring of dummy strips; N4, N0 and N7 in one row between dummies, drains toward the mirror, with their footers in the same order; P5, P0, P1, P8 and P6, P3, P4, P7 in two matched rows with dummies; N5, N6; TA and TB run beside the row to P5 and P8, and a VSS track parts the CA and CB tracks | 74.6 x 62.7 | 4677 |
| v2i | layout/v2i.tcl | 35 rppd segments of 34.6 um in one serpentine of two banks, each bank with a dummy at both ends; the nulling resistor as five 40 um segments; the 26 x 26 um Miller capacitor; N1, N2, their footers, N1's drain switch SN1, the trim switches and the string footer | 47.05 x 85.4 | 4018 |
| logic | layout/logic.tcl | tick_ring and tick_pd in one NMOS row and one PMOS row, with the TA and TB pull-ups beside the latch and the long VREF pass gate at the right end | 49.7 x 12.7 | 631 |
| tick_osc | layout/tick_osc.tcl | the four parts and the top-level wiring | 122.7 x 85.7 | 10518 |

Substrate and N-well ties surround every row. The pins VDD, VSS, VREF, PD,
TRIM0 to TRIM3 and OSC, and the inner nets that benches probe (CA, CB, TA,
TB, VA, ND, VB1, VB2), are labelled on metal in the top cell. Magic leaves
the EXTBlock layer out of rppd, so layout/finish.py adds it over each
resistor body before any check reads the GDS.

## 3 Results

The datasheet, doc/datasheet.rst, gives the macro's and the counter's
figures by corner, the trim table, wake-up timing, power-down current,
jitter and layout. The table below is spec/table.md of the whole `signoff
run signoff/tick.toml` in `.ci/run` on a clean clone of revision 027599c.
In every row tick_osc is the extracted layout (Magic, capacitance only),
and every kit cell that a bench uses is extracted from the kit's own
layout. "Worst" is the figure nearest its limit over the corners and
samples. The rows of the logic and the flow run once, and signoff files
them under tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at 1.2 V and 27 C, untrimmed at mid-code | at least 1.94, at most 2.06 | 2.0015 | MHz | tt | 2.0015 | 2.0015 | met |
| Whole circuit oscillates untrimmed, inside the trim's reach | at least 1.5, at most 2.7 | 1.6658 | MHz | slow | 1.6658 | 2.3705 | met |
| Frequency over supply and temperature, one trim code per process corner | at least 1.8, at most 2.2 | 1.9655 | MHz | tt | 1.9655 | 2.0331 | met |
| Peak-to-peak drift from -40 to 125 C at each supply, code fixed, share of 27 C value | at most 5 | 2.1566 | % | fast | 0.4207 | 2.1566 | met |
| Every mismatch sample oscillates at 1.08 V, slow corner, both temperature ends | at least 1 | 1 |  | slow temp=-40 vdd=1.08 sample 1 | 1 | 1 | met |
| Frequency sigma over mismatch at 1.08 V, slow corner, both temperature ends | at most 0.02 | 0.009486 |  | slow temp=-40 vdd=1.08, sigma/mean of 30 samples | 0.0076315 | 0.009486 | met |
| First CLK edge after release of power-down | at most 500 | 354.45 | ns | slow | 207.65 | 354.45 | met |
| CLK_OK after release of power-down | at most 3.5 | 3.0484 | us | slow | 2.1108 | 3.0484 | met |
| Period at CLK_OK against the settled period | at most 2 | 0.00013779 | % | fast | 6.5276e-05 | 0.00013779 | met |
| Active supply current of the macro | at most 40 | 22.26 | uA | tt | 22.26 | 22.26 | met |
| Power-down current of the macro at 125 C, fast, 1.32 V | at most 100 | 58.543 | nA | fast | 58.543 | 58.543 | met |
| Phase margin of the Vref-to-current loop | at least 45 | 47.19 | deg | fast | 47.19 | 78.13 | met |
| Model frequency against transistors at the same trim code | at most 1 | 0.093005 | % | fast | 0.091202 | 0.093005 | met |
| Duty cycle of OSC | at least 45, at most 55 | 50.358 | % | fast | 50.092 | 50.358 | met (stretch) |
| Period jitter, rms, estimated from .noise | at most 0.1 | 0.11581 | % | fast | 0.077147 | 0.11581 | missed (stretch) |
| Failures in the self-checking bench of the clock-ready counter | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after power-down in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the counter after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the counter at the slow corner, 5% derate | at least 0 | 9.5563 | ns | tt | 9.5563 | 9.5563 | met |
| Worst hold slack of the counter at the fast corner, 5% derate | at least 0 | 0.1924 | ns | tt | 0.1924 | 0.1924 | met |
| Shortest CLK pulse from the reset on, through a sleep entered at a trip and its wake-up, share of the period | at least 45 | 46.7 | % | slow | 46.7 | 50.355 | met |
| Shortest OSC high phase after osc_pd pulses of 1 and 3 ns just after an OSC fall, share of the period | at least 45 | 46.811 | % | fast | 46.811 | 50.608 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after the reset and the trip sleep's release | at most 200 | 86.671 | mV | slow | 62.187 | 86.671 | met |
| Worst clock gating slack of the counter's clock gate, setup at slow and hold at fast, 5% derate | at least 0 | 0.2111 | ns | tt | 0.2111 | 0.2111 | met |
| Park of the macro by its counter after pd rises, ahead of the 2 us idle window | at most 2 | 1.0641 | us | slow | 0.55779 | 1.0641 | met |
| OSC within 1 % of its settled frequency after release from Q/QB = 01 and every CA, CB fill | at most 2 | 0.30153 | us | slow | 0.21506 | 0.30153 | met |
| OSC within 1 % of its settled frequency after release from Q/QB = 10 and every CA, CB fill | at most 2 | 0.30124 | us | slow | 0.21613 | 0.30124 | met |
| OSC within 1 % of its settled frequency after release from Q/QB = 11 and every CA, CB fill | at most 2 | 0.30121 | us | slow | 0.21609 | 0.30121 | met |
| OSC within 1 % of its settled frequency after a 10 us supply ramp from 0 V and a dip to 0.6 V, PD low | at most 2 | 0.18184 | us | slow | 0.18184 | 0.18184 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation after the trip sleep | at most 200 | 71.059 | mV | slow | 27.996 | 71.059 | met |
| Shortest CLK pulse of the counter alone over swept pd falls, resets at every OSC phase and sleeps, share of the period | at least 45 | 49.992 | % | slow | 49.992 | 49.995 | met |
| Shortest CLK_OK pulse of the counter alone over the same cases, share of the period | at least 45 | 75.009 | % | fast | 75.009 | 75.01 | met |
| CLK_OK changes beyond one fall and one rise per pd pulse or reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| CLK_OK rises in reset or before the fifth rising OSC edge after a release | at most 0 | 0 |  | tt | 0 | 0 | met |
| CLK_OK still low a quarter period after the falling OSC edge that follows the fifth rising edge after a release, pd rises swept up to an OSC fall included | at most 0 | 0 |  | tt | 0 | 0 | met |
| osc_pd rises while OSC is high, outside the reset window at a rising OSC edge | at most 0 | 0 |  | tt | 0 | 0 | met |
| Shortest osc_pd pulse, share of the period; a pd fall just after the second falling OSC edge or a short reset gives osc_pd a pulse of any width, which the macro must tolerate, so the counter cannot bound it | at least 45 | 0 | % | tt | 0 | 0 | missed (stretch) |
| Current drawn from VREF with every rail at 0 V | at most 100 | 2.7231 | nA | fast | 0.00068901 | 2.7231 | met |
| Current drawn from VREF while the macro runs | at most 100 | 7.3499 | nA | slow | 0.26468 | 7.3499 | met |
| Current drawn from VREF while the macro is parked | at most 100 | 57.86 | nA | fast | 0.84324 | 57.86 | met |
| First CLK pulse after a 1 us supply ramp with rst_n released in range, mid-code, share of the period | at least 45 | 46.729 | % | slow | 46.729 | 51.048 | met |
| First CLK pulse after the same ramp at the corner's own trim codes, share of the period | at least 45 | 46.513 | % | slow | 46.513 | 51.487 | met |
| First CLK pulse after the same ramp at the model bench's own code, ten fixed-seed mismatch samples, share of the period | at least 45 | 45.302 | % | slow sample 4 | 45.302 | 52.483 | met |
| First CLK edge after the same ramp's release, over the codes of the first-pulse bench | at most 500 | 292.16 | ns | slow | 208.66 | 292.16 | met |
| First CLK edge after release from the reset after the supply ramp | at most 500 | 292.39 | ns | slow | 207.14 | 292.39 | met |
| CLK_OK after release from the reset after the supply ramp | at most 3.5 | 2.9717 | us | slow | 2.1101 | 2.9717 | met |
| Period at CLK_OK against the settled period, release from the reset after the supply ramp | at most 2 | 0.00020507 | % | fast | 3.3174e-06 | 0.00020507 | met |
| Shortest CLK pulse over the deck of the reset after the supply ramp, share of the period | at least 45 | 46.702 | % | slow | 46.702 | 50.355 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after each release, deck of the reset after the supply ramp | at most 200 | 86.67 | mV | slow | 62.185 | 86.67 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation, deck of the reset after the supply ramp | at most 200 | 71.062 | mV | slow | 27.991 | 71.062 | met |
| First CLK edge after release from a short sleep | at most 500 | 354.82 | ns | slow | 207.65 | 354.82 | met |
| CLK_OK after release from a short sleep | at most 3.5 | 3.0488 | us | slow | 2.1108 | 3.0488 | met |
| Period at CLK_OK against the settled period, release from a short sleep | at most 2 | 9.6176e-05 | % | slow | 6.1121e-06 | 9.6176e-05 | met |
| Shortest CLK pulse over the deck of a short sleep, share of the period | at least 45 | 46.702 | % | slow | 46.702 | 50.355 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after each release, deck of a short sleep | at most 200 | 86.67 | mV | slow | 62.185 | 86.67 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation, deck of a short sleep | at most 200 | 71.062 | mV | slow | 27.97 | 71.062 | met |
| First CLK edge after release from a long sleep with TA and TB discharged | at most 500 | 303.01 | ns | slow | 207.32 | 303.01 | met |
| CLK_OK after release from a long sleep with TA and TB discharged | at most 3.5 | 2.9876 | us | slow | 2.1105 | 2.9876 | met |
| Period at CLK_OK against the settled period, release from a long sleep with TA and TB discharged | at most 2 | 0.00028048 | % | tt | 4.1815e-05 | 0.00028048 | met |
| Shortest CLK pulse over the deck of a long sleep with TA and TB discharged, share of the period | at least 45 | 47.499 | % | slow | 47.499 | 50.355 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after each release, deck of a long sleep with TA and TB discharged | at most 200 | 83.537 | mV | slow | 62.224 | 83.537 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation, deck of a long sleep with TA and TB discharged | at most 200 | 71.062 | mV | slow | 27.921 | 71.062 | met |
| Shortest CLK pulse ahead of osc_pd pulses of 1 and 3 ns just after an OSC fall, share of the period | at least 45 | 46.702 | % | slow | 46.702 | 50.354 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after the reset and after osc_pd pulses of 1 and 3 ns just after an OSC fall | at most 200 | 136.83 | mV | tt | 42.547 | 136.83 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation ahead of osc_pd pulses of 1 and 3 ns just after an OSC fall | at most 200 | 71.059 | mV | slow | 27.922 | 71.059 | met |
| Shortest OSC high phase after osc_pd pulses of 10 and 30 ns just after an OSC fall, share of the period | at least 45 | 49.054 | % | slow | 49.054 | 50.464 | met |
| Shortest CLK pulse ahead of osc_pd pulses of 10 and 30 ns just after an OSC fall, share of the period | at least 45 | 46.702 | % | slow | 46.702 | 50.354 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after the reset and after osc_pd pulses of 10 and 30 ns just after an OSC fall | at most 200 | 86.67 | mV | slow | 52.849 | 86.67 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation ahead of osc_pd pulses of 10 and 30 ns just after an OSC fall | at most 200 | 71.056 | mV | slow | 27.925 | 71.056 | met |
| Shortest OSC high phase after osc_pd pulses of 3 and 30 ns 120 ns after an OSC fall, share of the period | at least 45 | 48.785 | % | slow | 48.785 | 50.429 | met |
| Shortest CLK pulse ahead of osc_pd pulses of 3 and 30 ns 120 ns after an OSC fall, share of the period | at least 45 | 46.702 | % | slow | 46.702 | 50.354 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB, first microsecond after the reset and after osc_pd pulses of 3 and 30 ns 120 ns after an OSC fall | at most 200 | 86.67 | mV | slow | 59.729 | 86.67 | met |
| Worst excursion beyond either rail on VB1, VB2, TA and TB in steady operation ahead of osc_pd pulses of 3 and 30 ns 120 ns after an OSC fall | at most 200 | 71.056 | mV | slow | 27.922 | 71.056 | met |
| OSC edges in the first 100 ns after the long sleep's release, with TA and TB pulled low before it | at most 0 | 0 |  | tt | 0 | 0 | met |
| CA ramps first after the long sleep's release (1 for CA, 0 for CB) | at least 1 | 1 |  | tt | 1 | 1 | met |
| Model frequency against transistors at mid-code, from parameters taken at the corner's own trim code | at most 1 | 0.091202 | % | tt | 0.051765 | 0.091202 | met |
| Wiring capacitance of TA, every extracted capacitor on the net | at most 8 | 7.0795 | fF | tt | 7.0795 | 7.0795 | met (stretch) |
| Wiring capacitance of TB, every extracted capacitor on the net | at most 8 | 7.32 | fF | tt | 7.32 | 7.32 | met (stretch) |
| Difference between the wiring capacitances of TA and TB | at most 1 | 0.24045 | fF | tt | 0.24045 | 0.24045 | met (stretch) |
| Extracted coupling capacitance between CA and CB | at most 2 | 0.2893 | fF | tt | 0.2893 | 0.2893 | met (stretch) |

The drawn macro's own run, `signoff run signoff/tick_osc.toml` in the same
CI run, passed DRC (no violation in the kit's deck), LVS (124 devices and
9 ports match), freq_drawn (1.666 to 2.371 MHz over the three corners,
extracted), the area goal (10,518 um2 against 12,000) and its planted
fault. The four planted faults of tick.toml were caught (freq_typ at
1.609 and 1.743 MHz, logic_bench with 107 to 117 failures for CLK_OK one
edge early and 44 for the old count).

signoff/tick.toml gave SIGNOFF OPEN and signoff/tick_osc.toml SIGNOFF PASS.
Five of the six goals of tick.toml are met: drift 2.16 % at worst against
2.5 %, TA and TB wiring 7.08 and 7.32 fF against 8, their difference
0.24 fF against 1 and the CA to CB coupling 0.29 fF against 2. The goal of
55 degrees of loop phase margin is missed at fast (47.19 degrees) and
stands in signoff/pending with the counter bench's time, 206 to 268 CPU-s
a corner against its 180 s target. Two stretch rows are printed as missed
and gate nothing: the jitter estimate at fast, by 16 %, and the shortest
osc_pd pulse of the counter alone, which the counter cannot bound when pd
falls just after its second falling edge and which the macro tolerates
(wake_short_park). The whole of `.ci/run` took 36 min 55 s on 8 cores while
the crossings ran beside it; the clean-clone run of revision 8c64d93, before
the margins change, took 24 min 31 s on 8 quiet cores.

## 4 Use

The project needs these tools on the machine: the sign-off command
`signoff`, ngspice, Yosys with read_slang, Icarus Verilog, Magic, the IHP
SG13G2 kit under PDK_ROOT, OpenROAD with the OpenROAD flow scripts under
FLOW_HOME, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and
a Python with the klayout module (PYTHON_EXE, /opt/eda/bin/python3 by
default). `signoff` is the project's sign-off: its last line is the verdict,
and only SIGNOFF PASS is signed off.

Two commands set up and run everything on a fresh machine:

    make typical    # the osc bench at tt on the extracted layout: frequency, duty cycle and current
    make check      # builds from source, runs the tests and signoff, prints signoff/pending

`.ci/run` installs the packages and runs `make check`. While designing, one
bench is run at one corner with `signoff sim signoff/tick.toml BENCH --corner tt`.

Three more targets make the records and pictures that are committed:
`make model-records` (the model's trim table, drift and supply records in
doc/records/), `make flow` (the routed counter) and `make datasheet
RUN=FOLDER` (the datasheet's plots from the folder of a whole signoff run,
build/signoff/tick by default).

## 5 Benches

The benches are listed in this table.

| Bench | Kind | Measures |
|---|---|---|
| osc | deck | frequency, duty cycle, supply current, oscillation over mismatch |
| trim | command, tools/trim.py | trim code per process corner, frequency over 3 supplies and 5 temperatures, drift |
| wake | deck with tools/wake_measure.py | a sleep entered at a CA trip and its wake-up: first edge, CLK_OK time, period at CLK_OK, ND and VB1 settling, shortest CLK pulse, excursions beyond the rails on VB1, VB2, TA and TB |
| wake_power, wake_short, wake_long | decks with tools/wake_measure.py | the same figures for the first start after the supply ramp, a 1.5 us sleep, and a long sleep entered at reset with TA and TB pulled low before release |
| wake_park_fine, wake_park_wide, wake_park_late | decks with tools/wake_measure.py | shortest OSC high phase after osc_pd pulses of 1 and 3 ns, 10 and 30 ns (about 1 ns after a falling OSC edge), and 3 and 30 ns (121 ns after one) |
| first_pulse | command, tools/first_pulse.py | first CLK pulse and first edge after a 1 us supply ramp with rst_n released at 1.2 us, at mid-code and at the corner's own trim codes, and over ten fixed-seed mismatch samples at slow and fast |
| restart_a, restart_b, restart_h | decks with tools/restart_measure.py | time from release to OSC within 1 % of its settled frequency, from CA and CB each empty or full with the latch held at Q/QB = 01, 10 and 11 |
| restart_supply | deck with tools/restart_measure.py | the same time after a 10 us supply ramp and a dip to 0.6 V at slow, PD low |
| pd | deck | power-down current from a transient after the counter parks the macro, the counter's leakage and the sum; VREF's current with every rail at 0 V, running and parked |
| counter | command, tools/counter_bench.py | the counter's kit cells alone, OSC from a source with real edges at each corner's settled period: shortest pulse on clk, clk_ok and osc_pd over pd falls swept across OSC falls, pd rises swept up to an OSC fall and rst_n pulses at each phase, CLK_OK changes beyond one per event, CLK_OK late after a release |
| v2i_loop | deck with tools/loop_margin.py | phase margin at codes 0000, 1000 and 1111, bias line capacitance |
| model | command, python3 -m model.bench | the model's parameters from short decks on the macro (the toggle loss against the held node's settled current, td against the ramp's slope at two slopes), the model's frequency against transistor runs at the corner's own code and at mid-code, and the TA, TB and CA to CB wiring read from the extracted netlist |
| jitter | command, tools/jitter.py | .noise of the charge current and the CA comparator, scaled to period jitter with the model's ramp and period, and a check that an rppd segment makes its thermal noise |
| logic | command, tools/logic_bench.py | Icarus runs of the self-checking bench and the reset test of tick_ready, on the RTL and on the kit-cell netlist, with the model's period and first edge |
| flow | command, tools/flow_bench.py | routing and antenna violations of tick_ready after the stock OpenROAD flow, worst setup slack at the slow corner and worst hold slack at the fast corner, clock gating slack of the clock gate, 5 % derate |

The loop bench uses Blackman's impedance formula at VA, because the loop is
closed inside tick_v2i. Z(VA) is taken once as built and once with a 1 F
capacitor on VB2, which holds P4's gate still, and T = Zol/Zcl − 1. It runs
on the whole macro with PD low, and the timing capacitors and comparator
outputs are held at mid-ramp levels so that the operating point has every
mirror copy saturated.

The model (model/) reads like the design's equations: Vgs1 from VREF and
the threshold, Ir from the string with its switches, Ic from the mirror
ratio, and each half period as the ramp from the discharged level to VREF
with the mirror's output resistance, the charge lost at each toggle and the
comparator delay td. Its parameters are measured on the extracted macro by
the model bench at each corner, with CA or CB forced, and carry quadratic
temperature laws. `make model-records` runs the model bench at the three
corners and writes the trim table, the drift on a 5 C grid and the supply
sensitivity to doc/records/, with the parameter sets that fed them.

The flow bench runs flow/run_flow.sh, the stock OpenROAD flow with the
settings in flow/config.mk and the constraints in flow/tick_ready.sdc. The
clock is constrained at 250 ns, below the 413 ns of the untrimmed macro at
its fastest crossing, and clk is a generated clock on the clock gate's
output. pd comes from the chip's flip-flops on clk's rising edge and
clk_ok goes to them, so each port is given 40 % of the period against clk.
osc_pd must follow its launch within 10 ns. rst_n must reach every
flip-flop and latch within 10 ns and has no hold check, because its
release finds OSC parked. The timing is read from the
routed database with its extracted parasitics, one Liberty corner at a
time. `make flow` draws doc/img/tick_ready_flow.png from the same flow.

Every bench instantiates tick_osc from the netlist that signoff supplies,
which is the extracted layout. Each wake deck holds one scenario and
starts from its own supply ramp, with rst_n released once VDD is within its
range, so that no ngspice run at slow takes more than 5 CPU-minutes. The
wake measure counts a release as a wake-up only after it has seen the
macro parked (osc_pd high and OSC quiet for 100 ns), so a sleep shorter
than the entry latency fails the bench. The restart decks hold CA, CB and
the latch nodes with bench switches until 1 us and reach the latch by its
extracted net names, so they run on the extracted macro only.

signoff/tick_osc.toml signs off the drawn macro on its own: DRC in the
kit's deck, LVS against spice/tick_osc.spice, the row freq_drawn at the
three corners and the project goal of 12,000 um2 or less. Its planted fault
crosses DA and DB between two parts and must fail LVS.

`make crossings` runs the osc, v2i_loop, wake decks and pd benches once at the
crossings of crossings/tick_crossings.toml, outside CI. doc/crossings.rst
records the figures.

## 6 Documents

doc/datasheet.rst is the datasheet of the macro and its counter, and
doc/records/ holds the model's records with the parameter sets that fed
them.
doc/design_review.rst holds the review findings and their status,
doc/design_notes.rst each design failure met, with cause and fix, and
doc/crossings.rst the runs at the crossings of process, passives, supply
and temperature.
