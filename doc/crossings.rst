.. ==========================================================================
.. crossings.rst : tick at the crossings of its ranges
.. ==========================================================================

===================
tick crossings
===================

1. Runs
=======

The three sign-off corners join slow transistors with slow passives and
fast with fast. The crossings below pair the ends of the ranges in the
other ways. They are [[corner]] entries of crossings/tick_crossings.toml,
which includes signoff/tick.toml and is kept outside signoff/, so CI does
not run it. ``make crossings`` runs each block's shortest bench once at each
crossing with ``signoff sim ... --samples 0``, one folder a run under
build/crossings/. The crossings are given in this table.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Passives (res, cap, hbt)
     - Supply (V)
     - Temperature (C)
     - Benches
   * - ff_hot_low
     - ff
     - typical
     - 1.08
     - 125
     - osc, v2i_loop, the seven wake decks, pd
   * - ff_wcs_hot_high
     - ff
     - wcs
     - 1.32
     - 125
     - osc, v2i_loop, the seven wake decks, pd
   * - ss_bcs_cold_low
     - ss
     - bcs
     - 1.08
     - -40
     - osc, v2i_loop, the seven wake decks, pd
   * - sf_cold_low
     - sf
     - typical
     - 1.08
     - -40
     - osc, v2i_loop, the seven wake decks, pd
   * - fs_hot_low
     - fs
     - typical
     - 1.08
     - 125
     - osc, v2i_loop, the seven wake decks
   * - fs_hot_high
     - fs
     - typical
     - 1.32
     - 125
     - pd

Every figure below comes from one ``make crossings`` run on the extracted
layout of revision 50bd350, with short comparator wires, the shielded
timing pair and segments of 34.6 um, the counter that parks at every edge
order and the start-up block. It took 31 min 45 s on 6 jobs while a CI run
shared the machine. Each run judges every row of signoff/tick.toml at its
crossing, so freq_typ, which holds at 27 C and 1.2 V only, fails at the
crossings away from it and says nothing there.

2. Results
==========

The figures of the benches are given in this table. The loop margin is the
least of codes 0000, 1000 and 1111, and each wake figure is the worst over
the seven wake decks of the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc (MHz, mid-code)
     - Loop margin (deg)
     - First edge (ns)
     - CLK_OK (us)
     - Rail excursion at release / steady (mV)
     - Shortest CLK pulse (%)
     - Shortest OSC high after a short park (%)
     - pd (nA)
   * - ff_hot_low
     - 2.029
     - 60.0
     - 265
     - 2.46
     - 146 / 9
     - 45.0
     - 45.6
     - 46.7
   * - ff_wcs_hot_high
     - 1.702
     - 61.9
     - 240
     - 2.88
     - 128 / 9
     - 49.7
     - 49.0
     - 58.5
   * - ss_bcs_cold_low
     - 2.359
     - 60.1
     - 273
     - 2.17
     - 125 / 108
     - 48.0
     - 47.7
     - 0.14
   * - sf_cold_low
     - 1.996
     - 63.7
     - 291
     - 2.54
     - 82 / 76
     - 46.5
     - 48.2
     - 0.35
   * - fs_hot_low
     - 1.998
     - 56.6
     - 295
     - 2.53
     - 132 / 8
     - 45.3
     - 44.8 (missed)
     - not run
   * - fs_hot_high
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 28.4

Every block works at every crossing but one. The untrimmed frequency stays
inside the trim's reach (1.50 to 2.70 MHz), the loop keeps 56.6 degrees or
more, every wake-up gives its first edge within 500 ns and CLK_OK within
3.5 us, no rail excursion reaches 200 mV, the shortest CLK pulse stays at
45.0 % or more, and the macro's sleep current stays below 100 nA.

At fs_hot_low (fs, 1.08 V, 125 C) the OSC high phase that follows the 1 ns
osc_pd pulse of wake_park_fine is 44.76 % of the period, against the 45 % of
the project row wake_short_park that the three sign-off corners meet (46.8 %
at fast). The 3 ns pulse of the same deck gives 46.20 %. The crossing is
outside the sign-off corners, the miss is written down here and in the
datasheet, and no change was made for it in this revision. The CLK pulse at
ff_hot_low (45.03 %) is met by 0.03 points.

At sf_cold_low and ss_bcs_cold_low the pd bench's row pd_vref_unpowered was
not judged: signoff refused VREF's current with the rails at 0 V (5e-5 and
2e-5 nA) as too small to be printed in nA, so those two runs exited non-zero
and their other pd figures stand.
