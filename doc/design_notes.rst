.. ==========================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ==========================================================================

====================
tick design notes
====================

Each entry is a failure seen in a simulation of the schematic or of the
extracted layout, with its cause and the change that cleared it. Figures
come from ``signoff sim`` runs of the named bench, or from scratch copies of
those decks with one device changed, and each names its netlist.

1. Temperature drift of the first cut
=====================================

With k0/k1 = 1.3 (N1 at 2/18.2 um) the mid-code frequency at tt and 1.2 V
fell from 1.924 MHz at -40 C to 1.803 MHz at 125 C, 6.4 % peak to peak. The
converter alone was nearly flat (VA rose 0.1 mV/K against the resistor's
170 ppm/K). The loss came from the comparator. Its decision delay grew from
13.7 ns to 22.5 ns over temperature, because N4's transconductance falls and
TA must still swing from VDD to the latch threshold.

The ratio was raised until the whole circuit was flat. N1 is now 2/28 um
(k0/k1 = 2.0, a = 1.41), which gave 2.1 % at 1.2 V in the same scratch
sweep. The plan's estimate of a = 1.15 covers the converter alone.

2. Converter loop phase margin
==============================

The first nulling resistor (4 squares of rppd, about 1 kohm) left the right
half-plane zero of N1's small gm near the crossover. ``v2i_loop`` at tt gave
27 to 33 degrees. With N1 lengthened the fast corner fell to 24 degrees. A
nulling resistor of 200 um of rppd at w = 0.5 um (about 100 kohm) and a Miller
capacitor of 26 x 26 um cap_cmim (about 1.0 pF) give 70 to 71 degrees at tt,
79 to 85 at slow and 51 to 53 at fast over codes 0000, 1000 and 1111.

3. Drift at 1.08 V
==================

After change 1, the trim bench at tt showed 5.5 % drift at 1.08 V against
0.9 % at 1.2 V. The frequency rose at 125 C. The larger ratio lifts Vgs1 to
0.79 V at 125 C, which left P4 only 0.29 V of drain-source voltage, so P4 fell
out of saturation and the mirror P3 to P6 and P7 copied more than the current
in R. P3, P4, P6 and P7 are now 4/3 um (lower overdrive), which brought the
1.08 V drift to 0.5 % in a scratch sweep.

4. Short first OSC pulse after release
======================================

The first OSC pulse after power-down was 92 ns long, 18 % of the period,
and the first edge came 126 ns after release. VA was pulled to ground in
power-down, so N1 was off at release. ND then ran up to 1.1 V, N2 pulled VB2
to 0.42 V against 0.62 V settled, and Ic overshot for about 500 ns.

VA is now parked at VREF through a pass gate, and the trim string gets an
NMOS footer that PDB opens in power-down, so the parking draws no current.
The first pulse is 231 ns (46 % of the period) at tt in a scratch copy of
the osc deck, and settles from the third edge on. Edges 3 to 7 are used by
the osc bench for the same reason.

5. Timestep too small on VREF
=============================

The trim bench at the fast corner, code 0010, 1.32 V and 125 C stopped with
"Timestep too small" on node vref. The bench fed VREF through 10 kohm into
gates alone. A 1 pF line capacitance on VREF is now part of every bench that
feeds the macro, as a real reference line has.

6. Headroom of N1 and P1
========================

With N2 at 0.5/6 um, ND sat at 0.74 V at 27 C and 0.86 V at 125 C, which
leaves P1 too little drain-source voltage at 1.08 V. With N2 at 0.7/6 um, an
operating point of the osc deck at tt holds ND between 0.58 V (-40 C) and
0.67 V (125 C) at both 1.08 V and 1.2 V, so P1 keeps 0.41 V at 1.08 V and
125 C.

7. N1 conducting from VREF in power-down
========================================

Once VA was parked at VREF (note 4), N1 had 0.6 V on its gate in power-down
while ND was held at VREF too, so N1 drew about 1.8 uA from the VREF pin
through the parking gates at fast and 125 C. N1 now has a PDB footer of the
same size as N0's always-on footer, which opens that path and matches the two
devices' source drops in operation.

8. Power-down bench at slow
===========================

The pd deck failed at slow, first in its operating point and then, with the
supplies ramped from 0 V, with "Timestep too small" on node vref at about
94 ns. Ramping VDD, VREF and PD together from 0 V removes the need for an
operating point, and a maximum step of 1 ns lets the ramp through. The
figure is taken after 2 us, long after the ramp. The same deck with gmin
lowered or with trapezoidal integration also ran, which points to a
numerical limit rather than a circuit fault.

9. Short first CLK pulse after a wake-up
========================================

The wake bench (``signoff sim`` of wake at tt, slow and fast) gives a first
CLK pulse of 43.2 % of the period at tt, 46.1 % at slow and 33.8 % at fast,
against the 45 % of the row wake_clk_pulse. No OSC edge comes in the first
100 ns and the first ramp is on CA at every corner, so the pulse is whole in
logic terms but short. Ir still overshoots at release. VA sags through the
trim string while VB2 is still at VDD, ND then rises to about 1.07 V, N2
pulls VB2 about 0.2 V below its settled level and VA overshoots to about
1.0 V. The fast corner, with the lowest loop gain and the slowest crossover,
recovers last. These changes were tried in scratch copies of the osc deck
with PD raised at 2.1 us and released at 4 us, at the three corners:

.. list-table::
   :header-rows: 1

   * - Change
     - First pulse, share of period (tt, slow, fast)
     - Kept
   * - VA parked at VREF, trim string opened in power-down (note 4)
     - 18 % to 46 % at tt, before N1's footer
     - yes
   * - ring released 43 ns after PDB by a slow inverter in tick_ring
     - no change within 0.3 ns, since the overshoot is timed from release
     - no
   * - 0.39 pF cap_cmim from PD to VB2, a kick at release
     - 48 %, 48 %, 39 %
     - no, the kick follows VDD while VB2's level does not
   * - N2 at 0.4/8 um
     - 46 %, 48 %, 44 %
     - no, fast still misses
   * - N2 at 0.3/10 um
     - 50 %, 50 %, 50 %
     - no, the mid-code period grew 3.5 % at tt and the first edge came
       426 ns after release at slow

A fourth change was tried on the extracted macro, with N2's size edited in a
copy of the extracted netlist and the wake bench run at the three corners
(``signoff sim`` of wake, one corner a run):

.. list-table::
   :header-rows: 1

   * - Change
     - First pulse (tt, slow, fast)
     - Other figures
     - Kept
   * - none (N2 at 0.7/6 um)
     - 42.9 %, 44.5 %, 32.7 %
     - first edge at most 333 ns
     - yes
   * - N2 at 0.3/10 um
     - 49.3 %, 48.9 %, 50.2 %
     - first edge 413, 492 and 426 ns; 1.904 MHz at tt
     - no
   * - N2 at 0.35/9 um
     - 46.9 %, 47.5 %, 47.3 %
     - first edge 362, 435 and 373 ns; 1.976 MHz at tt
     - no

A weaker N2 slews VB2 down more slowly at release, so Ir overshoots less,
but it also sits at a higher gate voltage. With N2 at 0.35/9 um ND settles
at 0.861 V at slow and 1.078 V at fast, against 0.619 V and 0.684 V with
the built N2, so P1 keeps only 0.22 to 0.24 V across it, about its own
overdrive. P1 then leaves saturation at the supply and temperature ends,
the copy of I0 into N1 no longer holds, and the frequency falls 1.8 % at tt.
The headroom rule of P1 (100 mV of margin) and the pulse row cannot both
be met by sizing N2. Meeting it needs a start-up circuit that brings VB2
to its working level at release without loading the loop afterwards,
which note 26 describes.

10. Timestep too small in one mismatch sample
=============================================

With four counter flops on OSC, one mismatch sample of the osc bench (slow,
125 C, 1.08 V, seed 28) stopped with "Timestep too small" on node vref at
2.7 us. A maximum step of 2 ns did not help. A charge tolerance of 1e-15 C
(ngspice's chgtol) did, and is now set for every simulation in
signoff/tick.toml. The wake bench also keeps reltol at 1e-5, without which
it stopped at every corner.

signoff also notes that the wake deck's operating point converged only
through ngspice's transient fallback. The deck starts with VDD at 0 V, so no
latch holds a state at that point, and every figure is taken after the
supply ramp.

11. First CLK edge after reset
==============================

In the first wake bench, the first CLK edge after rst_n release came 581 ns
after release at fast and 798 ns at slow, against 500 ns. The counter's run
flop opened the CLK gate only at the first falling OSC edge after release,
while the macro kept running through reset, so the first CLK edge waited
0.5 to 1.5 periods. Reset now parks the macro through osc_pd as power-down
does and the run flop is gone, so the first edge after reset is one CA ramp
away (first edge at most 424 ns over every wake-up in the ``signoff run`` of
the final revision).

12. Rail excursions at release and at every discharge
=====================================================

The wake bench prints the worst excursion beyond either rail on VB1, VB2,
TA and TB. On the schematic (``signoff sim`` of wake, three corners) VB1
rose 0.39 to 0.45 V above VDD within a nanosecond of every release, and TA
and TB fell 0.23 to 0.30 V below ground at every discharge.

VB1 is lifted by N0. At release the pass gate stepped VREFI from 0 V to
VREF in about 1 ns, and N0's 14 um channel drew much of its inversion
charge from its drain while VB1 was still parked at VDD with P0 off. TA is
pulled down by N4 in the same way when N5 collapses CA in under a
nanosecond, since N4's channel charge then leaves through TA, which only
the 4 uA of P5 holds.

Both edges were slowed in scratch copies of the osc deck on the schematic
without wire loads (release at 100 ns, fast corner unless stated). The
figures are the worst excursion after release and the frequency against the
unchanged deck, from the OSC edges after start-up.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - pass gates XTN, XTP at 0.3/4 um (were 1/0.13)
     - VB1 0.205 V over VDD
     - no
   * - pass gates at 0.3/6 um
     - VB1 0.172 V over at fast and 0.095 V at slow, second OSC edge 32 ns
       later
     - no
   * - pass gates at 0.3/10 um
     - VB1 0.134 V over at fast and 0.072 V at slow, 48 ns later
     - no
   * - pass gates at 0.3/8 um
     - between the two above
     - yes
   * - N5, N6 at 0.3/2 um (were 1/0.13)
     - TA stays above ground, but CA is only discharged to 0.107 V and the
       frequency rises 17 %
     - no
   * - N5, N6 at 0.6/2 um
     - TA above ground, CA left at 46 mV, frequency up 5.9 %
     - no
   * - N5, N6 at 0.5/0.5 um
     - TA -0.032 V, CA left at 16 mV, frequency up 1.6 %
     - no
   * - N5, N6 at 1/0.5 um
     - TA -0.154 V at fast and -0.175 V at slow, CA left at 6 mV
     - no, too little margin
   * - N5, N6 at 2/1 um
     - TA -0.162 V at fast and -0.210 V at slow, frequency down 2.2 %
     - no
   * - N5, N6 at 1/1 um
     - TA -0.045 V at fast and -0.085 V at slow, CA left at 10 mV
       (Ic times the switch resistance), frequency up 0.4 %
     - yes

With both changes the wake bench on the schematic gives 98 to 151 mV at
release and 47 to 86 mV in steady operation, and the first edge comes at
most 285 ns after release. The figures on the extracted layout are in the
README. Two project rows, wake_rail_release and wake_rail_steady, now hold
both excursions to 200 mV.

13. Frequency of the first extracted layout
===========================================

The first drawn macro ran at 1.871 MHz at tt (1.571 MHz at slow, 2.193 MHz
at fast) in ``signoff run signoff/tick_osc.toml``, against 2.080 MHz for
the schematic without wire loads. Extraction put 63 fF on CA, 62 fF on CB,
20 fF on TA and 22 fF on TB, against the 15 fF and 10 fF that the
schematic had estimated. The extra charge on CA and CB lengthens each ramp,
and the extra load on TA and TB lengthens the decision delay.

The trim string's segments were shortened from 35 um to 32.5 um, which
raises Ir at every code and keeps the trim law. The extracted macro then
runs at 2.012 MHz at tt (``signoff sim`` of osc, extracted).

14. Temperature ratio on the extracted layout
=============================================

The trim bench on the extracted macro (``signoff sim`` of trim, three
corners, segments of 32.5 um) gives at most 3.40 % peak to peak at fast and
1.32 V, 2.75 % at tt and 2.07 % at slow. The frequency falls with
temperature at every corner, mostly above 27 C, so the ratio k0/k1 = 2.0
undercompensates at 1.2 and 1.32 V.

N1 was lengthened to 2/33.6 um (k0/k1 = 2.4) in a scratch copy of the
extracted netlist, with the trim bench's own decks at three temperatures.
At 1.2 V and tt the drift fell to 0.95 % and at fast and 1.32 V to 2.1 %,
but at 1.08 V the frequency now rose with temperature, by 2.7 % at tt,
3.7 % at fast and 2.1 % at slow. The higher Vgs1 lifts VA, and P4 leaves
saturation at 1.08 V and 125 C as in note 3. The worst case over the
three supplies got worse, so k0/k1 stays at 2.0.

15. Wake bench sleeps shorter than the entry latency
====================================================

The first wake bench had a short sleep of 1.0 us, less than the two OSC
periods that tick_ready waits before it parks the macro (1.2 us at
1.67 MHz). At slow the macro never parked, and the "wake-up" that followed
gave the worst first edge (424 ns) and CLK_OK (2.82 us) of the run. The
short sleep is now 2.0 us, and the measure refuses any release that does
not follow at least 100 ns with osc_pd high and OSC quiet, so such a case
fails the bench instead of passing as a wake-up.

16. Charge lost at every toggle
===============================

The first model built from static parameters (Ic, C, the start level and
td, each measured on the extracted macro with CA or CB forced) gave
2.060 MHz at tt against 2.012 MHz in the osc run at the same code, 2.4 %
fast against the 1 % of the row model_agreement. In the osc run VA swings
from 0.732 to 0.768 V (0.7555 V when static) and VB2 from 0.606 to 0.634 V
in every half period. The disturbance starts at each toggle and settles in
about 150 ns, so the mean charge current over a ramp is about 2.5 % below
its static value. The extraction shows 3.2 fF from TB to VB1 and 1.2 fF
from TA to VB1, and TA and TB swing the whole supply at each trip, but the
path was not isolated.

The model now carries this loss as its own term (kick). The ramp deck holds
the next ramp node at its start level after a real toggle and integrates
its current against the static Ic. The term is 6.0 ns a half period at tt,
7.5 ns at slow and 9.0 to 9.4 ns at fast, and the model's error is 0.15 %
at tt, 0.21 % at slow and 0.48 % at fast (model bench, extracted).

17. Counter in the pd bench not asleep
======================================

The pd bench held the macro's PD high from a bench source and tied the
counter's rst_n to its supply. OSC never ran, so the counter's stop
flip-flops stayed clear and its count was whatever the supply ramp left,
which is not its sleep state. The bench now releases rst_n at 300 ns with
pd high and lets the counter's osc_pd park the macro after two falling OSC
edges, as in the product. The park comes by 1.5 us at every corner, and
the current is averaged from 4 to 6 us. The project row pd_park holds the
park to 2 us, so the window always starts 2 us or more after it.

18. Counter leakage in sleep
============================

At fast (ff, 1.32 V, 125 C) the counter's kit cells leaked 716 nA in the
pd bench beside the macro's 52 nA, and 671 nA in the real sleep state of
note 17. A table of per-cell leakage at that corner (ngspice, each cell in
each input state) put a dfrbpq_1 flip-flop at 64 to 103 nA, depending on
its state, against 1 to 54 nA for a gate, so the number of flip-flops sets
the total. These changes were tried, with the counter in its sleep state:

.. list-table::
   :header-rows: 1

   * - Change
     - Cells
     - Leakage at fast (nA)
     - Kept
   * - binary count and ready flag (first cut)
     - 18
     - 671
     - no
   * - 3-bit Johnson count whose state 100 is CLK_OK, decode masked by
       stop1, osc_pd masked by pd, stop1's input parked low in sleep
     - 14
     - 551
     - replaced
   * - the same, with ABC kept from and2_1 and and3_1
     - 14
     - 573
     - no, ABC took the larger cells
   * - the same, with ABC kept from every and/or cell
     - 17
     - 561
     - no, it added inverters
   * - stop1's input tied high
     - 15
     - 554
     - yes, parking it low saved only 2.5 nA
   * - stop1 masked by pd at its own edge (S2)
     - 16
     - 585
     - yes, 31 nA buys the mask of finding S2

The counter now leaks 585 nA at fast, 3.0 nA at tt and 0.19 nA at slow
(pd bench, extracted macro, counter cells from their SPICE netlists), and
the pd bench prints the sum with the macro. Five flip-flops account for
about 370 nA. Fewer are not possible with a two-stage entry and four
counted periods.

19. Short pd pulses and the stop flip-flops
===========================================

The self-checking bench of tick_ready drives pd pulses of 0.1 to 2.1
periods at four phases, and pd falling at the clock edges of stop1 and
stop2. With the first cut, pd falling inside the clock-to-output delay of
stop2 gave osc_pd a pulse of zero width, since stop2 was set by its clock
and cleared by pd at the same instant. The same race at stop1 could let a
partial clear of the count raise CLK_OK early. osc_pd is now stop2 AND pd
(OR NOT rst_n), and stop1 is masked by pd where it clears the count and
the CLK_OK decode, so pd low hides both races. A pd fall within a gate
delay of either flip-flop's output can still pass a runt, as at any
asynchronous input. A pd pulse that meets no falling OSC edge changes
nothing, and CLK_OK stays high, since CLK_OK is cleared at the first
falling edge after pd rises.

20. Period jitter at fast
=========================

The jitter bench (``signoff sim`` of jitter, extracted) estimates 0.076 %
rms at tt, 0.068 % at slow and 0.103 % at fast, each at the model's trim
code, against the 0.1 % of the stretch row. At fast the ramp's share is
371 ps a half period and the comparator's 89 ps. At tt the charge
current's noise density rises from 1.7 to 2.6 pA/rtHz between 100 kHz and
10 MHz, near the converter loop's crossover, and the band from 1 to 10 MHz
carries about 80 % of the ramp's variance. The row is a stretch row and gates nothing. A lower
loop crossover, or more current in the mirror at the same ramp time, would
cut it.

21. Timestep too small with the bench one-shots
===============================================

The wake bench lays osc_pd pulses of 1 to 30 ns over the counter's output,
each fired by a bench one-shot at a falling OSC edge. The first run at tt
stopped with timestep too small at 5.85 us, in the sleep entered at a
comparator trip, well before the first pulse. An XSPICE device in a deck
makes ngspice cut the transient truncation tolerance trtol from 7 to 1 for
the whole circuit, and the trip then needed steps below the minimum. The
deck sets xtrtol=7, which keeps the default for the whole circuit, and the
run at tt then completes (``signoff sim`` of wake at tt, extracted macro,
old counter). The same deck without the one-shots ran through as well, so
the change of tolerance alone stopped it.

22. Park latch built as a racing plain latch
============================================

The park storage of tick_ready was first written as an RTL latch with a
set and a clear. Yosys built it as sg13g2_dlhq_1 with the set OR the clear
on its enable and NOT clear on its data. When pd rose while the macro was
parked, data and enable changed together, and the latch could set the park
again. The kit's sg13g2_dlhrq_1 is now placed by name, with its data tied
high, the set on GATE and the clear on RESET_B, so the clear wins.

23. Park request racing at the first rising edge
================================================

The first park logic of the new counter let pd alone park the macro again
whenever no falling OSC edge had found pd low since the last park. Reading
the edge orders showed that, after a wake-up, an asynchronous pd rise could
then meet the reset latch's closing window at the first rising OSC edge and
cut that OSC pulse. No simulation had shown it. The flip-flop held, set only
by a falling edge that finds pd high, now gates the park set, so a park
after a wake-up always begins just after a falling edge, and pd acts at
once only when it falls.

24. pd in the same time step as an OSC edge in the netlist testbench
====================================================================

In the zero-delay kit-cell netlist, a pd change in the time step of a
falling OSC edge reached each flip-flop through a different number of
gates. The count was cleared while CLK_OK was not, which stands for a setup
miss at a port that the chip times against clk. The netlist run therefore
moves pd 10 ps before and after each edge, the RTL run keeps the same-step
orders, and the flow times pd against the generated clock clk.

25. Timestep too small in the counter bench at slow
===================================================

The first runs of the counter bench at slow (ss, 1.08 V, −40 C) stopped
ngspice with timestep too small in two places, both on the first inverter
of the OSC driver chain. One was in a 200 ns supply ramp near 0.35 V, the
other at an OSC edge after about 30 us of a PULSE source. tt and fast ran
through. The same deck ran to its end once OSC was written out edge by edge
as a PWL source and the supply ramped in 20 ns, so the bench now does both.
It also refuses source corners of different sources that lie closer than
1 ps without coinciding.

26. Start-up of the converter at release
========================================

The first CLK pulse after a wake-up stayed short after the attempts of
note 9, because Ir overshot while the loop started. A closer look at the
release showed a second cause. N1's PDB footer let N1's source float to
about 0.35 V in sleep, and its step to ground at release pulled VA down
0.36 V through N1's gate. With VB2 still parked at VDD, ND then ran up to
about 1.1 V and N2 pulled VB2 about 0.2 V below its level. N1's footer is
now held on as N0's is, and power-down opens N1's drain instead through
SN1. The new block tick_start joins a replica of P3 to VB2 through a
transmission gate for a window of 110 to 130 ns after release. The replica
runs at several times P3's current density, so it holds VB2 a little low
and the extra current through P4 recharges VA. The window is a NOR of PD
and a node W, which a copy of I0 from VB1 charges on an NMOS gate of about
90 fF. The block draws nothing in sleep, where VREFI is 0 V and the
replica's footer is off, and nothing after the window.

The first figures come from a scratch copy of the osc deck with PD raised
at 2.1 us and released at 4 us, on the schematic; the attempts come from
``signoff sim`` of wake at each corner on the extracted macro. The first
CLK pulse, as a share of the period, is given in this table (tt, slow,
fast).

.. list-table::
   :header-rows: 1

   * - Change
     - Netlist
     - First pulse (%)
     - Kept
   * - none
     - schematic
     - 41.4, 45.4, 31.5
     - the built macro before this change
   * - replica P 4/3 um, N 1/7 um, window on a 7 x 7 um cap_cmim
     - schematic
     - 42.6, 45.6, 31.5
     - no
   * - replica P 8/3 um, N 2/3.5 um, no drain switch
     - schematic
     - fast 34.7
     - no
   * - drain switch SN1 alone
     - schematic
     - fast 41.2
     - no
   * - SN1 and replica P 4/3 um, N 2/3.5 um, NOR window on an NMOS gate
     - schematic
     - 49.1, 48.9, 50.0
     - yes
   * - attempt 1, drawn, transmission gate 0.5/0.13 um
     - extracted
     - 49.61, 44.95, 49.04
     - no, the gate runs near its threshold at −40 C
   * - attempt 2, transmission gate 2/0.13 um, replica N 2.5/3.5 um
     - extracted
     - 49.71, 46.54, 50.23
     - no, SN1 at 1/0.13 um dropped 0.19 V at slow and left N1 60 mV
       from saturation
   * - attempt 3, SN1 at 1/0.5 um
     - extracted
     - 49.73, 46.88, 50.23
     - yes

With attempt 3 the first edge comes 216 to 341 ns after release and CLK_OK
2.13 to 3.00 us, ND settles within 0.4 mV of its level without the block,
and P1 keeps 0.23 V or more of drain-source voltage above its saturation
voltage (schematic operating point). N1's own margin at fast is 68 mV, of
which SN1 takes about 22 mV. The loop's phase margin at fast moved from
47.9 to 47.2 degrees, and VB2 carries 493 to 513 fF (v2i_loop). idd_pd at
fast rose from 52.4 to 58.7 nA. A larger replica NMOS (3/3.5 um) lifted
the first pulse at fast to 54.6 %, so 2.5/3.5 um was kept.

27. VREF drawn into an unpowered macro
======================================

With VDD at 0 V and VREF at 0.6 V every gate of tick_pd sits at 0 V, so
each PMOS with a terminal on VREF conducts. The parks of VA and ND (XVAP,
XHP) then passed VREF to the drains of P4 and P1, whose junctions in the
VDD well are forward biased at 0.6 V, and XTP's own junctions did the same.
The pd bench, which now holds every rail at 0 V for its first microsecond,
read 4.6 uA (tt), 0.57 uA (slow) and 9.4 uA (fast) from VREF on the
extracted macro. Operating points of the schematic with one PMOS removed at
a time gave 17.0 uA at fast with all three, 7.7 uA without XVAP, 9.6 uA
without XHP and 0.18 uA with XTP alone, which still exceeds 100 nA.

The parks of VA and ND are now NMOS alone. At 1.08 V and −40 C an NMOS
with its gate at VDD and its source at VREF still passes about 1 uA at
0.3/0.13 um, so by hand estimate both nodes settle within about 100 ns
of sleep entry.
XTP's source is fed from VREF through XIS, an NMOS on PDB that is off with
the rails down and far stronger than XTP when on. The pd bench on the
extraction then reads 2.7 nA from VREF at fast with VDD at 0 V, and idd_pd
is unchanged (58.5 nA).

The change also lengthened the first CLK pulse after a power-up at slow
(first-pulse bench, extracted, 1 us ramp and rst_n released 0.2 us after
it): from 46.23 to 46.98 % at code 1101 and from 46.88 to 47.26 % at
mid-code, with the first edge about 7 ns later. Which node's park level
causes this was not isolated. Ten fixed-seed mismatch samples at code 1101 then gave
46.50 to 47.81 %, against 44.4 to 48.0 % found by the review of the
clean-edge release before this change, so the first-pulse rows are met
after this one change and no other attempt was needed.

28. Ready count that left its sequence
======================================

The Johnson count 000, 001, 011, 111, held at 110 with CLK_OK decoded from
110, had two states outside its sequence that stepped into each other. A
pd rise just before an OSC fall cleared bit 2 of 110 and kept bit 1, which
left 010, and CLK_OK then stayed low while CLK ran. An upset of any count
flip-flop did the same.

The count now parks at 000 when CLK_OK is set, and CLK_OK holds itself
until pd or reset clears it. From the ready state a pd rise at a falling
edge leaves the count at 000 in every flip-flop, so only the CLK_OK
flip-flop decides between a whole recount and no change. 010 and 100 go to
001 and 101 goes to 011, so every state reaches CLK_OK within six falling
edges. None goes to 000 with CLK_OK low, which the run flip-flop would read
as an edge with pd high. The count maps to 26 cells (524.4 um2) in Yosys,
against 24 (502.6 um2) before.

The self-checking testbench forces each count state. In the netlist run
the D pin of each count flip-flop is forced across one falling edge, so the
kit's flip-flop model takes the state on its own clock edge. The old count
fails 44 checks and is kept as the planted fault
count_not_self_correcting. In the counter bench at tt, pd rises swept from
about 164 ps before an OSC fall to 7 ps after it gave the old netlist 13
releases with CLK_OK late, and the new count gives none at tt, slow and
fast (``signoff sim`` of counter, extracted kit cells).

29. Counter bench time
======================

The counter bench cost 11 to 14 CPU-minutes a corner. Its cost is set by
the time points at the OSC edges, about 60 a cycle over about 426 cycles,
at about 4.4 Newton iterations a point. It now runs at reltol 1e-3 and
chgtol 1e-14, which takes a quarter of the time points of 1e-4 and 1e-15.
With that pair a 20 ns supply ramp stopped ngspice with timestep too small
near 0.4 V, so the run starts from an operating point at full supply with
rst_n low, and a check that it starts parked was added. Single crossings at
the pins scatter by up to 26 ps at that tolerance, so each swept case is
placed at its source offset plus the median skew of the two driver chains.

ngspice then takes 206 s at tt, 268 s at slow and 251 s at fast, above the
180 s target, which stays in signoff/pending. Three further attempts did
not reach it. Several counters sharing one OSC in one deck cost more than
separate runs (61.6 s for two and 350 s for four, against 17 s for one, on
a short deck). A 100 ns OSC period saved 8 % of the time points, because
nearly all of them sit at the edges. reltol 2e-3 with trtol 10 saved about
9 % of the iterations and was not kept, because the sweep steps are 10 ps.
Dropping cases would reach the target, and every case is kept.

30. Wake bench split into one deck a scenario
=============================================

The single 40 us wake deck took 18 min 21 s at slow and ran past signoff's
time-out on a loaded machine. It is now seven decks: a start after the
supply ramp (wake_power), a sleep entered at a trip (wake), a short sleep
(wake_short), a long sleep (wake_long) and three decks of two osc_pd pulses
each (wake_park_fine, wake_park_wide, wake_park_late). Every deck ramps VDD
from 0 V over 1 us and releases rst_n at 1.2 us, once VDD is within its
range. The long sleep starts with pd high, so the reset parks the macro.

A sleep must begin after the counter's first falling edge. In the first
run of the trip deck pd rose at the first CA trip, and the counter parked
the macro at its first falling edge with no CLK pulse. The trip deck
therefore arms at 1.7 us and sleeps at the second trip.

The settled period is now the two periods after the one at CLK_OK instead
of three periods 3 us later. In a 9.7 us run of wake_power at slow
(extracted) the two references differed by 1.3 ppm, and the measure refuses
a window that starts before ND and VB1 have settled. A 20 ns maximum step
gave no gain (187 s of CPU against 130 s for 7555 steps against 7681), so
``.tran 5n`` stays. Each deck costs 150 to 234 CPU-s at slow.

The operating point at t = 0, with VDD at 0 V and VREF at 0.6 V, converged
through gmin stepping in some decks and fell back to a transient operating
point in others, on the macro before note 27. The rst_n wake-up at slow
then gave a first pulse of 46.885 % after the fallback and 48.04 % after a
converged operating point, so the worst wake_clk_pulse figure of the
earlier release came from that start and not from a wake-up after a sleep.

31. Ring locked with both branches full
=======================================

A relaxation clock must have no state in which neither branch is
discharged. In the first ring DA decoded QB and DB decoded Q. With both
capacitors full both comparators tripped, the latch held Q and QB both
high, and both drivers were low. At slow a 10 us supply ramp from 0 to
1.08 V with PD low locked OSC high for good, and so did a dip to 0.6 V. The
forced-state decks (restart_a, restart_b, restart_h) locked the old ring in
exactly the three states with CA and CB both full, at slow.

Both discharge drivers now decode Q alone (DA = NAND(QN, PDB), DB =
NAND(Q, PDB)), so exactly one branch is discharged outside power-down. With
Q and QB both high CA is discharged, TA returns high and the latch falls
into state A. Power-down is unchanged, because both drivers are high and DA
falls with PDB at release as before. CA now starts its ramp two gate delays
later after a B-to-A toggle, and the A-to-B toggle holds because QB falls
one NAND3 delay after Q rises, well ahead of the discharge switch and the
comparator's recovery. QN runs from GO1 back to GDA on a channel track of
its own, and the part keeps its size.

On the extracted layout the osc bench at tt moved from 2.0133 to 2.0119 MHz
and the duty from 50.20 to 50.11 %. From every forced state (CA and CB each
empty or full, Q and QB at 01, 10 or 11) OSC is within 1 % of its settled
frequency 0.30 us or less after release at every corner. The latch nodes
are held by bench switches rather than .ic, because with PD low the
operating point did not converge, and they are reached by their extracted
names, so these decks do not run on the schematic. One deck of all twelve
macros ran past 7 CPU-minutes at slow, so the states are split into three
decks of four. A 5 ns step ceiling moved a lone macro's frequency 1.4 % at
fast, so the restart decks step at 1 ns or less. The supply deck at slow
ramps VDD from 0 to 1.08 V over 10 us, drops it to 0.6 V over 1 us, holds
it for 1 us and restores it over 1 us, and OSC runs within 1 % of its
frequency 0.018 us after the ramp settles and 0.008 us after the dip.

32. Jitter bench operating point after the ring change
======================================================

The jitter bench holds the ring in its CA state while it sweeps CA and
runs .noise. It forced TB low, which kept DA low whatever TA read while DA
decoded QB. Once both drivers decoded Q, the operating point at slow
failed through gmin and source stepping at the first point of the sweep,
although the logic levels there are the same as before, and the stretch
row jitter was not measured at slow in the first CI run of the new ring.
Holding DA low as well did not help. The bench now also holds the latch
node Q low by its extracted name (xdut.xring_q), as the restart decks do,
and the operating point converges at every corner. These decks therefore
run on the extracted macro only.

33. CI time on a quiet machine
=======================

The clean-clone CI run of revision 0291736 took 31 min 8 s, with the spec
check of signoff/tick.toml at 1764 s. The same spec check run alone on 8
quiet cores took 1341 s and 167 CPU-minutes, close to fully parallel, so
only a cut in CPU time could shorten it. first_pulse was the largest single
item (27 runs of about 110 CPU-s). Its time points fall mostly after
release, at about 4 s of ngspice time for every 0.1 us.

Loosening its reltol from 1e-5 to 1e-4 stopped ngspice at every slow code
with timestep too small on node rstb at 1.77 us, so the tolerance stays.
The bench now takes the period between the second and third OSC rises
after release instead of the mean of rises 2 to 4, and stops at 2.9 us
instead of 3.6 us. At slow the one-period figure came within 0.16 % of the
two-period mean at code 1101 and within 0.02 % at mid-code, which moved the
first-pulse figures by 0.1 point or less. The three nominal runs at slow
fell from 333 to 237 CPU-s. ``.ci/run`` on a clean clone of revision
8c64d93 then took 24 min 31 s on 8 quiet cores (174 CPU-minutes, spec check
1379 s).
=======
34. Comparator outputs under the capacitor array
================================================

N4 and N7 had their drains at the end of the comparator row away from P5
and P8. TA and TB therefore dropped to Metal1 tracks under the capacitor
array, came back up to the mirror, and ran to pads on the top edge and
through two channel lanes to the logic part. The extraction gave 19.06 fF
on TA and 22.61 fF on TB (``signoff sim`` of osc at tt, netlist of the
run). A plain Magic extraction of a scratch copy with the two lanes left
out still gave 6.5 fF on TA and 8.1 fF on TB inside the logic part alone,
because the power-down pull-ups XUTA and XUTB stood ten and thirteen
columns from the latch gates, so each net ran most of a channel track
between two neighbours.

Every device of the comparator row is now wired with its left diffusion as
source, so the drains face the mirror and the footers stand on the left. TA
leaves N4 on Metal3, rises on Metal4 beside the row and runs on Metal3
along the top of the timing part from the logic part's TA column to P5. TB
runs on Metal3 at the height of N7's drain from the logic part's TB column
to P8. Each net drops on Metal4 from its logic pin straight onto its line,
and the two channel lanes are gone. XUTA and XUTB stand between GQ and GQB,
which widens the logic part by 3.6 um. The extraction now gives 7.08 fF on
TA and 7.32 fF on TB.

The first draw failed LVS with PDB, DA and DB unmatched. The timing part's
PDB pad stood at x = 1.9 um, 0.3 um from the logic part's DA pin, and both
nets came through the channel on Metal4 at those columns. The PDB pad now
stands at 3.4 um on a Metal2 jog.

35. CA and CB coupled inside the capacitor array
================================================

The 14.5 fF between CA and CB was not only in the Metal1 tracks. A plain
Magic extraction of a scratch copy without those tracks still gave 11.0 fF
between the two plate nets. Top plates of the two branches side by side,
2.0 um apart on TopMetal1, coupled 0.87 fF each, and 0.38 fF each across
the 5.0 um row channel (5.0 fF in all), and the TopMetal1 plate wiring in
the channels ran beside plates of the other branch for the rest. A VSS
track between the Metal1 tracks alone could not reach 2 fF.

The units are now A A B B over B B A A, which keeps the common centroid.
The two plates of each pair are bridged into one, and a grounded TopMetal1
cross in the row channel and in the centre column gap, joined to the band
of the dummy ring, separates every A plate from every B plate. The centre
gap is 3.2 um wider so that the cross has 1.72 um of width and 1.74 um of
space on each side, against 1.64 um for both in the TopMetal1 rules. Each
pair comes down to Metal2 on one stack at its outer edge, and the array is
mirror-symmetric about its centre line, which swaps A and B. A VSS track
runs between the CA and CB tracks under the array, and N6's source drop
continues down between the two switch drains. The extraction gives 0.29 fF
between CA and CB, and CA and CB carry 42.2 and 42.4 fF of wiring against
62.8 and 62.2 fF, because the long plate wiring is gone. The timing part is
74.6 um wide instead of 71.4 um, and the macro covers 10518 um2 instead of
10085 um2.

The duty at fast (osc bench, extracted) moved from 50.13 to 50.36 %. In a
copy of the extraction, lowering the coupling of TB to QB to that of TA to
Q moved it by 0.07 points only, and the cause was not isolated further.

36. String re-centred after the wiring change
=============================================

With the wiring of notes 34 and 35 and segments of 32.5 um the osc bench at
tt gave 2.1224 MHz (extracted). Segments of 34.5 um gave 2.0069 MHz, so the
frequency goes as R to the power -0.94 here, and 34.6 um gives 2.0015 MHz.
The lower bank's top now ends at 42.3 um, below N1's tie strip at 43.4 um.
Each trim bank has gained a dummy segment at its other end, so that both
banks end in a dummy at each side, and all four dummies are tied to VSS at
both ends. The v2i part is 1.85 um wider for the upper bank's new dummy.
XR18 now reaches XR19 on Metal2 over the lower bank's right dummy and along
its bottom edge. The trim bench (extracted) now finds mid-code frequencies
of 1.665, 2.0015 and 2.434 MHz and picks codes 1101 (1100 before), 1000 and
0010 at slow, tt and fast, which give 2.019, 2.0015 and 2.018 MHz at 1.2 V
and 27 C.

37. Temperature ratio checked on the new layout
===============================================

The trim bench (extracted, segments of 34.6 um, k0/k1 = 2.0) gives a drift
of 0.42, 0.87 and 1.17 % at slow, 0.78, 1.42 and 1.68 % at tt and 1.36,
2.04 and 2.16 % at fast, at 1.08, 1.2 and 1.32 V. At every corner the
frequency stays within 0.3 % from -40 to 27 C and falls above 27 C, so the
curve bows more than it tilts.

N1 at 2/30 um (k0/k1 = 2.14) was tried in a copy of the extracted netlist
with the trim bench's own decks at -40, 27 and 125 C. The drift fell to
1.53 % at fast and 1.32 V and to 1.10 % at tt and 1.32 V, and the frequency
rose by 2.6 %. At fast, 1.08 V and 125 C, VA rose from 0.807 to 0.832 V,
which leaves P4 0.248 V of source-drain voltage against 0.273 V. A copy of
P4 at that bias (operating point of the loop deck, code 0010) carried 1.8 %
less current at 125 C than at 27 C, against 0.9 % with N1 at 2/28 um, so P4
is already at the edge of saturation there. The larger ratio was not kept,
k0/k1 stays at 2.0, and the drift goal of 2.5 % is met at every corner.

38. Loop phase margin against the first CLK pulse
=================================================

``v2i_loop`` on the extracted macro gives 47.19 to 48.93 degrees at fast,
64.62 to 65.45 at tt and 67.21 to 78.13 at slow over codes 0000, 1000 and
1111, against the project's goal of 55 degrees. Copies of the fast, tt and
slow decks were run with the compensation changed. A longer nulling
resistor helped fast (55.7 degrees with five 50 um segments) but lifted
the crossover at slow, where code 1111 fell to 24 degrees with five 45 um
segments and to -3 degrees with five 50 um segments. A larger Miller
capacitor helped every corner. Drawn at 30 x 30 um it gave 56.80, 75.06
and 87.35 degrees (``signoff sim`` of v2i_loop, extracted), with the
crossover at slow and mid-code down from 2.85 to 2.10 MHz. The first CLK
pulse after a power-up at slow then fell from 46.73 to 45.11 % at mid-code
and from 46.51 to 45.56 % at code 1101 (first-pulse bench, extracted),
which leaves nothing for mismatch. 28.5 x 28.5 um with five 42 um segments
and 29 x 29 um with five 41 um segments reached 55.6 and 55.8 degrees at
fast in the copies and gave 45.77 and 45.55 % at slow and mid-code.

A stronger start-up replica offsets the loss. In copies of the extracted
first-pulse decks with the 30 x 30 um capacitor, NR at 4/3.5 um instead of
2.5/3.5 um gave 47.06 and 47.84 % at slow (codes 1000 and 1101), 51.21 % at
tt and 55.44, 51.42 and 50.78 % at fast (codes 1000, 0010 and 0001). NR at
2.5/2.2 um, which has the same W/L, gave 46.19 % at slow and 58.28 % at
fast instead, so the replica's length matters as well as its ratio. NR no
longer fits its row at 4 um, and such a change needs the wake, restart and
first-pulse benches at every corner, so the Miller capacitor stays at
26 x 26 um and NR at 2.5/3.5 um. The best phase margin at fast is
47.19 degrees.

39. First CLK pulse at slow after the wiring change
===================================================

The first-pulse bench at slow (extracted) gives 46.73 % at mid-code and
46.51 % at code 1101. The same decks on the previous layout's extraction
gave 47.15 and 46.98 %. The bench's ten fixed-seed mismatch samples at code
1101 give 45.30 to 47.10 %, against 46.42 % at worst in the CI run of
revision 0291736 with the bench of that revision, so the row is met with
0.3 points to spare. The cause of the loss was not isolated. In copies of
the extracted decks a weaker replica (NR at 2.35/3.5 or 2.2/3.5 um)
shortened the pulse further (46.60 and 46.48 % at mid-code), and NR at
4/3.5 um with the Miller capacitor unchanged lengthened it to 48.57 %.

The wake bench at slow (extracted) gives a shortest CLK pulse of 46.70 %
against 47.13 % on the previous layout, first edge 354 ns against 352 ns
and CLK_OK 3.05 us against 3.01 us. Its worst excursion beyond a rail in
steady operation rose from 40 to 71 mV (limit 200 mV), and the one after
release fell from 121 to 87 mV.

40. Period jitter after the wiring change
=========================================

The jitter bench now averages the comparator's input-referred noise over
the decision time td instead of dividing its output noise by the gain at
1 kHz. On the layout before the margins change this raised the comparator's
share at fast from 88 to 139 ps and the estimate from 0.103 to 0.109 %
(``signoff sim`` of jitter, extracted). The short TA and TB wires of note 34
were the one design change tried against it, and in the clean-clone CI run
of revision 027599c the estimate is 0.086 % at tt, 0.077 % at slow and
0.116 % at fast, with 385 ps from the ramp and 156 ps from the comparator
at fast. The shorter wires cut td, and with it the averaging window, so the
comparator's share did not fall. The stretch row of 0.1 % stays missed at
fast. A lower loop crossover (a larger Miller capacitor, note 38) or more
charge current at the same ramp time would cut the ramp's share, and
neither was tried on the jitter bench in this revision.

41. Model ramp deck with a settled reference
============================================

The ramp deck now collapses the tripped node by its own switch and holds
the other node until the loop has settled (``signoff sim`` of model,
extracted, layout before the margins change). Three failures came up on
the way.

The first held source followed the discharge gate linearly. DA settles
about 0.8 mV below the rail, so the open source still carried about 33 uA
while CA collapsed, against N5. The source's conductance is now cut off
above 80 % of the supply.

The held charge was first integrated from the toggle's mid-point. DB's
fall pulls about 2.6 mV from CB before that point (about 0.66 ns), which
the held source had supplied uncounted, and the model stayed 0.31, 0.45 and
0.57 % off at tt and 27, 125 and -40 C. A free CB ramp after the same
forced toggle took 221.91 ns from toggle to crossing against the model's
221.16 ns, with the gap in the first 6 ns. The node now stays free while its
gate is high and the held charge is integrated from the crossing, which
gave -0.035, +0.18 and +0.19 %.

A hold of 1.2 us was too short at slow and -40 C, where the kick still
moved by 0.07 to 0.11 ns up to 1.6 us, so the hold is 1.6 us.

The model bench's wiring reader once read a netlist without ``.ends
tick_osc`` through to the next subcircuit. A ``.subckt`` inside tick_osc is
now refused. Two small biases remain: the forced-ramp td is 0.19 ns below
the oscillator's at tt and 27 C, and the linear droop law makes the static
ramp 0.17 ns short.
