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
     - osc, v2i_loop, wake, pd
   * - ff_wcs_hot_high
     - ff
     - wcs
     - 1.32
     - 125
     - osc, v2i_loop, wake, pd
   * - ss_bcs_cold_low
     - ss
     - bcs
     - 1.08
     - -40
     - osc, v2i_loop, wake, pd
   * - sf_cold_low
     - sf
     - typical
     - 1.08
     - -40
     - osc, v2i_loop, wake, pd
   * - fs_hot_low
     - fs
     - typical
     - 1.08
     - 125
     - osc, v2i_loop, wake
   * - fs_hot_high
     - fs
     - typical
     - 1.32
     - 125
     - pd

Every figure below comes from one ``make crossings`` run on the extracted
layout of revision 885e9fc, with segments of 32.5 um, pass gates of
0.3/8 um and N5 and N6 of 1/1 um. It took 11 minutes on 8 cores. That
revision has neither the counter of the second release, parked at reset
and gated by the kit's clock gate, nor the start-up block tick_start and
the drain switch of N1, and the crossings were not run again on them.

2. Results
==========

The figures of the four benches are given in this table. The loop margin
is the least of codes 0000, 1000 and 1111, and each wake figure is the
worst over the four wake-ups of the run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc (MHz, mid-code)
     - Loop margin (deg)
     - First edge (ns)
     - CLK_OK (us)
     - Rail excursion at release / steady (mV)
     - Shortest CLK pulse (%)
     - pd (nA)
   * - ff_hot_low
     - 2.033
     - 60.3
     - 284
     - 2.12
     - 94 / 23
     - 32.6
     - 41.2
   * - ff_wcs_hot_high
     - 1.705
     - 62.8
     - 240
     - 2.51
     - 108 / 24
     - 38.3
     - 52.4
   * - ss_bcs_cold_low
     - 2.361
     - 61.7
     - 262
     - 1.93
     - 115 / 80
     - 44.1
     - 0.14
   * - sf_cold_low
     - 2.013
     - 66.0
     - 248
     - 2.19
     - 110 / 42
     - 41.9
     - 0.30
   * - fs_hot_low
     - 2.000
     - 57.9
     - 321
     - 2.21
     - 102 / 23
     - 35.1
     - not run
   * - fs_hot_high
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 26.0

Every block works at every crossing. The untrimmed frequency stays inside
the trim's reach (1.50 to 2.70 MHz), the loop keeps 57.9 degrees or more
against 45, the first edge comes within 321 ns against 500, CLK_OK within
2.51 us against 3.5, and the period at CLK_OK is within 0.0002 % of its
settled value. The rail excursions stay under the 200 mV of the project
rows, and the power-down current under 100 nA.

``signoff sim`` exited with status 1 for seven runs, because it judges
every row at every corner. At ff_wcs_hot_high and ss_bcs_cold_low the osc
run misses freq_typ, which holds at 27 C and 1.2 V only (1.705 and
2.361 MHz are inside freq_capture). Every wake run misses the project row
wake_clk_pulse, which also misses at tt and fast and stands in
signoff/pending with its three recorded attempts. No other row missed, so
no crossing is added as a row.
