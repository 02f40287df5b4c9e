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

The figures below come from one ``make -j3 crossings`` run on the drawn
switch pair, DAC and comparator, each extracted with its wiring
capacitance, with the drivers, decap and logic cells as schematics. The
benches are switch_droop, switch_sfdr, comparator, dac_settling and
crossing_levels. The table reproduces build/crossings/crossings.csv of that
run. Every row of the specification was met at every crossing. The
comparator's own target of 1.8 ns was missed at slow_hot, at 1.862 ns
against 2 ns for the specification, so that run exited with status 1. The
case is listed in signoff/pending, since the project row holds the three
sign-off corners only.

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
     - 65.5
     - 75.5
     - 69.9
     - 68.3
     - 75.7
   * - switch_droop, mV
     - at most 1
     - 0.0064
     - 0.0085
     - 0.0668
     - 0.0093
     - 0.0569
   * - comparator_delay, ns
     - at most 2 (1.8)
     - 1.862
     - 0.748
     - 1.246
     - 1.775
     - 0.936
   * - dac_settling, LSB
     - at most 0.25
     - 0.0157
     - 0.0118
     - 0.0117
     - 0.0142
     - 0.0133
   * - switch_gate_fall, ns
     - at most 3
     - 1.138
     - 0.493
     - 0.754
     - 1.104
     - 0.569
   * - switch_vgs_boost
     - at least 0.95
     - 0.9705
     - 0.9670
     - 0.9625
     - 0.9648
     - 0.9721
   * - switch_edge_stress, V
     - at most 1.65
     - 1.337
     - 1.407
     - 1.280
     - 1.393
     - 1.421
   * - switch_settled_margin, mV
     - at least 0
     - 24.8
     - 41.2
     - 24.9
     - 22.0
     - 40.0
   * - switch_sfdr_edge_stress, V
     - at most 1.65
     - 1.244
     - 1.408
     - 1.187
     - 1.314
     - 1.417
   * - switch_sfdr_settled_margin, mV
     - at least 0
     - 39.8
     - 41.2
     - 42.6
     - 15.2
     - 42.7
   * - crossing_levels_error, LSB
     - at most 2
     - 0.3998
     - 0.3002
     - 0.4002
     - 0.2994
     - 0.3002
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

The least SFDR, 65.5 dBc, is at slow_hot. A best-fit line through only four
levels can pass close to every code. The comparator bench drives CKC through
the CLK buffer and the kit clock gate, as the macro does.
