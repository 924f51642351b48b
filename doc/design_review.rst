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
     - met since the start-up block of section 4 (P1): first CLK pulse 49.7,
       46.9 and 50.2 % of the period at tt, slow and fast (wake_clk_pulse), no
       OSC edge in the first 100 ns and the first ramp on CA at every corner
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
     - power-down of the macro, raised in reset and at the second falling
       OSC edge that finds pd high, and cleared only when pd falls

The macro's PD pin is driven by osc_pd, so the last CLK pulse before
power-down is whole. Reset raises osc_pd too, so the macro is parked during
reset and its first edge after release comes a CA ramp later. At release the clear is asynchronous, because the
first OSC edge comes a full CA ramp after osc_pd falls.

4. Review of the drawn macro and of the second-release plan
===========================================================

The whole project at revision a483dc3 was reviewed again, with transistor
runs of the extracted macro and the counter at edge orders that the benches
did not try, and the plan of the second release was read against it. The
findings acted on in this revision are listed below. Their figures come
from the whole ``signoff run signoff/tick.toml`` in ``.ci/run`` on a clean
clone of revision 8b0903b, on the extracted layout with the kit cells
extracted from the kit's own layouts, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - Releasing rst_n with pd high, or a 1 ns pd low glitch while asleep,
       cleared the only memory of sleep, so the macro started and two CLK
       pulses left with pd high.
     - high
     - Parked is the reset state. The park latch, set by the reset and by
       the second falling edge that finds pd high, is cleared only by pd
       low.
     - self-checking testbench cases with rst_n released under pd high and
       pd low glitches while asleep, with corrected expectations; reset test
     - fixed: logic_bench 0 failures and logic_reset 0 unknown outputs on the
       RTL and the kit-cell netlist at five model timings; the planted fault
       (CLK_OK one edge early) gives 107 to 117 failures (design notes, notes
       22 and 23)
   * - C2
     - A 1 ns rst_n pulse in an OSC high phase cut CLK to a runt, and the
       enable path of the AND gate on CLK was not timed.
     - high
     - CLK leaves through the kit's clock gate sg13g2_lgcp_1, and the
       reset's park request passes a latch that is open only while OSC is
       low. clk is a generated clock in the SDC.
     - rst_n pulses of 1 ns and 0.1 to 3.0 periods at nine phases in the
       self-checking testbench; counter bench; flow_gating row
     - fixed: no CLK runt in the testbench; counter bench shortest CLK pulse
       49.99 to 50.00 % of the period at three corners, with 0 to 3 resets
       excused by the stated exception; clock gating slack 124.26 ns (setup,
       slow) and 0.229 ns (hold, fast)
   * - C3
     - CLK_OK changed 0.13 ns after the CLK edge that samples it at fast,
       and pd and rst_n had no bound at all.
     - medium
     - The count moves on OSC's falling edge with a synchronous clear, and
       CLK_OK is a flip-flop output. clk_ok and pd are budgeted against
       clk, osc_pd and rst_n have bounded delays, and rst_n has a written
       reason for its missing hold check.
     - flow_setup and flow_hold rows at slow and fast
     - fixed: setup slack 9.525 ns at slow and hold slack 0.164 ns at fast with
       clk_ok and pd against clk; CLK_OK changes on falling edges only in the
       testbench
   * - C4
     - A pd fall 0.38 to 0.53 ns after an OSC fall gave CLK_OK a runt.
     - medium
     - as C3
     - counter bench, pd falls swept 0 to 1 ns after the first and the
       second falling edge in steps under 50 ps at three corners
     - fixed: 0 CLK_OK changes beyond one per event and 0 early rises at three
       corners; shortest CLK_OK pulse 75.0 % of the period
   * - C5
     - A short pulse on the macro's PD in an OSC high phase cut OSC to a
       runt, and the counter could give osc_pd pulses of any width.
     - medium
     - osc_pd rises only while OSC is low (C2). The wake bench lays osc_pd
       pulses of 1 to 30 ns in OSC low phases.
     - project row wake_short_park (45 % or more), counter_osc_pd_in_high
     - fixed: 0 osc_pd rises while OSC is high at three corners; after osc_pd
       pulses of 1 to 30 ns the shortest OSC high phase is 50.2 % (tt), 48.9 %
       (slow) and 47.1 % (fast), wake_short_park met (design notes, note 21 on
       the bench)
   * - C11
     - freq_typ read "met on the schematic" although tick_osc is extracted,
       because the kit cells were simulated from their SPICE netlists.
     - low
     - Every kit cell that a bench uses is a [[cell]] of
       signoff/tick.toml with parasitics "c" and no schematic or layout of
       the project's, so signoff extracts the kit's own layout.
     - the CI table
     - fixed: every row reads met, not on the schematic; freq_typ 2.013 MHz at
       tt
   * - P1
     - Neither start-up candidate of the plan met its row: a replica that
       parks VB2 draws about 12 uA in sleep, and a kick from PD cannot fit
       both supply ends.
     - high
     - tick_start joins a P3 replica fed by a copy of I0 to VB2 for 110 to
       130 ns after release and draws nothing in sleep. N1 is opened at its
       drain in power-down, so VA is not pulled down at release.
     - wake_clk_pulse at three corners, idd_pd, P1's headroom on the
       schematic operating point
     - fixed: wake_clk_pulse 49.7, 46.9 and 50.2 %, first edge 215 to 341 ns,
       CLK_OK 2.13 to 3.00 us, idd_pd 58.7 nA at fast, loop margin 47.2 degrees
       at fast; P1 keeps 0.23 V or more above its saturation voltage on the
       schematic operating point (design notes, note 26)
   * - P5
     - A pd fall 0 to 0.3 ns after stop1's edge made the count's clear a
       runt, and a reset just before a rising OSC edge parked the macro as
       OSC rose.
     - medium
     - The chip launches pd from a flip-flop on CLK's rising edge (an
       integration constraint in the datasheet), the clear is synchronous,
       and the reset exception is stated.
     - counter bench at three corners, row counter_clk_ok_early
     - fixed: pd falls swept 0 to 1 ns after the first and the second falling
       edge give no CLK_OK runt, no extra change and no early rise at three
       corners; the constraint and the reset exception are in the datasheet,
       section 10

C6 to C10 and P4 were acted on in the margins release. Their status is
given in this table, from the whole ``signoff run signoff/tick.toml`` in
``.ci/run`` on a clean clone of revision 027599c, on the extracted layout,
unless a row says otherwise. P2 and P3 (the dither DAC and the spread
numbers) are not acted on in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C6
     - TA and TB carried 19.1 and 22.6 fF of wiring under the capacitor
       array, which slowed the comparator and cost most of the drift.
     - high
     - The comparator row faces the mirror, TA and TB run beside it to P5
       and P8 and drop straight from the logic part's pins, and the TA and
       TB pull-ups stand beside the latch.
     - model bench prints ta_wire_ff, tb_wire_ff and their difference from
       the extracted netlist; stretch rows and goals of 8, 8 and 1 fF; drift
       row and goal
     - fixed: 7.08 and 7.32 fF, 0.24 fF apart; drift 2.16 % at worst
       (design notes, note 34)
   * - C7
     - CA and CB were coupled by 14.5 fF, most of it inside the capacitor
       array.
     - medium
     - Units A A B B over B B A A, each pair one plate, parted by a
       grounded TopMetal1 cross; a VSS track between the CA and CB tracks.
       Both trim banks end in a dummy at each side.
     - model bench prints ca_cb_ff; stretch row and goal of 2 fF
     - fixed: 0.29 fF (design notes, note 35)
   * - P4
     - Shorter comparator wires lift freq_typ toward the edge of its row.
     - medium
     - String segments of 34.6 um instead of 32.5 um. k0/k1 = 2.14 was
       tried and not kept, because P4 nears the edge of saturation at fast,
       1.08 V and 125 C.
     - freq_typ, trim bench (freq_trimmed, drift), first_pulse codes
     - fixed: freq_typ 2.0015 MHz; codes 1000, 1101 and 0010 at tt, slow
       and fast; drift 1.68, 1.17 and 2.16 % at worst at tt, slow and fast; the goal of 2.5 % is met, the phase-margin goal of 55 degrees is not (47.19 degrees at fast, design notes, note 38, and signoff/pending) (design notes, notes 36 and 37)
   * - C8
     - The model's toggle loss was integrated for 250 ns against a
       reference current 0.2 to 0.4 % off, while the loop rang for 400 ns.
     - medium
     - The ramp deck collapses the tripped node by its own switch, holds
       the other node for 1.6 us and refers the loss to its settled current
       over the last 200 ns of the hold.
     - model bench at tt at -40, 27 and 125 C (``signoff sim`` with
       ``--at temp``, outside CI); model_agreement at three corners
     - fixed: 0.003, 0.091 and 0.031 % at tt and -40, 27 and 125 C
       (``signoff sim`` of model with ``--at temp``, revision 38ae2f7, and
       the CI run at 27 C); model_agreement 0.093 % at worst
   * - C9
     - td was a constant, so the model missed by up to 0.99 % at mid-code.
     - medium
     - td = td_ref (S/S_ref)^-n, with n from forced ramps at the own code's
       slope and at the far code's slope.
     - project row model_agreement_mid at three corners
     - fixed: 0.091 % at worst
   * - C10
     - The model's test fixture had m = 1, no droop and equal branches,
       and the jitter test spectrum was flat.
     - medium
     - Fixture with mirror ratios 1.03 and 0.98, droop, unequal branches
       and unequal capacitance; the comparator's jitter term averaged over
       the decision time; test spectra with a pole.
     - tests/test_model.py and tests/test_jitter.py; Ic = Ir, Ic = Ir/m,
       branch B with A's ratio and a gain read at 10 GHz were each applied
       to a scratch copy and failed tests (not committed)
     - fixed

5. Review of the clean-edge release
===================================

The release of the clean counter and the start-up block was read again as
netlists and waveforms, with robustness decks of the supply, reference,
trim and pd and fixed-seed mismatch samples of the first wake-up. The
findings are listed below. Their figures come from the whole ``signoff run
signoff/tick.toml`` in ``.ci/run`` on a clean clone of revision 0291736, on the
extracted layout with the kit cells extracted from the kit's own layouts,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - After a 10 us supply ramp at slow with PD low, CA and CB both charged
       to the rail, the NAND latch held Q and QB high, neither branch was
       discharged and OSC stayed high for good.
     - high
     - Both discharge drivers decode Q (DA = NAND(QN, PDB)), so exactly one
       branch is discharged outside power-down, and two tripped
       comparators resolve to state A.
     - restart_a, restart_b and restart_h from every fill of CA and CB with
       the latch at 01, 10 and 11 at three corners; restart_supply with a
       10 us ramp and a dip to 0.6 V at slow; rows of 2 us or less
     - fixed: OSC within 1 % of its frequency 0.30 us or less after release from
       every forced state and 0.16 us after the ramp and dip; the old ring
       locked in the three both-full states and in both supply events at
       slow (design notes, note 31)
   * - D2
     - A pd rise 25 to 105 ps before an OSC fall left the ready count at
       010, which stepped to 101 and back, so CLK_OK stayed low for good.
     - medium
     - CLK_OK holds itself with the count parked at 000, and every state
       outside the sequence leads into it.
     - self-checking testbench forcing each of the eight count states on the
       RTL and the kit-cell netlist; counter bench with pd rises swept over
       the last 150 ps before an OSC fall; row counter_clk_ok_late; planted
       fault count_not_self_correcting
     - fixed: logic_bench 0 failures and logic_reset 0 unknown outputs; the
       old count fails 44 checks; counter_clk_ok_late 0 at three corners,
       against 13 late releases of the old netlist at tt (design notes,
       note 28)
   * - D3
     - The first CLK pulse at slow fell to 44.4 % of the period at code
       1101 over ten mismatch samples.
     - medium
     - Not changed in tick_start. The VREF fix of D6 lengthened the first
       pulse at slow by 0.4 to 0.8 points of the period.
     - first_pulse bench: 1 us ramp, rst_n released at 1.2 us, mid-code and
       the corner's own codes at three corners, ten fixed-seed mismatch
       samples at the model's code at slow and fast
     - fixed: first pulse 47.15 % or more at mid-code, 46.98 % or more at
       the own codes, 46.50 % or more over mismatch (design notes, note 27)
   * - D4
     - The wake bench at slow was one 18-minute ngspice run, which passed
       signoff's time-out on a loaded machine.
     - high
     - Seven wake decks of one scenario each, each from its own supply
       ramp; the counter bench at a looser tolerance from an operating
       point in reset.
     - every wake row at three corners, judged from the deck that makes it;
       the verification summary of the datasheet gives each bench's time
     - partly fixed: no wake deck exceeds 5 CPU-minutes at slow (150 to 234
       CPU-s in single runs); .ci/run took 24 min 31 s on 8 quiet cores
       (revision 8c64d93); the counter bench costs 206 to 268 CPU-s a
       corner against 180 s and stays in signoff/pending (design notes,
       notes 29, 30 and 33)
   * - D5
     - A 1 us supply ramp with rst_n released early gave a first OSC high
       phase of 29 to 39 % of the period.
     - low
     - The datasheet requires rst_n to be held low until VDD is within its
       range.
     - first_pulse and wake_power: rst_n released 0.2 us after a 1 us ramp
       at three corners
     - fixed: the first CLK pulse after the ramp is 47.15 % or more of the period
       at mid-code (datasheet, sections 2 and 3)
   * - D6
     - With VDD at 0 V, VREF held ND at 0.52 V, because every PMOS with a
       terminal on VREF conducts and its junctions feed the unpowered VDD
       well.
     - low
     - The parks of VA and ND are NMOS alone, and XTP's source is fed
       through the NMOS XIS, which is off with the rails down.
     - pd bench, VREF's current with every rail at 0 V, running and
       parked, rows of 100 nA or less
     - fixed: 2.72 nA or less from VREF unpowered, against 9.4 uA before at
       fast; 57.9 nA parked at fast (design notes, note 27)
