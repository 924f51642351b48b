.. ==========================================================================
.. datasheet.rst : tick 2 MHz clock macro and its clock-ready counter
.. ==========================================================================

==============================================
tick: 2 MHz temperature-compensated clock
==============================================

1. Description
==============

tick is the 2.00 MHz switching clock of an automotive buck controller on IHP
SG13G2. The macro tick_osc runs from the 1.08 to 1.32 V core rail, uses only
sg13_lv devices, rppd resistors and cap_cmim capacitors, and takes the
shared 0.600 V reference VREF as its one analog input. The clock-ready
counter tick_ready, built from the kit's standard cells, gates the clock,
raises CLK_OK after four whole periods and parks the macro in power-down.

Two timing capacitors CA and CB are charged in turn by a copy of a
reference current Ic and discharged by NMOS switches. A comparator that
copies the input device N0 trips each branch at VREF, and a two-gate latch
toggles the branches and drives OSC. The current comes from a VREF-to-current
converter. N0 sets I0 with its gate at VREF, and a loop holds the
gate-source voltage of N1, which carries a copy of I0, across the rppd
string R. The threshold of N1 falls with temperature while rppd rises, so
with k0/k1 = 2.0 the two cancel. This is the technique of Xia et al., "A
temperature-compensated CMOS ring oscillator for DC-DC converters",
section 2. The design equations are these::

    Vgs1 = a·VREF − (a − 1)·Vth          a = sqrt(k0/k1)
    Ir   = Vgs1 / R(code)                Ic = m·Ir
    f    = 1 / (tA + tB)                 t = C·VREF/Ic + kick + td

The half period t holds the ramp, the charge lost while the bias recovers
from each toggle (kick) and the comparator's decision delay td. Because
both Ir and the trip point follow VREF, an error of VREF moves f by only a
fraction of it.

The block diagram is given below::

    VREF ─► tick_pd ─► VREFI ─► tick_v2i: N0 → VB1, N1 + R(TRIM) → VB2
                                           │            │
                                tick_mirror: P5, P8     P6, P7 (Ic)
                                           │            │
                                tick_timing: N4, N7 ◄── CA, CB
                                           │            ▲
                                tick_ring: latch ──► DA, DB; OSC ─► tick_ready ─► CLK, CLK_OK
    pd, rst_n ─► tick_ready ─► osc_pd ─► PD of tick_osc

2. Pins
=======

The macro's pins are given in this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - core rail, 1.08 to 1.32 V
   * - VREF
     - analog in
     - shared reference, 0.600 V, drives gates only
   * - PD
     - digital in
     - power-down, active high, driven by tick_ready's osc_pd
   * - TRIM3 to TRIM0
     - digital in
     - static trim code, frequency rises with the code, mid-code 1000
   * - OSC
     - digital out
     - raw clock, low in power-down

The counter's pins are given in this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - osc
     - in
     - OSC of the macro
   * - pd
     - in
     - power-down request of the chip, active high; launched by a
       flip-flop on clk's rising edge while clk runs
   * - rst_n
     - in
     - power-on reset of the chip, active low, asynchronous
   * - clk
     - out
     - OSC through the kit's clock gate, whole pulses only; stopped low
       from the second falling OSC edge that finds pd high, and in reset
   * - clk_ok
     - out
     - flip-flop output, high from the falling OSC edge after the fifth
       rising edge after release, which ends four whole periods; cleared at
       the first falling OSC edge that finds pd high
   * - osc_pd
     - out
     - PD of the macro, set in reset and with the stop of clk, cleared only
       when pd falls

3. Operating conditions
=======================

The macro is specified over the conditions in this table. The three
sign-off corners combine process, passives, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply VDD
     - 1.08 to 1.32 V
   * - junction temperature
     - −40 to 125 C
   * - VREF
     - 0.600 V, through 10 kOhm in every bench
   * - corner tt
     - typical devices and passives, 1.2 V, 27 C
   * - corner slow
     - ss devices, wcs resistors and capacitors, 1.08 V, −40 C
   * - corner fast
     - ff devices, bcs resistors and capacitors, 1.32 V, 125 C

4. Electrical characteristics
=============================

The figures in this section come from the whole ``signoff run
signoff/tick.toml`` in ``.ci/run`` on a clean clone of revision 1fab6be,
unless a row names another source. tick_osc is its extracted layout (Magic,
capacitance only) in every run, and the kit cells of the counter, the OSC
load and the PD drivers are simulated from their SPICE netlists. The minimum
and maximum are taken over the three corners and, where a bench sweeps them,
over supply, temperature and mismatch. The specification's limit is given
in the last column.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 6 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Frequency, untrimmed, mid-code
     - tt, 1.2 V, 27 C
     -
     - 2.012
     -
     - MHz
     - 1.94 to 2.06
   * - Frequency, untrimmed, mid-code
     - slow (−40 C, 1.08 V) and fast (125 C, 1.32 V)
     - 1.684 (slow)
     - 2.012
     - 2.351 (fast)
     - MHz
     - 1.50 to 2.70
   * - Frequency, trimmed, one code per corner
     - 1.08 to 1.32 V, −40 to 125 C
     - 1.906 (slow)
     -
     - 2.052 (fast)
     - MHz
     - 1.80 to 2.20
   * - Drift, peak to peak, fixed code
     - −40 to 125 C at each supply
     - 0.80 (slow, 1.08 V)
     - 2.38 (tt, 1.2 V)
     - 3.40 (fast, 1.32 V)
     - %
     - 5 or less
   * - Frequency sigma over mismatch
     - slow, 1.08 V, −40 and 125 C, 30 samples each
     - 0.77 (125 C)
     -
     - 0.89 (−40 C)
     - %
     - 2 or less
   * - Duty cycle of OSC
     - mid-code
     - 50.18 (slow)
     - 50.19
     - 50.24 (fast)
     - %
     - 45 to 55 (stretch)
   * - Period jitter, rms, estimate from .noise
     - each corner at the model's trim code
     - 0.068 (slow)
     - 0.076
     - 0.103 (fast)
     - %
     - 0.1 or less (stretch, missed at fast)
   * - Active supply current of the macro
     - mid-code
     - 20.7 (slow)
     - 23.2
     - 25.9 (fast)
     - uA
     - 40 or less at tt
   * - Power-down current of the macro
     - counter parked it, 2 us or more before
     - 0.18 (slow)
     - 1.56
     - 52.4 (fast)
     - nA
     - 100 or less at fast
   * - Loop phase margin of the converter
     - codes 0000, 1000 and 1111
     - 47.9 (fast)
     - 65.5
     - 78.7 (slow)
     - deg
     - 45 or more
   * - Model frequency against transistors
     - same code, each corner
     - 0.15 (tt)
     -
     - 0.48 (fast)
     - %
     - 1 or less

The active current at slow and fast, the drift at each supply and the
phase margin at each code are printed by the benches but judged only at the
corners that the rows name. The duty cycle and the jitter are stretch rows,
which are printed and gate nothing. The jitter is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in a
transient (section 9).

5. Trim
=======

The string has 35 equal rppd segments of 1 x 32.5 um. TRIM3 to TRIM0
short binary groups of 8, 4, 2 and 1 segments at the string's grounded end,
so R falls linearly with the code from 35 segments at 0000 to 20 at 1111,
and mid-code 1000 leaves 27. The code for a process corner is taken from
one mid-code run at 27 C and 1.2 V. The trim bench picks the code nearest
2.00 MHz by the law f(code) = f(1000)·27/(35 − code), and the model bench
picks it from the model's own string law, which also holds the delay terms
that do not scale with R. The codes of the CI run are given in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid-code frequency (MHz)
     - Trim bench code
     - Frequency at that code, 27 C, 1.2 V (MHz)
     - Model code
     - Transistors at the model code and the corner's own point (MHz)
   * - tt
     - 2.012
     - 1000
     - 2.012
     - 1000
     - 2.012 (1.2 V, 27 C)
   * - slow
     - 1.677
     - 1100
     - 1.947
     - 1101
     - 2.029 (1.08 V, −40 C)
   * - fast
     - 2.439
     - 0010
     - 2.026
     - 0001
     - 1.909 (1.32 V, 125 C)

The whole trim table is a model record (doc/records/model_trim.csv, made by
``make model-records`` from the model bench's named runs at the three
corners on the extracted layout). It is given below at 27 C and 1.2 V, and
drawn against the transistors' points in the figure that follows.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (MHz)
     - slow (MHz)
     - fast (MHz)
   * - 0000
     - 1.597
     - 1.338
     - 1.928
   * - 0001
     - 1.639
     - 1.374
     - 1.978
   * - 0010
     - 1.684
     - 1.412
     - 2.031
   * - 0011
     - 1.730
     - 1.451
     - 2.086
   * - 0100
     - 1.781
     - 1.495
     - 2.146
   * - 0101
     - 1.834
     - 1.539
     - 2.208
   * - 0110
     - 1.890
     - 1.587
     - 2.274
   * - 0111
     - 1.949
     - 1.637
     - 2.343
   * - 1000
     - 2.015
     - 1.694
     - 2.422
   * - 1001
     - 2.082
     - 1.751
     - 2.500
   * - 1010
     - 2.155
     - 1.813
     - 2.586
   * - 1011
     - 2.231
     - 1.879
     - 2.676
   * - 1100
     - 2.317
     - 1.952
     - 2.776
   * - 1101
     - 2.406
     - 2.029
     - 2.880
   * - 1110
     - 2.504
     - 2.113
     - 2.994
   * - 1111
     - 2.608
     - 2.203
     - 3.115

.. image:: img/trim.png
   :alt: frequency against trim code, model curves and transistor points

The figure is made by ``make datasheet`` (tools/datasheet_plots.py) from the
CI run of revision 1fab6be and the model records.

6. Frequency over temperature and supply
========================================

The trimmed frequency of the transistors (trim bench, 3 supplies by 5
temperatures at each corner's trim bench code) is drawn below with the
model at the same code, from the parameter sets of doc/records. The
frequency falls above 27 C at every corner, because the comparator delay
and the charge lost at each toggle grow with temperature, and k0/k1 = 2.0
leaves the converter slightly undercompensated at 1.2 and 1.32 V.

.. image:: img/freq_temp.png
   :alt: trimmed frequency against temperature at tt, slow and fast

The supply sensitivity at 27 C, from the model records
(doc/records/model_supply.csv), is given in this table. It is a model
figure at each corner's model code.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V against 1.2 V
     - 1.32 V against 1.2 V
   * - tt
     - +0.51 %
     - −0.51 %
   * - slow
     - +0.17 %
     - −0.37 %
   * - fast
     - +0.64 %
     - −0.54 %

The model's drift on a 5 C grid (doc/records/model_drift.csv, at the model
code) is 2.3 to 3.5 % peak to peak at tt, 1.5 to 2.7 % at slow and 3.3 to
4.0 % at fast over the three supplies. It is larger than the transistors'
1.5 to 2.7 %, 0.8 to 2.1 % and 2.5 to 3.4 %, because the model's quadratic
temperature laws run through −40, 27 and 125 C only and read up to 0.8 %
low at 125 C.

7. Wake-up timing
=================

PD is released by tick_ready when pd falls. The first OSC and CLK edge
comes one ramp of CA from 0 V after release, with the bias starting during
that ramp, and CLK_OK rises at the fifth rising edge. The wake bench
releases the macro four times at each corner (after the reset, after a
sleep entered during a trip, and after a short and a long sleep), each time
from a parked macro. Its figures are given in this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
   * - First CLK edge after release (ns)
     - 223.7 to 224.0
     - 305.3 to 332.8
     - 227.8 to 228.0
     - 500 or less
   * - CLK_OK after release (us)
     - 2.172
     - 2.643 to 2.687
     - 1.858
     - 3.5 or less
   * - Period at CLK_OK against settled (%)
     - 0.00006
     - 0.00016
     - 0.00009
     - 2 or less
   * - Shortest CLK pulse, share of the period (%)
     - 42.9
     - 44.5
     - 32.7
     - 45 or more (project row, missed)
   * - Excursion beyond the rails at release (mV)
     - 116.6
     - 116.0
     - 107.6
     - 200 or less (project row)

The first CLK pulse after a release is short, because Ir overshoots while
the converter loop starts, so the second ramp (CB) is shorter than the
settled one. The pulse is whole in logic terms, since it starts at the first
rising edge and ends at a falling edge, but it is 65 % of a settled high
phase at fast. Sizing the loop amplifier N2 meets the row only by taking P1
out of saturation (design notes, note 9), so the row stays open.

.. image:: img/wake.png
   :alt: PD, osc_pd, OSC, CLK and CLK_OK after the long sleep at tt

8. Power-down current
=====================

In power-down every DC path of the macro crosses a device held off. The
counter's kit cells are on the same rail in a product, and leak more than
the macro at the fast corner. The pd bench lets the counter park the macro
after a reset with pd high, and averages each supply's current over the
last 2 us of a 6 us transient. Its figures are given in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (nA)
     - Counter (nA)
     - Sum (nA)
   * - tt, 1.2 V, 27 C
     - 1.56
     - 3.02
     - 4.58
   * - slow, 1.08 V, −40 C
     - 0.18
     - 0.19
     - 0.37
   * - fast, 1.32 V, 125 C
     - 52.4
     - 585
     - 638

The specification's row (100 nA at fast) judges the macro alone. The
counter was cut from 18 to 16 cells, with a Johnson count whose last state
is CLK_OK, which took its leakage at fast from 671 to 585 nA in the sleep
state (design notes, note 18). Its five flip-flops carry about 370 nA of
that.

9. Noise and jitter
===================

ngspice has no periodic noise analysis, so the period jitter is estimated.
The jitter bench (tools/jitter.py) runs .noise on the extracted macro at
each corner, at the code that the model picks, with the ring held in its
CA state. The comparator's output noise at TA is taken with CA forced at
its trip point and referred to CA by its low-frequency gain. The charge
current's noise is taken with CA forced at mid-ramp, and its charge over
one ramp is integrated with the window sin²(πft)/(πf)². Ramp time, slope
at the trip and period come from the model's own decks at the same point.
The two half periods are taken as uncorrelated. The integration runs from
1 kHz to 10 GHz. The bench also checks that one rppd segment gives its full
thermal noise (ratio 1.00 at every corner), so the string's noise is in the
estimate. Its figures are given in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ramp (ps rms)
     - Comparator (ps rms)
     - Period jitter (% rms)
   * - tt
     - 1000
     - 256
     - 72
     - 0.076
   * - slow
     - 1101
     - 232
     - 53
     - 0.068
   * - fast
     - 0001
     - 371
     - 89
     - 0.103

The charge current's noise near the converter loop's crossover (1 to
10 MHz) carries most of the ramp's share (design notes, note 20). The
stretch row of 0.1 % is missed at fast by 3 %.

10. Clock-ready counter
=======================

tick_ready (rtl/tick_ready.sv) passes pd through two flip-flops on OSC's
falling edge. The first clears CLK_OK, the second stops CLK and raises
osc_pd, so the last CLK pulse before sleep is whole. A 3-bit Johnson count
on the rising edge steps through 000, 001, 011, 111, 110 and holds 100,
which is CLK_OK. Every step changes one bit, so the decode cannot glitch.
rst_n low clears the count and raises osc_pd, so the counter is defined
after a supply ramp. pd masks both stop flip-flops where they act, so a pd
pulse that ends at either clock edge gives osc_pd no glitch and cannot
clear the count in part. A pd pulse that meets no falling OSC edge changes
nothing.

The self-checking testbench (benches/tick_ready_tb.sv) drives OSC from a
behavioural oscillator whose period and first edge come from the model's
parameter sets (python3 -m model.timing): each corner at its model code,
and the untrimmed extremes at slow 0000 (751 ns) and fast 1111 (343 ns). It
checks CLK gating, CLK_OK after four whole periods, whole last pulses at
entry, pd pulses of 0.1 to 2.1 periods at four phases, pd falling at the
clock edges of both stop flip-flops, and reset with pd high and low. The
reset test (benches/tick_ready_reset_tb.sv) starts every flip-flop unknown
and counts unknown outputs. Both run in Icarus on the RTL and on the
kit-cell netlist. The flow bench runs the stock OpenROAD flow on
sg13g2_stdcell. The results of the CI run are given in this table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
   * - self-checking testbench, failures over 10 runs
     - 0
     - 0
   * - reset test, unknown outputs over 10 runs
     - 0
     - 0
   * - routing DRC and antenna violations
     - 0
     - 0
   * - worst setup slack, slow Liberty corner, 5 % derate
     - 23.85 ns
     - 0 or more
   * - worst hold slack, fast Liberty corner, 5 % derate
     - 0.124 ns
     - 0 or more
   * - cells, area
     - 16 cells, 346.6 um2
     -

The clock is constrained at 250 ns, below the 413 ns of the untrimmed macro
at its fastest crossing. pd and rst_n are false paths, because a rising pd
is taken by the stop flip-flops on OSC's falling edge, and a falling pd and
the release of rst_n find OSC parked low. CLK_OK is given 100 ns of output
delay to the chip's logic. The slacks are read from the routed database
with the one SPEF that the flow extracts, at each Liberty corner in turn, so
the wires carry nominal RC at both corners. The gate of CLK at the output
is not timed, because OpenSTA finds no clock gating check where the gated
clock leaves through a port.

.. image:: img/tick_ready_flow.png
   :alt: routed tick_ready from the OpenROAD flow

11. Layout and area
===================

The macro is drawn in Magic by layout/tick_osc.tcl from the kit's device
generators and measures 117.7 x 85.7 um (10,085 um2). CA and CB are eight
13 x 13 um cap_cmim units in a common-centroid array with dummies, N4, N0
and N7 share one row with dummies, as do the two PMOS mirror rows, and the
rppd string is one serpentine with dummy ends. Pins are labelled on metal
in the top cell. The counter is placed by the chip's flow, and routed on
its own it holds 346.6 um2 of cells.

.. image:: img/layout.png
   :alt: tick_osc layout

12. Verification summary
========================

The whole ``signoff run`` of each configuration in signoff/ ran in
``.ci/run`` on a clean clone of revision 1fab6be in 16 min 41 s on 8 cores.
The same CI on revision a855d42, which changed only the plot script, its
tests, one testbench task and documents, gave the same spec table in
16 min 53 s. The verdicts are given in this table.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks
   * - signoff/tick.toml (models)
     - SIGNOFF OPEN
     - 21 of 22 spec items met; the open item is listed below
   * - signoff/tick_osc.toml (analog)
     - SIGNOFF PASS
     - DRC clean, LVS match, freq_drawn 1.684 to 2.351 MHz, area goal,
       planted fault

Four planted faults are caught in the same CI run, each a patch applied to
a copy, as given in this table. The P7 slip also shows in the model bench,
as mirror_b at 0.77 against mirror_a at 1.01 (``signoff sim`` of model at
tt on a patched copy, outside CI).

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/trim_bits_swapped.patch
     - gates of the trim switches S3 and S0 swapped, in the schematic and
       the layout
     - freq_typ, 1.621 MHz
   * - tests/faults/mirror_p7_narrow.patch
     - mirror copy P7 drawn 3 um wide instead of 4 um, in the schematic and
       the layout
     - freq_typ, 1.755 MHz
   * - tests/faults/layout_discharge_crossed.patch
     - DA and DB crossed between two layout parts
     - LVS of tick_osc
   * - tests/faults/clk_ok_one_period_early.patch
     - CLK_OK decoded from state 110 as well, one period early
     - logic_bench, 94 failures

The rows still open are listed in signoff/pending with their reasons, as
given in this table.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - wake_clk_pulse (project row)
     - 32.7 % at fast (42.9 % at tt, 44.5 % at slow), against 45 %
     - Ir overshoots at release. Four recorded attempts (design notes,
       note 9) show that sizing N2 meets the row only by taking P1 out of
       saturation, so it is out of reach without a start-up circuit.

signoff notes that the wake bench's operating point at slow converged only
through ngspice's transient fallback. That bench starts from 0 V on every
supply, reset parks the macro before the first release, and the measure
refuses any release that does not follow a park. The drawn macro's own run
does not simulate mismatch and runs no antenna rules. The crossings of
process, passives, supply and temperature are run outside CI
(doc/crossings.rst), with the macro and counter of revision 885e9fc.
