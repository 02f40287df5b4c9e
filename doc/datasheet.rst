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

The main figures are given in the following table. The SNDR, SFDR and ENOB
come from the behavioural model with its parameters from block simulations
at each corner, and the other figures from transistor runs with the switch
pair extracted. Section 5 gives every figure at every corner with its run.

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
     - 55.1
     - 55.2
     -
     - dBFS
   * - SFDR at 4.89 MHz, -0.5 dBFS (model)
     - 65.0
     - 71.0
     -
     - dBc
   * - ENOB (model)
     - 8.86
     - 8.88
     -
     - bit
   * - Code error of 16 levels after best fit
     -
     - 0.52
     - 0.58
     - LSB
   * - Gain error, before trim
     -
     - 3.0
     -
     - %
   * - Power, analog and logic, at 1.2 V and 27 C
     -
     - 194.5
     -
     - uW
   * - Area, drawn switch pair, routed logic and estimated rest
     -
     - 30187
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

Every figure below comes from one ``signoff run signoff/nitsar.toml`` in a
clean clone (.ci/run on commit d4ad78b), unless the table names another run.
The switch pair is extracted in every bench that holds it, and the DACs,
drivers, comparator, decap and the logic's kit cells are schematics. A
source of "switch extracted" marks such a whole-circuit or block run, and
"model" a figure of the behavioural model with its parameters from block
simulations at the same corner. The corners are tt (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C,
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
     - 0.52
     - 0.58
     - 0.47
     - switch extracted
   * - Code error in 4 mismatch samples at tt, LSB (levels)
     - at most 2
     - 0.43 to 0.54
     -
     -
     - switch extracted
   * - Gain error, % (levels)
     - reported
     - 3.00
     - 2.76
     - 2.95
     - switch extracted
   * - Offset, LSB (levels)
     - reported
     - 0.12
     - 0.06
     - 0.25
     - switch extracted
   * - Largest model code difference, LSB (levels)
     - at most 1
     - 1
     - 1
     - 1
     - model and switch extracted
   * - Decisions in every conversion (levels, power)
     - exactly 9
     - 9
     - 9
     - 9
     - switch extracted
   * - Codes at +1.0 V and -1.0 V differential (overrange)
     - 511 and 0
     - 511, 0
     - 511, 0
     - 511, 0
     - switch extracted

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
     - 55.2
     - 55.1
     - model
   * - SFDR, dBc (model)
     - reported
     - 71.0
     - 65.0
     - 75.5
     - model
   * - ENOB, bit (model)
     - reported
     - 8.88
     - 8.88
     - 8.86
     - model
   * - SFDR of the sampled values, full scale, dBc (switch_sfdr)
     - at least 62 (70 at tt)
     - 69.5
     - 66.8
     - 76.2
     - extracted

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
     - -88.5, -69.5
     - -86.6, -66.8
     - -90.6, -76.2
     - switch pair with its DAC load
   * - DAC unit sigma, % (seed 11, 256 units)
     - 0.42
     - 0.42
     - 0.42
     - unit Monte Carlo
   * - Top-plate capacitance, fF
     - 2190
     - 2394
     - 1985
     - AC at 1 MHz
   * - kT/C noise, differential, uV rms
     - 61.5
     - 51.9
     - 74.4
     - from the top-plate capacitance
   * - Comparator noise estimate, uV rms
     - 296
     - 224
     - 390
     - ``.noise`` of the input pair
   * - Input gain, DAC gain
     - 0.9956, 0.9695
     - 0.9963, 0.9714
     - 0.9956, 0.9672
     - front end on two DC levels
   * - Offset, LSB
     - 0.06
     - 0.02
     - 0.11
     - front end on two DC levels
   * - Worst step settling error (D8 step), LSB
     - 0.016
     - 0.021
     - 0.024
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
     - 0.009
     - 0.074
     - extracted
   * - Hold droop in 8 mismatch samples, mV (switch_droop)
     - at most 1
     -
     -
     - 0.071 to 0.077
     - extracted
   * - Gate below 50 mV after the sampling edge, ns (switch_droop)
     - at most 3
     - 0.72
     - 1.10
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
     - 0.18
     - 0.13
     - 0.14
     - extracted

The drawn pair is shown in the following figure.

.. image:: nitsar_switch_layout.png
   :width: 600

5.4 Comparator and DAC
----------------------

The comparator is driven from its DAC, and the DAC steps come from the
drivers with the logic outputs 0.9 ns after each CLK falling edge. The
results are given in the following table.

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
     - 1.05
     - 1.58
     - 0.90
     - schematic
   * - Worst DAC step error at the comparator's next edge, LSB (dac_settling)
     - at most 0.25
     - 0.014
     - 0.024
     - 0.010
     - schematic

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
     - 0.205, 0.614
     - routed netlist
   * - Hold slack at slow and fast, ns (flow)
     - at least 0
     - 0.393, 0.163
     - routed netlist

6. Power
========

Power is taken at the typical corner, 1.2 V and 27 C. The analog figure is
the average of the AVDD and VREF supplies over two whole conversions of the
power bench, with the switch extracted. The logic figure is the routed
netlist's power report, which also holds the CLK tree and the clock gates.
The breakdown is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - Supply or part
     - uW
     - Source
   * - AVDD (switch pair, comparator)
     - 20.3
     - power bench, switch extracted
   * - VREF (DAC drivers)
     - 14.4
     - power bench, switch extracted
   * - Logic, clock tree and clock gates
     - 97.5
     - flow, routed netlist
   * - Logic, registers
     - 39.3
     - flow, routed netlist
   * - Logic, combinational
     - 23.0
     - flow, routed netlist
   * - Total (limit 200, design target 120)
     - 194.5
     -

The logic takes most of the power. Its report counts the kit flops' clock
energy twice (design notes, section 7), so the logic figure is pessimistic.
About 42 uW of it is a chain of delay buffers that the tree builder inserts
ahead of the CKC clock gate.

7. Area
=======

Only the switch pair is drawn. The logic's area comes from the routed flow,
and the other blocks are estimated by doc/area_estimate.py from their
netlists (capacitor units at their drawn pitch with 50% for routing,
transistors at twelve times their gate area, the decap at 1.3 times). The
areas are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Block
     - um2
     - Source
   * - Switch pair (nitsar_switch)
     - 7753
     - drawn
   * - Logic, core area (cells 3183)
     - 5275
     - routed flow
   * - DACs, both sides
     - 6459
     - estimate
   * - Drivers, both sides
     - 137
     - estimate
   * - Comparator
     - 163
     - estimate
   * - VREF decap (99 pF)
     - 10400
     - estimate
   * - Total, without top-level routing
     - 30187
     - drawn, routed and estimated

8. Open items
=============

The open items are listed in the following table. None of them gates a
release.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Item
     - State
   * - switch_sfdr_stretch, 70 dBc at tt
     - missed at 69.5 dBc on the extracted pair (75.8 dBc on the schematic)
   * - Total power design target, 120 uW
     - missed at 194.5 uW, the limit of 200 uW is met
   * - model_agreement margin
     - met at exactly 1 LSB at every corner, with no margin
   * - Own scripts for LU.b and the wide-metal spacing rules
     - not written, a departure from the specification, because the
       sign-off's DRC runs the kit's deck, which holds these rules, on the
       drawn switch
   * - Layout of the DACs, drivers, comparator, decap and logic
     - not drawn, area estimated
   * - Foreground capacitor calibration
     - left for a later version
