.. ------------------------------------------------------------------------------
.. crossings.rst    Shortest benches at the corner crossings
.. ------------------------------------------------------------------------------

==========================
Nitsar corner crossings
==========================

1. Crossings
============

The three sign-off corners pair slow devices with cold and low supply, and
fast devices with hot and high supply. The crossings below pair them the
other ways. They run outside CI, because each repeats the shortest bench of
every block, through ``make -j5 crossings``, which calls ``signoff sim`` on
tb/crossings.toml. That configuration includes signoff/nitsar.toml and adds
the two corners with swapped capacitor corners and a whole-circuit run of
four levels, so every row of the sign-off is printed at each crossing.

The crossings are defined in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - How it is run
   * - slow_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
     - slow_cold with ``--at temp=125``
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - fast_hot with ``--at temp=-40``
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - fast_hot with ``--at vdd=1.08``
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - corner ss_bcs of tb/crossings.toml
   * - ff_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs
     - corner ff_wcs of tb/crossings.toml

2. Results
==========

The figures below come from one ``make -j5 crossings`` run on the drawn
switch pair, extracted with its wiring capacitance, with the DACs, drivers,
comparator, decap and logic cells as schematics. The benches are
switch_droop, switch_sfdr, comparator, dac_settling and crossing_levels. The
table reproduces build/crossings/crossings.csv of that run. Every run exited
with status 0 and every row was met. The comparator's own target of 1.8 ns
is given in parentheses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - switch_sfdr, dBc
     - at least 62
     - 64.9
     - 76.0
     - 69.8
     - 67.2
     - 76.2
   * - switch_droop, mV
     - at most 1
     - 0.0068
     - 0.0092
     - 0.0715
     - 0.01
     - 0.0597
   * - comparator_delay, ns
     - at most 2 (1.8)
     - 1.724
     - 0.7036
     - 1.181
     - 1.549
     - 0.9199
   * - dac_settling, LSB
     - at most 0.25
     - 0.01973
     - 0.01113
     - 0.01128
     - 0.016
     - 0.01352
   * - switch_gate_fall, ns
     - at most 3
     - 1.147
     - 0.4929
     - 0.7536
     - 1.105
     - 0.5685
   * - switch_vgs_boost
     - at least 0.95
     - 0.9705
     - 0.967
     - 0.9625
     - 0.9648
     - 0.9721
   * - switch_edge_stress, V
     - at most 1.65
     - 1.334
     - 1.407
     - 1.286
     - 1.398
     - 1.421
   * - switch_settled_margin, mV
     - at least 0
     - 21.9
     - 41.7
     - 24.3
     - 24.7
     - 40.0
   * - switch_sfdr_edge_stress, V
     - at most 1.65
     - 1.243
     - 1.408
     - 1.188
     - 1.309
     - 1.418
   * - switch_sfdr_settled_margin, mV
     - at least 0
     - 39.8
     - 41.2
     - 42.6
     - 15.2
     - 42.7
   * - crossing_levels_error, LSB
     - at most 2
     - 0.2998
     - 0.4002
     - 0.3998
     - 0.001714
     - 0.2998
   * - crossing_levels_decisions_min
     - exactly 9
     - 9
     - 9
     - 9
     - 9
     - 9
   * - crossing_levels_decisions_max
     - exactly 9
     - 9
     - 9
     - 9
     - 9
     - 9

The least SFDR, 64.9 dBc, is at slow_hot. A best-fit line through only four
levels can pass close to every code, as it does at ss_bcs. The run took 22.8 CPU-minutes, 4.1
minutes on 8 cores.
