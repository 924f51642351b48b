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
from the wake bench. Each finding that held is listed below with its failing case, severity, fix, the
test or run that covers it and its status in this revision. The status names
the run that gave each figure. All figures are from the schematic.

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
       CA at every corner, but the first CLK pulse is 43.2 % of the period
       at tt and 33.8 % at fast (``signoff sim`` of wake), so
       wake_clk_pulse is pending (design notes, note 9)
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
     - met: 70 to 71 degrees at tt and 79 to 85 at slow (``signoff sim``
       of v2i_loop), 50.8 degrees at worst at fast (``signoff run``); the
       plan's 60 degrees is missed at fast
   * - R4
     - The wake-up timeline did not close at slow (first edge 490 to
       750 ns).
     - high
     - I0 of 4 uA, ND held at VREF and N2's footer off in power-down. VA is
       also parked at VREF with the trim string opened, because a grounded
       VA made Ir overshoot at release.
     - wake bench at every corner, with ND and VB1 settling times
     - met: first edge 165 to 424 ns, CLK_OK 1.78 to 2.82 us, period at
       CLK_OK within 0.0001 % of settled; ND settles in 412 to 527 ns and
       VB1 in 230 to 341 ns (``signoff sim`` of wake, three corners)
   * - R5
     - CI took about 29 minutes of simulation before faults.
     - medium
     - OSC loaded by the counter's cells only, trim code from one mid-code
       run with three runs at once, faults on one-run rows.
     - wall time of one ``signoff run`` and one osc run in the README
     - built; times are in the README
   * - R6
     - Mirrors sized for the old mismatch targets loaded VB2 with 0.57 pF.
     - medium
     - sigma target of 1.4 %, PMOS mirrors at low overdrive, NMOS units
       2 um wide or more.
     - osc mismatch run, 30 samples at slow, 1.08 V, -40 and 125 C
     - met: mc_sigma 0.69 % at -40 C and 0.61 % at 125 C (``signoff run``).
       v2i_loop prints 130 fF on VB1 and 450 fF on VB2 at tt; VB2 is over
       the plan's 0.3 pF because P3, P4, P6 and P7 were widened for P4's
       headroom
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
     - none yet
     - no bench yet
     - open, listed in signoff/pending

2. Port change from S1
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
