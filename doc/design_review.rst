.. ==========================================================================
.. design_review.rst : review findings of the tick plan and their status
.. ==========================================================================

=====================
tick design review
=====================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
and again in a second reading of the plan and the specification. S2 came
from the wake bench. Each finding that held is listed below with its
failing case, severity, fix, the test or run that covers it and its status
in this revision. Unless a row says otherwise, the figures come from the
whole ``signoff run signoff/tick.toml`` in ``.ci/run`` on a clean clone of
revision 885e9fc, where every bench simulates the extracted layout of
tick_osc. The rows S2, B4 and B5 give the figures of the same run on a clean
clone of revision 1fab6be, which adds the model, the counter's benches and
flow, and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - TA and TB decay in a long sleep at fast and 125 C, so the latch reads
       a trip at release and a runt is counted as the first edge.
     - high
     - tick_pd pulls TA and TB high in power-down, N4 and N7 have short
       PDB footers, N0 an always-on twin.
     - wake bench (TA and TB discharged before release, PD during a trip),
       row wake_clk_pulse of 45 % or more
     - partly met: no OSC edge in the first 100 ns and the first ramp on
       CA at every corner, but the first CLK pulse is 42.9 % of the period
       at tt, 44.5 % at slow and 32.7 % at fast, so wake_clk_pulse is
       pending (design notes, note 9)
   * - R2
     - A supply ramp with PD low leaves the counter anywhere, so CLK_OK can
       rise before any edge.
     - high
     - tick_ready takes rst_n, which clears it with PD and parks the macro
       through osc_pd, so the first edge after reset is a CA ramp away.
     - Icarus reset case in tests/test_tick_ready.py, wake bench supply ramp
     - met in the Icarus reset and pd_at_release cases and in the wake
       bench supply ramp; the signoff logic rows are pending
   * - R3
     - The VA pole (R against 60 to 80 fF) was left out, so compensating
       VB2 alone gave 0 to 20 degrees.
     - high
     - Miller capacitor across N1 with a nulling resistor, sized at codes
       0000, 1000 and 1111 at every corner.
     - v2i_loop bench at every corner
     - met: 47.9 degrees at worst, at fast (65 to 67 at tt and 70 to 79
       at slow in ``signoff sim`` of v2i_loop); the plan's 60 degrees is
       missed at fast
   * - R4
     - The wake-up timeline did not close at slow (first edge 490 to
       750 ns).
     - high
     - I0 of 4 uA, ND held at VREF and N2's footer off in power-down. VA is
       also parked at VREF with the trim string opened, because a grounded
       VA made Ir overshoot at release.
     - wake bench at every corner, with ND and VB1 settling times
     - met: first edge 224 to 333 ns, CLK_OK 1.86 to 2.69 us, period at
       CLK_OK within 0.0002 % of settled; ND settles in 482 to 693 ns and
       VB1 in 299 to 483 ns
   * - R5
     - CI took about 29 minutes of simulation before faults.
     - medium
     - OSC loaded by the counter's cells only, trim code from one mid-code
       run with three runs at once, faults on one-run rows.
     - wall time of one ``signoff run`` and one osc run in the README
     - met: the spec check took 1040 s and the whole of ``.ci/run``
       19 min 0 s on 8 cores; one osc run at tt on the extracted netlist
       takes 33 s on one thread (README)
   * - R6
     - Mirrors sized for the old mismatch targets loaded VB2 with 0.57 pF.
     - medium
     - sigma target of 1.4 %, PMOS mirrors at low overdrive, NMOS units
       2 um wide or more.
     - osc mismatch run, 30 samples at slow, 1.08 V, -40 and 125 C
     - met: mc_sigma 0.89 % at -40 C and 0.77 % at 125 C. v2i_loop prints
       160 fF on VB1 and 498 fF on VB2 at tt; VB2 is over the plan's 0.3 pF
       because P3, P4, P6 and P7 were widened for P4's headroom
   * - S1
     - PD rises 0.3 ns after OSC rises, so CLK gives a 0.3 ns pulse while
       CLK_OK is still high.
     - high
     - tick_ready passes PD through two flip-flops on OSC's falling edge,
       cleared together when PD falls. The first clears CLK_OK, the second
       stops CLK and drives the macro's PD through the new output osc_pd.
     - Icarus entry cases in tests/test_tick_ready.py, wake bench PD during
       a trip, row wake_clk_pulse
     - fixed; the Icarus cases pass
   * - S2
     - A pd pulse that ends before stop2 is set finds OSC running, and pd
       falling at stop2's clock edge may give osc_pd a glitch, which would
       cut an OSC pulse while CLK_OK is low.
     - medium
     - osc_pd is stop2 AND pd (OR NOT rst_n), and stop1 is masked by pd
       where it clears the count and the CLK_OK decode, so pd low hides a
       set that races the clear. A pd pulse that meets no falling OSC edge
       changes nothing.
     - self-checking testbench with pd pulses of 0.1 to 2.1 periods at four
       phases and pd falling at both stop edges, Icarus reset test, rows
       logic_bench and logic_reset, fault clk_ok_one_period_early
     - fixed: 0 failures and 0 unknown outputs on the RTL and the kit-cell
       netlist at five model timings (design notes, note 19)

2. Review of the first build
============================

The first build was read again as a design review, with one clean-clone CI
run and crossings of the loop and osc benches. Its five findings are listed
below. Their figures come from the same clean-clone CI run, on the extracted
layout, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - At slow the short sleep (1.0 us) ended before the two-period entry
       latency, so the macro never parked and its "wake-up" gave the worst
       first edge and CLK_OK of the run.
     - high
     - Every sleep of the wake bench lasts 2.0 us or more. The measure
       counts a release only after 100 ns with osc_pd high and OSC quiet,
       and refuses the run otherwise. A pd pulse shorter than the entry
       latency is left to the logic bench (S2).
     - wake bench at three corners; tests of tools/wake_measure.py with a
       sleep that never parks, a park that ends early, OSC running while
       parked and a reset that does not park
     - fixed: every release is parked at every corner; first edge 224 to
       333 ns, CLK_OK 1.86 to 2.69 us (design notes, note 15)
   * - B2
     - VB1 rose 0.33 to 0.45 V above VDD at each release and TA and TB fell
       0.25 to 0.30 V below ground at each discharge.
     - medium
     - The VREF pass gate is 0.3/8 um, so VREFI rises over about 30 ns and
       N0's channel fills from its source. N5 and N6 are 1/1 um, so CA and
       CB discharge over a few ns and N4's channel charge leaves through
       its source.
     - wake bench figures release_excursion_mv and steady_excursion_mv,
       project rows wake_rail_release and wake_rail_steady (200 mV)
     - fixed: 105 to 117 mV at release and 26 to 41 mV in steady operation
       (design notes, note 12)
   * - B3
     - tools/trim.py included the schematic of tick_osc after the netlist
       from signoff, and v2i_loop built the converter from its leaf blocks,
       so both would have stayed schematic figures after the layout.
     - high
     - tick_osc is the one listed cell. No bench or script includes a
       schematic, trim.py refuses a netlist without tick_osc, and v2i_loop
       breaks the loop at xdut.va inside the whole macro with PD low.
     - trim and v2i_loop benches; test of trim.py with a netlist that lacks
       tick_osc
     - fixed: the loop margin on the extracted macro is 65 to 67 degrees at
       tt, 70 to 79 at slow and 48 to 50 at fast
   * - B4
     - The counter's 18 kit cells leak 716 nA at fast, 125 C and 1.32 V
       against the macro's 41 nA, and only the macro is judged.
     - medium
     - The pd bench prints both figures. The counter's leakage is cut and
       the sum is stated in the datasheet with the logic work.
     - pd bench at three corners
     - cut: the counter is 16 cells with a Johnson count and leaks 585 nA
       at fast in its sleep state (671 nA before), beside the macro's
       52.4 nA, 638 nA in all; 4.6 nA at tt and 0.37 nA at slow. The pd
       bench prints the sum and the datasheet states all three (design
       notes, notes 17 and 18)
   * - B5
     - The comparator delay is about a tenth of the half period and
       depends on the capacitance of TA and TB, which the layout changes.
     - medium
     - The frequency is re-centred and k0/k1 checked on the extracted
       layout. The model carries td as its own term.
     - trim bench on the extracted layout (drift row), model_agreement
     - met: segments shortened to 32.5 um for 2.012 MHz at tt; drift at
       most 3.40 % at fast against 5 %; k0/k1 = 2.4 was tried and not kept
       (design notes, notes 13 and 14). The model carries td and the charge
       lost at each toggle as their own terms with quadratic temperature
       laws, and agrees with the transistors within 0.15, 0.21 and 0.48 %
       at tt, slow and fast (note 16)

3. Port change from S1
======================

The fix of S1 adds one output to tick_ready, as given in this table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - osc_pd
     - out
     - power-down of the macro, raised at the second falling OSC edge after
       pd rises and cleared at once when pd falls

The macro's PD pin is driven by osc_pd, so the last CLK pulse before
power-down is whole. Reset raises osc_pd too, so the macro is parked during
reset and its first edge after release comes a CA ramp later. At release the clear is asynchronous, because the
first OSC edge comes a full CA ramp after osc_pd falls.
