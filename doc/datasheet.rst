.. ------------------------------------------------------------------------------
.. datasheet.rst    Nitsar 9-bit SAR ADC macro datasheet
.. ------------------------------------------------------------------------------

==========================================
Nitsar 9-bit 10 MS/s SAR ADC, IHP SG13G2
==========================================

1. Description
==============

Nitsar is a 9-bit differential successive-approximation ADC hard macro on IHP
SG13G2. It converts at 10 MS/s from one supply of 1.08 to 1.32 V over -40 to
125 C, with sg13_lv devices only, and digitises the receive-power and
laser-bias monitors of an optical-link transceiver.

A bootstrapped switch pair samples the differential input onto the top plates
of two binary-weighted cap_cmim arrays of 256 units each. Each side of the
pair carries an off dummy device from the opposite input to its own hold
node, so the feedthrough of the off switch cancels in the difference. A
StrongARM comparator compares the two top plates, and inverter drivers on
VREF move the bottom plates by a common-mode-preserving scheme, so the
comparator always works at 0.6 V. A synchronous SAR register, synthesised
onto sg13g2_stdcell, makes nine decisions in nine cycles of the 120 MHz
clock, and every code comes out ten clock cycles after its sampling edge.

The signal path is shown in the following block diagram.

.. code-block:: text

               AVDD                      VREF ─┬─ nitsar_decap
                │                              │
    VINP ──┬── nitsar_switch ── TOPP ── nitsar_dac (P) ── BP[14:0] ── nitsar_drivers (P) ── DP[14:0] ─┐
    VINN ──┘   (pair, dummies)  TOPN ── nitsar_dac (N) ── BN[14:0] ── nitsar_drivers (N) ── DN[14:0] ─┤
                │                 │                                                                 │
    CK_SAMPLE ──┘          nitsar_comparator ── CMP ──────────────────────► nitsar_sar (logic) ─────┘
    CLK ──────────────────────── CKC ◄──────── sg13g2_lgcp_1 ◄─ CMP_EN     ──► DOUT[8:0], DONE

The switch pair, both DAC sides and the comparator are drawn, and every
bench that holds one of them simulates its extracted layout. The main
figures are given in the following table. The SNDR, SFDR and ENOB come from
the behavioural model with its parameters from block simulations at each
corner, and the other figures from transistor runs with the drawn blocks
extracted. Section 5 gives every figure at every corner with its run.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Resolution
     -
     - 9
     -
     - bit
   * - Sample rate
     -
     - 10
     -
     - MS/s
   * - Supply AVDD and DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Input full scale, differential
     -
     - 1.6
     -
     - V p-p
   * - SNDR at 4.89 MHz, -0.5 dBFS (model)
     - 55.2
     - 55.2
     -
     - dBFS
   * - SNDR at 4.84 MHz, -0.5 dBFS, 64 samples (transistors)
     - 55.6
     - 55.6
     -
     - dBFS
   * - SFDR at 4.89 MHz, -0.5 dBFS (model)
     - 67.1
     - 69.1
     -
     - dBc
   * - ENOB (model)
     - 8.87
     - 8.87
     -
     - bit
   * - Code error of 16 levels after best fit
     -
     - 0.46
     - 0.62
     - LSB
   * - Gain error, before trim
     -
     - 3.10
     -
     - %
   * - Power, analog and logic, at 1.2 V and 27 C
     -
     - 193.9
     -
     - uW
   * - Area, drawn blocks, routed logic and estimated rest
     -
     - 51945
     -
     - um2

2. Pins
=======

The macro has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Pin
     - Direction
     - Description
   * - AVDD
     - supply
     - analog supply, 1.08 to 1.32 V
   * - DVDD
     - supply
     - logic supply, at the same voltage as AVDD, kept apart for measurement
   * - VSS
     - ground
     - one ground for the whole macro
   * - VREF
     - input
     - 0.8 V reference, which supplies the DAC drivers only
   * - VINP, VINN
     - input
     - differential input, 0.6 V common mode, 1.6 V peak-to-peak
       differential full scale
   * - CLK
     - input
     - 120 MHz clock
   * - CK_SAMPLE
     - input
     - 10 MHz sample clock, 25% high; high tracks and the falling edge samples
   * - RST_N
     - input
     - asynchronous reset, active low
   * - DOUT[8:0]
     - output
     - offset-binary code, 0 at minus full scale and 511 at plus full scale
   * - DONE
     - output
     - high for one CLK period from R10 of every conversion, whatever the code

3. Timing
=========

CK_SAMPLE changes on falling edges of CLK, within 0.5 ns either side. The
sampling instant is the falling edge of CK_SAMPLE (t = 0, at the CLK falling
edge F0). The comparator clock CKC is CLK gated by the kit clock gate, and
rises at the rising edges R1 to R9 only. The logic captures each decision on
the falling edges F1 to F9 and sets the drivers, and the DAC settles until
the comparator's next clock edge. At R10 (t = 79.2 ns) DOUT takes the new
code and DONE rises for one CLK period. CK_SAMPLE rises with F9 at 75 ns and
the switch tracks until the next sampling edge at 100 ns. The sequence is
shown in the following diagram.

.. code-block:: text

    t (ns)      0   4.2  8.3  12.5       66.7 70.8  75  79.2 83.3 87.5      100
                F0  R1   F1   R2         R9   F9        R10       R11       F12
    CLK       ‾‾\__/‾‾\__/‾‾\__/‾‾\_ .. _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\_ .. _/‾‾\_
    CK_SAMPLE ‾‾\______________________ .. _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾‾\_
    CKC       ______/‾‾\___/‾‾\_______ .. ___/‾‾\_________________________ .. ______
    decision           D8        D7   ..        D0
    DOUT      ====== previous code ====== .. ============X====== new code ======
    DONE      _________________________ .. _____________/‾‾‾‾‾\__________ .. ______

The timing of the interface is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Parameter
     - Value
     - Unit
   * - CLK frequency
     - 120
     - MHz
   * - CK_SAMPLE frequency, high time
     - 10, 25
     - MHz, ns
   * - CK_SAMPLE edge against the CLK falling edge
     - within ±0.5
     - ns
   * - Latency, sampling edge to DOUT and DONE (R10)
     - 10
     - CLK rising edges
   * - DONE pulse width
     - 1
     - CLK period
   * - Decisions in every conversion
     - 9
     -

4. Conditions of use
====================

The macro is specified under the operating conditions in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD, DVDD (equal)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 0.8
     -
     - V
   * - Input common mode
     -
     - 0.6
     -
     - V
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - Source impedance of each input
     -
     - 50
     -
     - ohm
   * - Source impedance of VREF
     -
     - 10
     -
     - ohm
   * - Load on DOUT and DONE
     -
     - 10
     -
     - fF

The boost capacitors of the switch pair charge only while CK_SAMPLE is low,
and the logic holds no defined state until it has been reset. The start-up
and clocking conditions in the following table therefore apply.

.. list-table::
   :header-rows: 1
   :widths: 60 30

   * - Condition
     - Value
   * - RST_N while the supplies ramp
     - low
   * - CK_SAMPLE periods with AVDD in range before RST_N rises
     - at least 1
   * - CK_SAMPLE high time
     - at most 10 us
   * - DOUT valid
     - while DONE is high, until the next R10

After a release of RST_N, the first conversion starts at the first sampling
edge that follows a CLK rising edge with CK_SAMPLE high, so a release at any
point of the period is allowed. A reset clears DOUT to 0 at once and ends a
DONE pulse early. A power-up with CK_SAMPLE held high left the first sample
187 LSB off at slow_cold in a simulation of the switch pair, and after
CK_SAMPLE had been high for 10 us at fast_hot the sample was 0.14 LSB off.

5. Results
==========

Every figure below comes from one ``signoff run`` of each configuration in
signoff/ in a clean clone (.ci/run on commit c1ebb57), unless the table
names another run. The switch pair, both DACs and the comparator are
extracted in every bench that holds them, and the drivers, decap and the
logic's kit cells are schematics. A source of "extracted" marks such a
whole-circuit or block run, and "model" a figure of the behavioural model
with its parameters from block simulations at the same corner. The corners
are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C,
bcs passives).

5.1 Conversion
--------------

Sixteen DC levels across 95% of full scale are converted by the whole
circuit, with the logic as its RTL in d_cosim. The code error is taken after
a best-fit gain and offset, with no trim. The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Code error after best fit, LSB (levels)
     - at most 2
     - 0.46
     - 0.48
     - 0.62
     - extracted
   * - Code error in 4 mismatch samples at tt, LSB (levels)
     - at most 2
     - 0.43 to 0.48
     -
     -
     - extracted
   * - Gain error, % (levels)
     - reported
     - 3.10
     - 2.86
     - 3.22
     - extracted
   * - Offset, LSB (levels)
     - reported
     - 0.19
     - 0.13
     - 0.31
     - extracted
   * - Largest model code difference, LSB (levels)
     - at most 1
     - 0
     - 0
     - 1
     - model and extracted
   * - Levels a code apart with the model's level more than 0.2 LSB from
       the transition (levels)
     - 0
     - 0
     - 0
     - 0
     - model and extracted
   * - Decisions in every conversion (levels, power)
     - exactly 9
     - 9
     - 9
     - 9
     - extracted
   * - Codes at +1.0 V and -1.0 V differential (overrange)
     - 511 and 0
     - 511, 0
     - 511, 0
     - 511, 0
     - extracted

The gain error of about 3% comes from the top-plate parasitic capacitance,
which attenuates the DAC steps but not the sampled input. It is left for the
foreground calibration of a later version. The codes of the 16 levels
against the ideal code, before the best fit, are shown in the following
figure, with the model's codes for the same inputs.

.. image:: nitsar_levels_error.png
   :width: 600

5.2 Dynamic performance
-----------------------

The behavioural model converts a -0.5 dBFS coherent sine of 4.89 MHz (2003
cycles in 4096 samples) with fixed noise seeds. Its parameters come from
block simulations that the model bench runs at each corner. ngspice has no
periodic noise analysis, so the comparator noise is an estimate from
``.noise`` of its input pair, integrated over the measured integration time.
ENOB is taken from the SNDR in dBFS. The results are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - SNDR, dBFS (model)
     - at least 49 (52 at tt)
     - 55.2
     - 55.4
     - 55.2
     - model
   * - SFDR, dBc (model)
     - reported
     - 69.1
     - 67.1
     - 75.1
     - model
   * - ENOB, bit (model)
     - reported
     - 8.87
     - 8.91
     - 8.87
     - model
   * - SNDR of a 64-sample sine, dBFS (sine)
     - reported
     - 55.6
     - 56.2
     -
     - extracted
   * - SFDR of a 64-sample sine, dBc (sine)
     - reported
     - 63.4
     - 66.0
     -
     - extracted
   * - SFDR of the sampled values, full scale, dBc (switch_sfdr)
     - at least 62 (70 at tt)
     - 69.7
     - 67.9
     - 76.0
     - extracted

The sine rows come from ``make sine``, which converts 31 cycles of a
-0.5 dBFS sine in 64 conversions (4.84 MHz) through the whole circuit with
the drawn blocks extracted, outside CI. It took 57 CPU-minutes a corner. A
record of 64 codes gives the SNDR to within about 0.5 dB, so the transistor
figure agrees with the model's within that spread. With the DACs and
comparator as schematics the same bench gave 55.8 and 55.1 dBFS and 64.0
and 62.9 dBc at tt and slow_cold.

The model's parameters at each corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Block run
   * - Second and third harmonic of the held values, dBc
     - -88.8, -69.7
     - -85.7, -67.9
     - -91.7, -76.0
     - switch pair with its DAC load
   * - DAC unit sigma, % (seed 11, 256 units)
     - 0.42
     - 0.42
     - 0.42
     - unit Monte Carlo
   * - Top-plate capacitance, fF
     - 2339
     - 2542
     - 2136
     - AC at 1 MHz
   * - kT/C noise, differential, uV rms
     - 59.5
     - 50.3
     - 71.7
     - from the top-plate capacitance
   * - Comparator noise estimate, uV rms
     - 267
     - 201
     - 352
     - ``.noise`` of the input pair
   * - Input gain, DAC gain
     - 0.9964, 0.9675
     - 0.9967, 0.9700
     - 0.9960, 0.9644
     - front end on two DC levels
   * - Top-plate parasitic Cp/Ct, % (at most 3.5, pending)
     - 3.36
     - 3.09
     - 3.69
     - front end on two DC levels
   * - Offset, LSB
     - 0.07
     - 0.03
     - 0.13
     - front end on two DC levels
   * - Comparator threshold and its shift per group 7 step, LSB
     - -0.105, -0.165
     - -0.058, -0.134
     - -0.177, 0.008
     - comparator_memory search
   * - Worst step settling error (D8 step), LSB
     - 0.016
     - 0.016
     - 0.025
     - front end, normal and slow clock

The model's output spectrum at tt is shown in the following figure.

.. image:: nitsar_model_spectrum.png
   :width: 600

5.3 Sampling switch pair
------------------------

The switch pair is judged with its DAC load. Droop is the differential hold
droop over one conversion with the input stepped to the opposite full-scale
end. The device-voltage figures are the worst terminal pair of any device
within 3 ns after a CK_SAMPLE edge (edge stress) and the smallest margin to
vdd + 0.05 V elsewhere (settled margin), with the gate-to-bulk and
drain-to-bulk pairs on the boosted nodes excepted. The results are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Hold droop, mV (switch_droop)
     - at most 1
     - 0.009
     - 0.008
     - 0.070
     - extracted
   * - Hold droop in 8 mismatch samples, mV (switch_droop)
     - at most 1
     -
     -
     - 0.066 to 0.073
     - extracted
   * - Gate below 50 mV after the sampling edge, ns (switch_droop)
     - at most 3
     - 0.72
     - 1.11
     - 0.57
     - extracted
   * - Boosted Vgs at 1.0 V input, share of AVDD (switch_sfdr)
     - at least 0.95
     - 0.969
     - 0.971
     - 0.966
     - extracted
   * - Edge stress, V (switch benches)
     - at most 1.65
     - 1.38
     - 1.40
     - 1.42
     - extracted
   * - Settled margin, mV (switch benches)
     - at least 0
     - 40.3
     - 9.2
     - 40.0
     - extracted
   * - First sample after a supply dip or power-up ramp, LSB (switch_recovery)
     - at most 0.25
     - 0.24
     - 0.19
     - 0.19
     - extracted

The drawn pair is shown in the following figure.

.. image:: nitsar_switch_layout.png
   :width: 600

5.4 Comparator and DAC
----------------------

The comparator is driven from both DACs and their drivers, with CKC made by
the CLK buffer and the kit clock gate as in the macro. Its memory is the
largest shift of its threshold after a decision on a residue of about
VREF/2 against one after a decision on 4 LSB. The DAC's weights come from
its own configuration, signoff/nitsar_dac.toml, which steps each bottom net
of the extracted array, loaded by kit capacitors for the comparator and the
off switch, and takes each decision's step against its share of the
array's own full scale. The DAC steps of dac_settling come from the drivers
with the logic outputs 0.9 ns after each CLK falling edge. The results are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - 2 mV input of either sign, clock edge to CMP, ns (comparator)
     - at most 2 (1.8 own target)
     - 1.13
     - 1.78
     - 0.93
     - extracted
   * - Extracted XA - XB and OA - OB, fF (comparator)
     - reported
     - 0.008, -0.045
     -
     -
     - extracted
   * - Threshold shift after a large decision, LSB (comparator_memory)
     - at most 0.1 (pending)
     - 0.19
     - 0.16
     - 0.037
     - extracted
   * - Worst decision weight error, LSB (dac_weights)
     - at most 0.25
     - 0.028
     - 0.026
     - 0.031
     - DAC extracted
   * - Mid-scale carry error, LSB (dac_weights)
     - within 0.25
     - 0.055
     - 0.051
     - 0.061
     - DAC extracted
   * - Weight and carry error in 8 mismatch samples, LSB (dac_weights)
     - within 0.5
     - 0.056, 0.115
     -
     -
     - DAC extracted
   * - Worst DAC step error at the comparator's next edge, LSB (dac_settling)
     - at most 0.25
     - 0.013
     - 0.018
     - 0.011
     - DAC extracted

The memory row is missed at tt and slow_cold. When the tail turns on, the
input pair pulls both top plates down by about 10 mV, and the moved bottom
plates absorb that kick unequally through the NMOS and PMOS drivers, so the
threshold follows the DAC state. The only cure found, a tail turned on
ahead of the reset release, costs 6.4 to 12.9 uW at tt, which the power
limit can't hold, and the model carries the measured shift instead. The
drawn DAC side and comparator are shown in the following figures.

.. image:: nitsar_dac_layout.png
   :width: 600

.. image:: nitsar_comparator_layout.png
   :width: 600

5.5 Logic
---------

The logic testbench drives the RTL in Icarus with decisions from the model,
over 1121 conversions with CK_SAMPLE 0.5 ns early and late, repeated codes,
both full-scale codes and 82 resets at random points of a conversion. The
flow times the routed logic at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate, and takes its power at the
typical corner (1.2 V, 25 C) with the activity of a gate-level simulation of
eight conversions. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure (bench)
     - Limit
     - Value
     - Source
   * - Failed checks (logic)
     - 0
     - 0
     - RTL
   * - Conversions checked (logic)
     - at least 1000
     - 1121
     - RTL
   * - Unknown outputs after reset (logic)
     - 0
     - 0
     - RTL
   * - Detailed routing violations (flow)
     - 0
     - 0
     - routed netlist
   * - Setup slack at slow and fast, ns (flow)
     - at least 0
     - 0.234, 0.621
     - routed netlist
   * - Hold slack at slow and fast, ns (flow)
     - at least 0
     - 0.251, 0.096
     - routed netlist

6. Power
========

Power is taken at the typical corner, 1.2 V and 27 C. The analog figure is
the average of the AVDD and VREF supplies over two whole conversions of the
power bench, with the drawn blocks extracted. The logic figure is the routed
netlist's power report, which also holds the CLK tree and the clock gates,
with each logic output loaded by its driver's input. The breakdown is given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - Supply or part
     - uW
     - Source
   * - AVDD (switch pair, comparator)
     - 22.7
     - power bench, extracted
   * - VREF (DAC drivers)
     - 17.9
     - power bench, extracted
   * - Logic, clock tree and clock gates
     - 93.7
     - flow, routed netlist
   * - Logic, registers
     - 39.1
     - flow, routed netlist
   * - Logic, combinational
     - 20.4
     - flow, routed netlist
   * - Total (limit 200, design target 120)
     - 193.9
     -

The logic takes most of the power. Its report counts the kit flops' clock
energy twice (design notes, section 7), so the logic figure is pessimistic.
About 42 uW of it is a chain of delay buffers that the tree builder inserts
ahead of the CKC clock gate. The drawn DAC adds about 3.5 uW of VREF power
over its schematic, from the capacitance between bottom plates of
neighbouring columns.

7. Area
=======

The switch pair, the DAC and the comparator are drawn, and their areas come
from the sign-off's LVS of each. The logic's area comes from the routed
flow, and the drivers and decap are estimated by doc/area_estimate.py from
their netlists (transistors at twelve times their gate area, the decap at
1.3 times). The areas are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Block
     - um2
     - Source
   * - Switch pair (nitsar_switch)
     - 7753
     - drawn
   * - DACs, both sides (nitsar_dac, twice)
     - 27016
     - drawn
   * - Comparator (nitsar_comparator)
     - 1240
     - drawn
   * - Logic, core area
     - 5275
     - routed flow
   * - Drivers, both sides
     - 261
     - estimate
   * - VREF decap (99 pF)
     - 10400
     - estimate
   * - Total, without top-level routing
     - 51945
     - drawn, routed and estimated

8. Open items
=============

The open items are listed in the following table. None of them is a row
of the specification.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Item
     - State
   * - memory_lsb, 0.1 LSB, own row
     - missed at 0.19 and 0.16 LSB at tt and slow_cold; the cure found
       costs more power than the specification allows, and the model
       carries the shift
   * - cp_ct, 3.5%, own row
     - missed at 3.69% at fast_hot; the levels and over-range rows that the
       range sets hold
   * - comparator_delay_target, 1.8 ns, at the slow_hot crossing
     - missed at 1.862 ns outside CI; the specification's 2 ns holds
   * - switch_sfdr_stretch, 70 dBc at tt
     - missed at 69.7 dBc on the extracted pair
   * - Total power design target, 120 uW
     - missed at 193.9 uW, the limit of 200 uW is met
   * - Own scripts for LU.b and the wide-metal spacing rules
     - not written, a departure from the specification, because the
       sign-off's DRC runs the kit's deck, which holds these rules, on
       every drawn block
   * - Layout of the drivers, decap and the whole macro
     - not drawn, area estimated
   * - Foreground capacitor calibration
     - left for a later version
