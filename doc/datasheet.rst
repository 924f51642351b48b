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
from each toggle (kick) and the comparator's decision delay td, which
falls with the ramp's slope S as td = td_ref·(S/S_ref)^−n (n of about 0.3,
measured at two slopes). Because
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
                                 PD ─► tick_start: P3 replica joined to VB2 for 110 to 130 ns after release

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
     - power-on reset of the chip, active low, asynchronous; held low
       until VDD is within its range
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

The chip must hold rst_n low until VDD has reached 1.08 V, so that the
first start of the clock is a wake-up from a parked macro with the start-up
block acting. Released earlier, during the supply ramp, the first OSC high
phase can be short (finding D5 of doc/design_review.rst). VREF may be present before
VDD. With every rail at 0 V the macro draws only leakage from VREF,
because no PMOS channel or junction connects VREF to an unpowered VDD
(section 8).

4. Electrical characteristics
=============================

The figures in this section come from the whole ``signoff run
signoff/tick.toml`` in ``.ci/run`` on a clean clone of revision 027599c,
unless a row names another source. tick_osc is its extracted layout (Magic,
capacitance only) in every run, and the kit cells of the counter, the OSC
load and the PD drivers are extracted from the kit's own layouts. The minimum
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
     - 2.001
     -
     - MHz
     - 1.94 to 2.06
   * - Frequency, untrimmed, mid-code
     - slow (−40 C, 1.08 V) and fast (125 C, 1.32 V)
     - 1.666 (slow)
     - 2.001
     - 2.371 (fast)
     - MHz
     - 1.50 to 2.70
   * - Frequency, trimmed, one code per corner
     - 1.08 to 1.32 V, −40 to 125 C
     - 1.965 (tt)
     -
     - 2.033 (fast)
     - MHz
     - 1.80 to 2.20
   * - Drift, peak to peak, fixed code
     - −40 to 125 C at each supply
     - 0.42 (slow, 1.08 V)
     - 1.42 (tt, 1.2 V)
     - 2.16 (fast, 1.32 V)
     - %
     - 5 or less
   * - Frequency sigma over mismatch
     - slow, 1.08 V, −40 and 125 C, 30 samples each
     - 0.76 (125 C)
     -
     - 0.95 (−40 C)
     - %
     - 2 or less
   * - Duty cycle of OSC
     - mid-code
     - 50.09 (slow)
     - 50.10
     - 50.36 (fast)
     - %
     - 45 to 55 (stretch)
   * - Period jitter, rms, estimate from .noise
     - each corner at the model's trim code
     - 0.077 (slow)
     - 0.086
     - 0.116 (fast)
     - %
     - 0.1 or less (stretch, missed at fast)
   * - Active supply current of the macro
     - mid-code
     - 19.9 (slow)
     - 22.3
     - 24.7 (fast)
     - uA
     - 40 or less at tt
   * - Power-down current of the macro
     - counter parked it, 2 us or more before
     - 0.19 (slow)
     - 1.63
     - 58.5 (fast)
     - nA
     - 100 or less at fast
   * - Loop phase margin of the converter
     - codes 0000, 1000 and 1111
     - 47.2 (fast)
     - 64.6 to 65.5 (tt)
     - 78.1 (slow)
     - deg
     - 45 or more
   * - Model frequency against transistors
     - same code, each corner
     - 0.091 (tt)
     -
     - 0.093 (fast)
     - %
     - 1 or less
   * - Model frequency against transistors, mid-code
     - parameters from the own code, each corner
     - 0.052 (slow)
     -
     - 0.091 (tt)
     - %
     - 1 or less (project row)

The active current at slow and fast, the drift at each supply and the
phase margin at each code are printed by the benches but judged only at the
corners that the rows name. The duty cycle and the jitter are stretch rows,
which are printed and gate nothing. The jitter is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in a
transient (section 9).

5. Trim
=======

The string has 35 equal rppd segments of 1 x 34.6 um. TRIM3 to TRIM0
short binary groups of 8, 4, 2 and 1 segments at the string's grounded end,
so R falls linearly with the code from 35 segments at 0000 to 20 at 1111,
and mid-code 1000 leaves 27. The code for a process corner is taken from
one mid-code run at 27 C and 1.2 V. The trim bench picks the code nearest
2.00 MHz by the law f(code) = f(1000)·27/(35 − code), and the model bench
picks it from the model's own string law, which also holds the delay terms
that do not scale with R. The codes of the CI run of revision 027599c are
given in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid-code frequency (MHz)
     - Trim bench code
     - Frequency at that code, 27 C, 1.2 V (MHz)
     - Model code
     - Transistors at the model code and the corner's own point (MHz)
   * - tt
     - 2.001
     - 1000
     - 2.001
     - 1000
     - 2.001 (1.2 V, 27 C)
   * - slow
     - 1.665
     - 1101
     - 2.019
     - 1101
     - 2.017 (1.08 V, −40 C)
   * - fast
     - 2.434
     - 0010
     - 2.017
     - 0010
     - 1.973 (1.32 V, 125 C)

The whole trim table is a model record (doc/records/model_trim.csv, made by
``make model-records`` from the model bench's named runs at the three
corners on the extracted layout of revision a77636e, committed in revision
50bd350). Every figure in it is a model figure, at 27 C and 1.2 V. At
mid-code the model stands 0.09 % or less at every corner (0.091, 0.052 and 0.084 % at tt, slow and fast) from the transistors (row
model_agreement_mid, at each corner's own supply and temperature), and it is
drawn against the transistors' points in the figure that follows.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (MHz)
     - slow (MHz)
     - fast (MHz)
   * - 0000
     - 1.565
     - 1.302
     - 1.908
   * - 0001
     - 1.608
     - 1.338
     - 1.960
   * - 0010
     - 1.655
     - 1.377
     - 2.015
   * - 0011
     - 1.703
     - 1.417
     - 2.073
   * - 0100
     - 1.755
     - 1.461
     - 2.137
   * - 0101
     - 1.810
     - 1.506
     - 2.203
   * - 0110
     - 1.868
     - 1.556
     - 2.274
   * - 0111
     - 1.930
     - 1.607
     - 2.348
   * - 1000
     - 2.000
     - 1.665
     - 2.432
   * - 1001
     - 2.071
     - 1.725
     - 2.518
   * - 1010
     - 2.148
     - 1.790
     - 2.611
   * - 1011
     - 2.230
     - 1.859
     - 2.710
   * - 1100
     - 2.322
     - 1.936
     - 2.821
   * - 1101
     - 2.419
     - 2.017
     - 2.936
   * - 1110
     - 2.525
     - 2.107
     - 3.065
   * - 1111
     - 2.640
     - 2.203
     - 3.202

.. image:: img/trim.png
   :alt: frequency against trim code, model curves and transistor points

The figure is made by ``make datasheet`` (tools/datasheet_plots.py) from the
CI run of revision 027599c and the model records.

6. Frequency over temperature and supply
========================================

The trimmed frequency of the transistors (trim bench, 3 supplies by 5
temperatures at each corner's trim bench code) is drawn below with the
model at the same code, from the parameter sets of doc/records. From −40 to
27 C the frequency moves by 0.42 % or less at every corner, and above 27 C
it falls. In the model records at tt the comparator delay td grows from
15.9 to 19.6 ns between −40 and 27 C and to 26.1 ns at 125 C, while the
ramp shortens by 3.5 and then 3.8 ns, because Ir rises 4.2 % over the range
and the timing capacitance only 2.2 %. Below 27 C the two nearly cancel,
and above it the delay wins. The charge lost at each toggle moves by less
than 0.4 ns over the range. A larger k0/k1 would lift Ir's slope, but it
takes P4 to the edge of saturation at fast, 1.08 V and 125 C (design notes,
note 37), so k0/k1 stays at 2.0.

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
     - +0.57 %
     - −0.45 %
   * - slow
     - +0.30 %
     - −0.36 %
   * - fast
     - +0.72 %
     - −0.50 %

The model's drift on a 5 C grid (doc/records/model_drift.csv, at the model
code, records of revision 50bd350) is given in this table beside the
transistors' (trim bench, CI run of revision 027599c), at 1.08, 1.2 and
1.32 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (%)
     - Transistors (%)
   * - tt
     - 0.93, 1.45, 1.65
     - 0.78, 1.42, 1.68
   * - slow
     - 0.47, 0.87, 1.14
     - 0.42, 0.87, 1.17
   * - fast
     - 1.55, 2.01, 2.08
     - 1.36, 2.04, 2.16

7. Wake-up timing
=================

PD is released by tick_ready when pd falls. The first OSC and CLK edge
comes one ramp of CA from 0 V after release, with the bias starting during
that ramp, and CLK_OK rises at the falling edge after the fifth rising
edge. Each wake deck holds one scenario and starts from its own 1 us supply
ramp, with rst_n released at 1.2 us once VDD is within its range. The
decks are the start after the ramp (wake_power), a sleep entered as CA
reaches its trip point (wake), a 1.5 us sleep (wake_short) and a long
sleep entered at reset with TA and TB pulled low before release
(wake_long). Every release is counted only after the macro has been seen
parked. The worst figures over these decks, all run untrimmed at mid-code
(1000), in the CI run of revision 027599c are given in this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
   * - First CLK edge after release (ns)
     - 236.0 to 244.6
     - 292.4 to 354.8
     - 207.1 to 207.7
     - 500 or less
   * - CLK_OK after release (us)
     - 2.481 to 2.491
     - 2.972 to 3.049
     - 2.110 to 2.111
     - 3.5 or less
   * - Period at CLK_OK against settled (%)
     - 0.00028
     - 0.00010
     - 0.00021
     - 2 or less
   * - Shortest CLK pulse, share of the period (%)
     - 49.2
     - 46.7
     - 50.4
     - 45 or more (project row)
   * - Shortest OSC high phase after a short park, share of the period (%)
     - 50.1
     - 48.8
     - 46.8
     - 45 or more (project row)
   * - Excursion beyond the rails at release (mV)
     - 136.8
     - 86.7
     - 124.3
     - 200 or less (project row)
   * - Excursion beyond the rails in steady operation (mV)
     - 62.2
     - 71.1
     - 28.0
     - 200 or less (project row)

CLK_OK rises a fixed number of edges after the first one, so its time
follows the period of the trim code in use. At tt, mid-code is the corner's
own code. At slow and fast, mid-code is far from 2.00 MHz (section 5), and
a part trimmed to 1101 or 0010 gives a CLK_OK time set by that code's
period, not the one in this table. The wake decks were not run at those two
codes. The latest first edge over mid-code and the corners' own codes is
given by the first-pulse bench below.

Without help, Ir overshoots while the converter loop starts from VB2 parked
at VDD, so the first CB ramp, and with it the first CLK pulse, is short.
The start-up block tick_start joins a replica of P3, fed by a copy of I0,
to VB2 through a transmission gate for 110 to 130 ns after release, and
N1 is opened at its drain in power-down so that VA is not pulled down at
release (design notes, note 26). The block draws no current in sleep or
after its window.

VB2's working level follows the trim code, so the first pulse is also
taken at each corner's own codes and over mismatch. The first-pulse bench
releases rst_n 0.2 us after a 1 us supply ramp at mid-code and at the codes
that the trim bench and the model bench gave each corner (tt 1000, slow
1100 and 1101, fast 0010 and 0001), and at the model's code over ten
fixed-seed mismatch samples at slow and fast. The pulse is referred to the
period between the second and third OSC rises after release. Its figures in
the CI run of revision 8c64d93 are given in this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
   * - First CLK pulse at mid-code, share of the period (%)
     - 49.39
     - 47.15
     - 51.15
     - 45 or more
   * - First CLK pulse at the own codes (%)
     - 49.39
     - 46.98
     - 51.85
     - 45 or more
   * - First CLK pulse over ten mismatch samples (%)
     - not run
     - 46.50 to 47.79
     - 51.13 to 52.63
     - 45 or more
   * - Latest first CLK edge over the codes (ns)
     - 240.6
     - 296.0
     - 218.3
     - 500 or less

Three wake decks lay two pulses each over osc_pd: 1 and 3 ns, and 10 and
30 ns, about 1 ns after a falling OSC edge, and 3 and 30 ns about 120 ns
after one, as the counter gives when pd falls just after its second
falling edge. The macro then parks for the length of the pulse with OSC
low, discharges the timing capacitor that was charging and starts again.
The shortest OSC high phase that follows is the figure "after a short
park" above.

The ring has no stuck state. Both discharge drivers decode the latch's Q,
so exactly one branch is discharged whenever PD is low, and two tripped
comparators resolve to the CA state. The restart decks release the macro
from CA and CB each empty or full with the latch held at each of its
states, and restart_supply ramps VDD from 0 to 1.08 V over 10 us and dips
it to 0.6 V and back at slow with PD low. OSC runs within 1 % of its
settled frequency within 0.30 us of release at every corner, and within
0.16 us of the rail settling after the ramp and the dip (limit 2 us).

.. image:: img/wake.png
   :alt: PD, osc_pd, OSC, CLK and CLK_OK after the long sleep at tt

8. Power-down current
=====================

In power-down every DC path of the macro crosses a device held off. The
counter's kit cells are on the same rail in a product, and leak more than
the macro at the fast corner. The pd bench holds every rail at 0 V for
1 us with VREF present, ramps the rails, releases reset with pd low,
raises pd once OSC runs, lets the counter park the macro, and averages
each supply's current over the last 2 us. Its figures in the CI run of
revision 027599c are given in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (nA)
     - Counter (nA)
     - Sum (nA)
   * - tt, 1.2 V, 27 C
     - 1.63
     - 4.59
     - 6.22
   * - slow, 1.08 V, −40 C
     - 0.19
     - 0.51
     - 0.70
   * - fast, 1.32 V, 125 C
     - 58.5
     - 924.9
     - 983.5

The specification's row (100 nA at fast) judges the macro alone. The
counter has 26 cells (524.4 um2 in Yosys), against 16 in the first release,
because it parks at every edge order with a clock gate and two latches and
its count corrects itself. Its leakage at fast rose from 908 to 925 nA with
the self-correcting count. A later release can power-gate the counter,
with the park latch and the output clamps on the always-on rail.

VREF is shared, so its load is given in every state. With the rails at
0 V every gate of tick_pd is at 0 V, and a PMOS with a terminal on VREF
would conduct into the unpowered VDD well. The parks of VA and ND are
therefore NMOS alone, and the PMOS half of the VREF pass gate is fed
through an NMOS that is off with the rails down (design notes, note 27).
The magnitude of VREF's current in the same run is given in this table.

.. list-table::
   :header-rows: 1

   * - State
     - tt (nA)
     - slow (nA)
     - fast (nA)
     - Limit (nA)
   * - every rail at 0 V
     - 0.0077
     - 0.0007
     - 2.72
     - 100 or less
   * - running
     - 2.38
     - 7.35
     - 0.265
     - 100 or less
   * - parked
     - 0.843
     - 2.61
     - 57.9
     - 100 or less

9. Noise and jitter
===================

ngspice has no periodic noise analysis, so the period jitter is estimated.
The jitter bench (tools/jitter.py) runs .noise on the extracted macro at
each corner, at the code that the model picks, with the ring held in its
CA state. The comparator's noise is taken with CA forced at its trip
point, referred to CA, and averaged over the decision time td of the model
at the same point, and its timing error is that average over the ramp's
slope. The charge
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
     - 273
     - 131
     - 0.086
   * - slow
     - 1101
     - 247
     - 111
     - 0.077
   * - fast
     - 0010
     - 385
     - 156
     - 0.116

The charge current's noise near the converter loop's crossover (1 to
10 MHz) carries most of the ramp's share (design notes, note 20). The
comparator's share is larger than the 88 ps at fast of the earlier
estimate, which divided its output noise by the gain at 1 kHz, although TA
and TB now carry 7 fF of wiring instead of about 20 fF. The stretch row of
0.1 % is missed at fast by 16 % (design notes, note 40). The figures come
from the CI run of revision 027599c.

10. Clock-ready counter
=======================

tick_ready (rtl/tick_ready.sv) samples pd on every falling OSC edge. A
3-bit count of falling edges that found pd low steps through 000, 001,
011, 111 and 110, and the flip-flop CLK_OK rises at the fifth such edge,
which is the falling edge after the fifth rising edge. CLK_OK then holds
itself and the count parks at 000, so a pd rise at a falling edge leaves
the count at 000 whichever flip-flops take it, and only CLK_OK decides
between a whole recount and no change. The states outside the sequence
lead into it (010 and 100 to 001, 101 to 011), so every state reaches
CLK_OK within six falling edges with pd low. The count's clear is
synchronous, so CLK_OK changes half a period away from the rising CLK
edge on which chip logic samples it, and once per event.
CLK leaves through the kit's integrated clock gate sg13g2_lgcp_1, whose
enable is latched while OSC is low, so CLK starts and stops with whole
pulses. The second falling edge that finds pd high stops CLK and sets the
park latch (the kit's sg13g2_dlhrq_1), which drives osc_pd and is cleared
only by pd low. Parked is the reset state. The reset's park request passes
a latch that is open only while OSC is low, so it parks at once when OSC is
already parked and waits for the falling edge when OSC runs. osc_pd
therefore rises only while OSC is low, and releasing rst_n with pd high
starts nothing.

The chip must launch pd from a flip-flop on CLK's rising edge while CLK
runs, so that pd changes half a period away from the falling edge that
samples it. While CLK is stopped pd is asynchronous. A pd rise within the
clock gate's window at the first rising edge after a wake-up passes that
CLK pulse whole or not at all, and OSC is not affected, because the park
waits for a falling edge. A pd fall just after the second falling edge
gives osc_pd a pulse of any width, which the macro tolerates (section 7).
rst_n is asynchronous. A reset asserted within the latch's window at a
rising OSC edge may cut that OSC pulse to about 1 ns, which is harmless
because the chip is in reset. A pd pulse that meets no falling OSC edge
changes nothing.

The self-checking testbench (benches/tick_ready_tb.sv) drives OSC from a
behavioural oscillator whose period and first edge come from the model's
parameter sets: each corner at its model code, and the untrimmed extremes
at slow 0000 and fast 1111. A reference model of the pd samples at falling
edges checks clk, clk_ok and osc_pd after every edge and every pd or rst_n
change. The cases are CLK gating, CLK_OK after four whole periods, pd
pulses at many widths and phases, pd at both clock edges, rst_n released
under pd high, pd low glitches while asleep, rst_n pulses of 1 ns and 0.1
to 3.0 periods at nine phases, and each of the eight count states forced
once during a recount and once from the ready state, after which CLK_OK
must rise within six falling edges and then stay high. On the kit-cell
netlist a state is forced by holding each count flip-flop's D pin across
one falling edge. The reset test
(benches/tick_ready_reset_tb.sv) starts every flip-flop unknown and counts
unknown outputs. Both run in Icarus on the RTL and on the kit-cell netlist.

The counter bench (tools/counter_bench.py) simulates the counter's kit
cells alone, extracted from the kit's layouts, with OSC from a source with
real edges at each corner's settled period. It sweeps pd's fall from 0 to
1 ns after the first and the second falling OSC edge in steps under 50 ps,
sweeps pd's rise from the ready state over the last 150 ps before an OSC
fall in steps under 10 ps, gives rst_n pulses of 2 ns, 20 ns and longer at
six phases, and measures the shortest pulse of each output, the CLK_OK
changes beyond one per event, and the releases after which CLK_OK is still
low a quarter period after the fall that follows the fifth rising edge.
Resets asserted within the latch's window at a rising edge are excused as
stated above. It runs at reltol 1e-3 from an operating point in reset, and
each swept case is placed by its source offset and the median skew of the
driver chains (design notes, note 29).

The results of the logic and flow benches in the CI run of revision
0291736 are given in this table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
   * - self-checking testbench, failures over 10 runs (RTL and kit-cell
       netlist at five model timings)
     - 0
     - 0
   * - reset test, unknown outputs over 10 runs
     - 0
     - 0
   * - routing DRC and antenna violations
     - 0
     - 0
   * - worst setup slack, slow Liberty corner, 5 % derate
     - 9.556 ns
     - 0 or more
   * - worst hold slack, fast Liberty corner, 5 % derate
     - 0.192 ns
     - 0 or more
   * - clock gating slack of the clock gate, setup at slow and hold at fast
     - 0.211 ns
     - 0 or more (project row)
   * - cells, area
     - 26 cells, 524.4 um2 (Yosys netlist of the transistor benches)
     -

The setup slack is set by the 10 ns bound on osc_pd. The counter bench's
figures in the same run are given in this table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - shortest CLK pulse, share of the period (%)
     - 49.99
     - 49.99
     - 49.99
     - 45 or more
   * - shortest CLK_OK pulse, share of the period (%)
     - 75.01
     - 75.01
     - 75.01
     - 45 or more
   * - CLK_OK changes beyond one per event
     - 0
     - 0
     - 0
     - 0
   * - CLK_OK rises in reset or before the fifth rising edge
     - 0
     - 0
     - 0
     - 0
   * - releases with CLK_OK late
     - 0
     - 0
     - 0
     - 0
   * - osc_pd rises while OSC is high, outside the reset exception
     - 0
     - 0
     - 0
     - 0
   * - shortest osc_pd pulse, share of the period (%)
     - 0.000
     - 0.000
     - 0.000
     - 45 or more (stretch, missed)

In ``signoff sim`` runs of the counter bench of revision 8b0903b, the
shortest osc_pd pulses came from pd falling 0.31 to 0.67 ns after the
second falling edge, outside the integration constraint. The counter cannot
bound them, so the stretch row is printed and the wake bench shows that the
macro parks cleanly or stays whole for such pulses (section 7).

The flow bench runs the stock OpenROAD flow on sg13g2_stdcell with the
clock at 250 ns, below the 413 ns of the untrimmed macro at its fastest
crossing. clk is a generated clock on the clock gate's output. pd and
clk_ok are each given 40 % of the period against clk for the chip's clock
tree, wiring and flip-flop. osc_pd must follow its launch within 10 ns.
rst_n must reach every flip-flop and latch within 10 ns and has no hold
check, because its release finds OSC parked. The slacks are read from the
routed database with the one SPEF that the flow extracts, at each Liberty
corner in turn, so the wires carry nominal RC at both corners. The clock
gating check of the clock gate is reported by OpenSTA at both corners. The
flow's own synthesis gives 27 cells and maps the reset latch to
sg13g2_dllrq_1, so the routed netlist differs from the transistor benches'
netlist in that cell.

.. image:: img/tick_ready_flow.png
   :alt: routed tick_ready from the OpenROAD flow

11. Layout and area
===================

The macro is drawn in Magic by layout/tick_osc.tcl from the kit's device
generators and measures 122.7 x 85.7 um (10,518 um2). CA and CB are eight
13 x 13 um cap_cmim units in a common-centroid array with dummies (A A B B
over B B A A), each branch's pair joined into one plate and the pairs
parted by a grounded TopMetal1 cross, so CA and CB are coupled by
0.29 fF. N4, N0 and N7 share one row with dummies, with their drains toward
the mirror, and TA and TB run beside the row to P5 and P8 with 7.08 and
7.32 fF of wiring. The two PMOS mirror rows have dummies, and the rppd
string is one serpentine of two banks, each with a dummy at both ends
(model bench, CI run of revision 027599c). The start-up block stands
beside the logic part on its rails, inside the same outline. Pins are
labelled on metal in the top cell. The counter is placed by the chip's
flow, and routed on its own it holds 546 um2 of cells after the flow's
synthesis, 717 um2 with the clock tree and repair buffers (CI run of
revision 0291736).

.. image:: img/layout.png
   :alt: tick_osc layout

12. Verification summary
========================

The whole ``signoff run`` of each configuration in signoff/ ran in
``.ci/run`` on a clean clone of revision 027599c, with an empty HOME, in
36 min 55 s on 8 cores while ``make crossings`` ran beside it (178
CPU-minutes for CI alone). On 8 quiet cores the clean-clone run of revision
8c64d93, before the margins change, took 24 min 31 s. The verdicts of the
run of 027599c are given in this table.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks
   * - signoff/tick.toml (models)
     - SIGNOFF OPEN
     - 73 of 73 spec items met on the extracted macro with extracted kit
       cells, four planted faults caught, five of six goals met; the goal
       on the loop phase margin is open in signoff/pending
   * - signoff/tick_osc.toml (analog)
     - SIGNOFF PASS
     - DRC clean, LVS match (124 devices, 9 ports), freq_drawn 1.666 to
       2.371 MHz, area goal (10,518 um2), planted fault

Five planted faults are caught in the same CI run, each a patch applied to
a copy, as given in this table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/trim_bits_swapped.patch
     - gates of the trim switches S3 and S0 swapped, in the schematic and
       the layout
     - freq_typ, 1.622 MHz
   * - tests/faults/mirror_p7_narrow.patch
     - mirror copy P7 drawn 3 um wide instead of 4 um, in the schematic and
       the layout
     - freq_typ, 1.756 MHz
   * - tests/faults/layout_discharge_crossed.patch
     - DA and DB crossed between two layout parts
     - LVS of tick_osc
   * - tests/faults/clk_ok_one_period_early.patch
     - CLK_OK decoded from count 111 as well, one falling edge early
     - logic_bench, 107 to 117 failures
   * - tests/faults/count_not_self_correcting.patch
     - the old Johnson step for count states outside the sequence
     - logic_bench, 44 failures

Each bench's run at slow took the wall time given in this table in the CI
run of revision 8c64d93 on quiet cores, from its first file to its last.
Every core was busy then, and trim, model and first_pulse run up to three
ngspice processes each, so a run's CPU time is lower. In single runs on a
lighter machine every wake deck took 150 to 234 CPU-s at slow and the
counter bench 268 CPU-s. The model bench now also runs the transistors at
mid-code and holds each toggle for 1.6 us, and took 165 CPU-s at slow in a
single run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time at slow (s)
   * - osc (nominal run)
     - 28
   * - v2i_loop
     - 4
   * - pd
     - 128
   * - trim
     - 233
   * - model
     - 67
   * - jitter
     - 54
   * - wake
     - 265
   * - wake_power
     - 168
   * - wake_short
     - 253
   * - wake_long
     - 190
   * - wake_park_fine
     - 205
   * - wake_park_wide
     - 229
   * - wake_park_late
     - 211
   * - first_pulse (nominal run, three codes)
     - 137
   * - restart_a
     - 146
   * - restart_b
     - 130
   * - restart_h
     - 145
   * - restart_supply
     - 63
   * - counter
     - 324

Two items are unmet and stand in signoff/pending. The counter bench costs
206 to 268 CPU-s a corner in single runs against its 180 s target (design
notes, note 29), and the goal of 55 degrees of loop phase margin is missed
at fast with 47.19 degrees after three recorded attempts (note 38). The
goals on the drift (2.16 % at worst against 2.5 %) and on the TA, TB and CA
to CB wiring (7.08, 7.32, 0.24 and 0.29 fF) are met. Two stretch rows are
printed as missed and gate nothing: the period jitter at fast (0.116 %
against 0.1 %, note 40) and the shortest osc_pd pulse of the counter alone
(section 10). The first CLK pulse over mismatch at slow is met with 0.3
points to spare (45.30 %, note 39). signoff notes that the operating points
of the wake decks, the pd bench and restart_supply converged only through
ngspice's transient fallback. Those decks start from 0 V on every supply,
reset parks the macro before the first release, and the wake measure
refuses any release that does not follow a park. The wake and first-pulse
decks step at 5 ns or less, and a 5 ns ceiling moved a lone macro's
frequency 1.4 % at fast in the restart decks, which step at 1 ns. The
jitter and restart decks reach the latch nodes by their extracted names and
do not run on the schematic, and the model bench refuses a netlist without
extracted capacitors. The drawn macro's own run does not simulate mismatch
and runs no antenna rules. The model records of sections 5 and 6 were made
again on this layout (revision 50bd350). The model bench at tt at −40 and
125 C (``signoff sim`` with ``--at temp``, outside CI, revision 38ae2f7)
agrees with the transistors within 0.003 and 0.031 %. The crossings
of process, passives, supply and temperature are run outside CI
(doc/crossings.rst) and were run again on this layout. At the crossing
fs_hot_low (fs, 1.08 V, 125 C) the OSC high phase after a 1 ns osc_pd pulse
is 44.76 % of the period, below the 45 % that the project row holds at the
three sign-off corners, and the crossings' pd bench could not judge VREF's
unpowered current at the two cold crossings.
