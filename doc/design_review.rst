.. ------------------------------------------------------------------------------
.. design_review.rst    Findings of the design reviews
.. ------------------------------------------------------------------------------

=======================
Nitsar design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who read only the
specification and the plan, and worked concrete cases through it. A second
reading of the plan added case S1. The switch pair departs from the plan's
bootstrap (its gate falls to the boost capacitor's bottom plate, and the boost
capacitor is 3.9 pF a side), so the change was reviewed again by simulation
on copies of the schematic, which gave cases W1 to W5. Each finding is listed
in the following table with its failing case, severity, the fix taken and
what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a synchronous start, CKC first passes at R2, the ninth decision
       falls at R10 after the inputs reconnect, and D0 repeats D8.
     - serious
     - CMP_EN is NOT CK_SAMPLE, held low in reset, into the kit clock gate
       sg13g2_lgcp_1, which takes it while CLK is low. The logic captures on
       F1 to F9.
     - Rows decisions_min and decisions_max (levels bench, CK_SAMPLE 0.5 ns
       late) and power_decisions_min/max (power bench, 0.5 ns early). The
       logic bench, which counts CKC pulses over 1000 conversions, is not
       built yet.
   * - R2
     - At the slow Liberty corner CLK fall to driver output takes 0.93 ns,
       which leaves the low phase 0.26 ns short of 3.5 ns of settling.
     - serious
     - The comparator's clock buffer delays its internal clock by about
       0.5 ns, moving spare time from the high phase to settling.
     - Row comparator_delay (the buffer is inside its figure), row
       dac_settling. The flow's slack rows with the SDC port delays are
       not built yet.
   * - R3
     - The benches summed to 140 to 161 CPU-minutes, over the CI limit on
       2 cores.
     - serious
     - CPU ceilings a bench, two conversions in the power bench, faults
       aimed at short benches.
     - CPU time of each bench in the README, measured on one core.
   * - R4
     - A netlist sum misses the comparator's phase-dependent input
       capacitance by up to 30 fF, so 3 to 4 codes of model gain.
     - serious
     - The model takes gain and offset from a transistor run. Cp/Ct is
       budgeted at 3.5%.
     - Rows levels_error and levels_mismatch now. The model and
       model_agreement are not built yet.
   * - R5
     - A boost capacitor of ten times the load gives 0.91 AVDD of overdrive,
       so Ron rises 12 to 16% at slow_cold.
     - serious
     - The boost cap_cmim is at least 20 times the boosted-node capacitance
       at its bcs value.
     - switch_sfdr bench prints vgs_boost_v; row switch_sfdr at slow_cold.
       The crossing run (ss with bcs capacitors) is not run yet.
   * - R6
     - The boosted node reaches 2.09 V, above vdd + 0.05 V on the pull-down.
     - minor
     - The pull-down is cascoded with its gate on AVDD. Only gate-to-bulk
       and drain-to-bulk on the boosted nodes are excepted.
     - switch_sfdr bench prints terminal_margin_mv.
   * - R7
     - DONE defined by a change of DOUT stays low for a repeated code.
     - minor
     - DONE is high for one CLK period from R10 of every conversion.
     - levels and power benches read each code at its DONE pulse. The logic
       bench is not built yet.
   * - R8
     - The CLK buffer and clock gate take 10 to 13 uW, over their 5 uW line.
     - minor
     - They belong to the logic's power line, now 120 uW.
     - Rows analog_power and logic_power (logic_power not built yet).
   * - S1
     - Each large DAC step 5% short at the comparator's next edge gives
       codes up to 6 LSB wrong near the D8 threshold, which no level of the
       16 lands on, and the model had no settling term. The whole-circuit
       benches also ran the logic with no output delay.
     - serious
     - The bench dac_settling runs drivers, both DACs and VREF with the
       logic outputs 0.9 ns after each CLK falling edge and measures each
       step's error at the comparator's next internal edge. The logic in
       the whole-circuit benches now has a 0.5 ns clock-to-output delay.
       The model must apply the per-step errors of dac_settling to its
       decisions.
     - Project row dac_settling (0.25 LSB, every corner). The model's use
       of the step errors stands in signoff/pending until the model lands.
   * - W1
     - The droop at fast_hot (0.81 mV) is mostly the gate's slow second fall
       between 4.17 and 12.5 ns. At ff, 125 C, 1.08 V it is 0.976 mV, and two
       of nine mismatch samples there reach 1.014 and 1.005 mV.
     - serious
     - Not fixed yet. One attempt with a hold pull-down of the gate cut the
       droop to 0.09 mV at fast_hot but put 30 to 70 mV more than allowed
       across the pass device, and was not kept (doc/design_notes.rst, section 3).
     - Row switch_droop at fast_hot holds. The ff, 1.08 V case is listed in
       signoff/pending as switch_droop_crossing.
   * - W2
     - A supply dip across the sampling edge (tt, 1.2 to 1.0 V) leaves the
       gate boosted for the whole hold, and a 10 us power-up ramp with
       CK_SAMPLE low leaves both gates at 1.24 to 1.27 V before the first
       track.
     - minor
     - Not fixed yet. The dip leaves the supply range at the edge. After
       the slow power-up the first sample at slow_cold is 2.0 mV off,
       because the boost capacitor holds only 0.68 V. The levels and power
       benches ramp the supply in 20 ns and do not see either case.
     - Listed in signoff/pending as switch_hold_latch.
   * - W3
     - The gate is still 0.65 V one ns after the edge at fast_hot, so a
       full-scale input step 1 ns after the edge gives 2.3 mV of error
       (0.31 mV at 2 ns).
     - minor
     - Not fixed yet. The droop bench steps its input 4.5 ns after the edge
       and does not see it.
     - Listed in signoff/pending as switch_aperture.
   * - W4
     - The kick capacitor sees 1.148 to 1.155 V at ff, 125 C, 1.08 V, over
       vdd + 0.05 V.
     - minor
     - Not fixed yet.
     - Listed in signoff/pending under crossings.
   * - W5
     - The boosted Vgs at a 1.0 V DC input is 0.9486 AVDD at ss with bcs
       capacitors, 1.08 V, -40 C, and SFDR there is 68.5 dBc.
     - minor
     - Not fixed yet. SFDR still holds 62 dBc there.
     - Listed in signoff/pending under crossings.
