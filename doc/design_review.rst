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
reading of the plan added case S1. The first cut's switch pair departed from
the plan's bootstrap, and that change was reviewed by simulation on copies of
the schematic, which gave cases W1 to W5. Each finding is listed in the
following table with its failing case, severity, the fix taken and what
covers it.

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
       late), power_decisions_min/max (power bench, 0.5 ns early), and
       logic_failures with logic_conversions (logic bench, nine CKC pulses
       in each of at least 1000 conversions, CK_SAMPLE 0.5 ns early and
       late).
   * - R2
     - At the slow Liberty corner CLK fall to driver output takes 0.93 ns,
       which leaves the low phase 0.26 ns short of 3.5 ns of settling.
     - serious
     - The comparator's clock buffer delays its internal clock by about
       0.5 ns, moving spare time from the high phase to settling.
     - Row comparator_delay (the buffer is inside its figure), row
       dac_settling, and the flow's rows flow_setup_slack_slow/fast and
       flow_hold_slack_slow/fast, timed with the port delays of
       flow/nitsar_sar.sdc on the routed netlist.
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
     - Rows levels_error and levels_mismatch, and model_agreement at every
       corner: the levels bench runs the model with gain and offset from
       its own front-end transistor run on two DC levels.
   * - R5
     - A boost capacitor of ten times the load gives 0.91 AVDD of overdrive,
       so Ron rises 12 to 16% at slow_cold.
     - serious
     - The boost cap_cmim is at least 20 times the boosted-node capacitance
       at its bcs value.
     - Project row switch_vgs_boost (at least 0.95 AVDD, every corner, on
       the extracted pair); row switch_sfdr at slow_cold; the ss_bcs case of
       ``make crossings`` (doc/crossings.rst).
   * - R6
     - The boosted node reaches 2.09 V, above vdd + 0.05 V on the pull-down.
     - minor
     - The pull-down is cascoded with its gate on AVDD. Only gate-to-bulk
       and drain-to-bulk on the boosted nodes are excepted.
     - Superseded by V1 and V3: project rows switch_edge_stress and
       switch_settled_margin.
   * - R7
     - DONE defined by a change of DOUT stays low for a repeated code.
     - minor
     - DONE is high for one CLK period from R10 of every conversion.
     - levels and power benches read each code at its DONE pulse. Row
       logic_failures: the logic bench checks one DONE pulse in every
       conversion, with repeated codes and both full-scale codes among them.
   * - R8
     - The CLK buffer and clock gate take 10 to 13 uW, over their 5 uW line.
     - minor
     - They belong to the logic's power line, now 120 uW.
     - Rows analog_power and logic_power (the clock gates and the CLK tree
       are in the routed netlist's report), and the goal total_power_uw.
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
     - Project row dac_settling (0.25 LSB, every corner). The model measures
       the step errors in its own front-end run and applies them to its
       decisions, so rows model_sndr and model_agreement hold them.
   * - W1
     - The droop at fast_hot (0.81 mV) is mostly the gate's slow second fall
       between 4.17 and 12.5 ns. At ff, 125 C, 1.08 V it is 0.976 mV, and two
       of nine mismatch samples there reach 1.014 and 1.005 mV.
     - serious
     - The gate drive was rebuilt (section 2, P1). The gate falls in one
       step, below 50 mV within 1.15 ns at every corner and crossing of the
       extracted pair.
     - Rows switch_droop, switch_droop_every_corner, switch_droop_mismatch
       (eight samples at fast_hot) and switch_gate_fall; the fast_hot_low
       case of ``make crossings``.
   * - W2
     - A supply dip across the sampling edge leaves the gate boosted for the
       whole hold, and a 10 us power-up ramp with CK_SAMPLE low leaves the
       first sample 2.0 mV off at slow_cold.
     - minor
     - Every state of the rebuilt pair is set by a clock level (P1, P5).
     - Project row switch_recovery at every corner.
   * - W3
     - The gate is still 0.65 V one ns after the edge at fast_hot, so a
       full-scale input step 1 ns after the edge gives 2.3 mV of error.
     - minor
     - The rebuilt gate falls below 50 mV within 0.57 ns at fast_hot
       (extracted).
     - Row switch_gate_fall.
   * - W4
     - The kick capacitor sees 1.148 to 1.155 V at ff, 125 C, 1.08 V, over
       vdd + 0.05 V.
     - minor
     - The rebuilt pair has no kick capacitor.
     - Rows switch_settled_margin and switch_sfdr_settled_margin; the
       fast_hot_low case of ``make crossings``.
   * - W5
     - The boosted Vgs at a 1.0 V DC input is 0.9486 AVDD at ss with bcs
       capacitors, 1.08 V, -40 C.
     - minor
     - The boost capacitor is sized at 25 times the drawn boosted-node load
       at bcs (V4, B4), which gives 0.965 AVDD there on the extracted pair.
     - Row switch_vgs_boost; the ss_bcs case of ``make crossings``.

2. Rebuilt switch pair
======================

After the first cut, the gate drive was changed to the plan's cascoded,
level-driven pull-down with a device-voltage budget of 1.65 V during the
edges and vdd + 0.05 V in the settled states. A reviewer who read only the
specification, the changed plan and the first-cut switch worked cases V1 to
V5 through it by hand. Repairs P1 to P8 come from reading the first cut's
netlists and waveforms and from runs of its benches outside the three
corners. Figures in this section are from the extracted switch pair with the
other blocks as schematics, from ``signoff sim`` at the corner named and from
``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A fast cascoded pull-down puts about 2 V across its own cascode at
       fast_hot, because the middle node falls within tens of picoseconds
       while the gate has moved a few tenths of a volt.
     - serious
     - Narrow pull-down (1u) under a wide cascode (8u). The bottom plate is
       pulled down from the same level, so the pass device brings the gate
       down with the boost cluster. A PMOS holds the middle node at AVDD in
       track. Worst edge stress 1.42 V at fast_hot.
     - Rows switch_edge_stress and switch_sfdr_edge_stress at every corner,
       with the 1.1 V / 0.1 V over-range phase of switch_droop.
   * - V2
     - A recovery row compared with the input would fail a healthy switch
       on its charge injection and pass a stuck one.
     - serious
     - The switch_recovery bench compares the first held value after the
       dip and after the ramp with an undisturbed sample of the same input
       later in the same run.
     - Row switch_recovery (0.25 LSB, every corner), 0.14 LSB at fast_hot.
   * - V3
     - The terminal check took one peak over the whole run, and no row held
       it.
     - minor
     - measure/terminals.py prints the worst pair within 3 ns after each
       CK_SAMPLE edge and the margin of the worst elsewhere against
       vdd + 0.05 V.
     - Rows switch_edge_stress, switch_settled_margin,
       switch_sfdr_edge_stress and switch_sfdr_settled_margin.
   * - V4
     - Twenty times the load gives 0.952 AVDD and leaves no room for other
       losses.
     - minor
     - The boost capacitor is 45u by 45u, 25 times the drawn load of about
       108 fF at bcs.
     - Row switch_vgs_boost at every corner, extracted.
   * - V5
     - The CPU table assumed a speed-up that the first cut's data ruled out.
     - minor
     - The levels ceiling is the measured 10 CPU-minutes, and the extracted
       switch may raise it by a tenth at most.
     - CPU table in the README, from ``signoff sim`` runs at tt.
   * - P1
     - The first cut's gate fell in two timed stages, so the input stepped
       while the main device was in weak inversion (1.39 mV of droop at
       slow_cold), a dip left the gate boosted, and the first sample after
       power-up had 0.69 to 0.74 AVDD of drive.
     - serious
     - Gate drive rebuilt with every state set by a clock level: cascoded
       pull-down and bottom-plate pull-down on HOLD, the pass device held
       off by TRACK, the base connected to the input by a transmission gate
       on TRACK and HOLD.
     - Rows switch_droop, switch_droop_every_corner, switch_gate_fall,
       switch_vgs_boost and switch_recovery.
   * - P2
     - The levels bench dropped the conversion before its 16 levels, the
       first after reset release, so a start-up that was not ready could
       not show.
     - serious
     - Every sampling edge after reset release must give exactly one
       conversion ending in DONE, and every one is judged. The first level
       is the first conversion.
     - levels, power and overrange benches (decisions and code rows); tests
       in tests/test_levels.py.
   * - P3
     - The comparator resolved 2 mV in 1.96 ns at ss, 1.08 V, 125 C, 40 ps
       inside its limit.
     - minor
     - Tail 1.5u, first inverters 1u/0.5u, cross NMOS 1.6u/0.4u: 1.72 ns
       there.
     - Project row comparator_delay_target (1.8 ns, every corner); the
       slow_hot case of ``make crossings``.
   * - P4
     - Device voltages were printed but held by nothing, and no bench drove
       an input beyond full scale.
     - minor
     - Same fix as V3, with an over-range phase in switch_droop and the
       overrange bench.
     - Rows of V3; rows overrange_high and overrange_low (codes 511 and 0 at
       +1.0 and -1.0 V).
   * - P5
     - No bench disturbed the supply.
     - minor
     - Same fix as V2.
     - Row switch_recovery.
   * - P6
     - The pending list promised own scripts for LU.b and the wide-metal
       spacing rules, which the sign-off's DRC deck already holds.
     - minor
     - The row own_rule_checks stays in signoff/pending as a departure with
       that plain reason.
     - CI prints signoff/pending.
   * - P7
     - ``make`` on a fresh machine did not install the Python packages.
     - minor
     - ``make`` installs requirements.txt first.
     - .ci/run on a clean clone.
   * - P8
     - The CPU time of every bench was not recorded again after the change.
     - minor
     - Same fix as V5.
     - CPU table in the README.

3. Review of the rebuilt pair
=============================

A reviewer who had no part in the rebuilt pair read the specification, the
plan and its netlist, and worked cases through it by simulation of the
schematic, with private decks where no bench covered the case. Its findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Power-up with CK_SAMPLE high: the boost capacitor charges only in
       hold, so the first sample after the ramp is 187 LSB off at slow_cold.
     - minor
     - No circuit change. The conditions of use in the README require at
       least one whole CK_SAMPLE period with AVDD in range before RST_N is
       released, which the whole-circuit benches keep.
     - Not covered by a row. The logic's reset repair (section 4, L1)
       removed the partial conversion after a release while CK_SAMPLE is
       low.
   * - B2
     - CK_SAMPLE held high at 125 C: the boosted gate leaks away, and after
       about 100 us the P switch stops tracking a 1.1 V input.
     - minor
     - No circuit change. CK_SAMPLE is a 10 MHz clock of 25% duty, and the
       README states a high time of at most 10 us (0.14 LSB of error there).
     - Not covered by a row.
   * - B3
     - Droop below 0.001 mV at slow_cold reads as a figure without its
       unit prefix, so the droop rows would fail there.
     - serious
     - The switch_droop bench lists droop_mv in as_printed.
     - Row switch_droop_every_corner at slow_cold.
   * - B4
     - The boost margin was set without wiring. 15 fF on each gate takes
       the ratio at ss with bcs capacitors from 0.965 to 0.952 AVDD.
     - minor
     - The boost capacitor went from 38u to 45u a side for the drawn load.
     - Row switch_vgs_boost on the extracted pair; the ss_bcs case of
       ``make crossings`` (0.965 AVDD).

4. Logic reset and clocking
===========================

The logic was changed twice after the plan. A register ``armed`` keeps a
reset release from starting a conversion, and the registers were moved onto
kit clock gates to cut the clock power. The reset change was reviewed by
simulation of 2744 timed reset cases on the RTL, on the RTL with the 0.5 ns
d_cosim delay on the enable, and on a Yosys netlist, each with its own
checker. That checker failed 2057 of the cases on the logic before the
change. The clock-gated logic was compared with the reset-repaired logic in
lockstep over 3 seeds of 3998 periods each, with random CMP, CK_SAMPLE skew
and about 250 resets, and no output differed. The cases are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - RST_N low from 40 to 60 ns after a sampling edge: the logic made two
       more decisions after the release and raised DONE with code 256 for
       an input of code 333.
     - serious
     - A conversion starts only at a sampling edge after CK_SAMPLE has been
       seen high since the release. The clock-gate enable stays low until
       then and after the ninth decision, and DONE and DOUT need nine
       decisions.
     - Rows logic_failures and logic_conversions (82 resets at random points
       of a conversion, fixed seeds) and logic_reset_unknowns. A pytest case
       reproduces the failure on the logic without ``armed``.
   * - L2
     - Power-up with RST_N high and no reset ever applied: registers that
       start at armed = 1 and step 4 give five CKC pulses and a DONE with a
       code of five decisions in the first period. The logic recovers at the
       first CK_SAMPLE high.
     - minor
     - No logic change. The conditions of use require RST_N low while the
       supplies ramp.
     - Not covered by a row. The whole-circuit benches hold RST_N low
       through the ramp.
   * - L3
     - A reset during DONE clears DOUT at once and cuts DONE short, so a
       consumer that reads DOUT on the falling edge of DONE reads 0.
     - minor
     - No logic change. The datasheet states that DOUT is cleared by reset
       and valid while DONE is high.
     - Row logic_reset_unknowns (no unknown output after reset).
   * - L4
     - With every register on CLK, the routed logic drew 595 uW in its
       power report at the typical corner, over the 200 uW limit.
     - serious
     - Every register sits behind a kit clock gate and is clocked only on
       the edges where it changes. The report now gives 159.8 uW.
     - Row logic_power and the goal total_power_uw.


5. Drawn front end
==================

The DAC and the comparator were drawn, and the drivers resized for the drawn
array. The plan for this step was reviewed before the work by a reader who
had no part in it (cases E3, E5, E7 and E8), and the drawn front end was
read again, with short simulations of copies of the benches, by a reader who
had no part in its layout (cases D1 to D7). Cases M1 to M3 come from runs of
the project's own benches with changed stimuli on the landed design. The
cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E3
     - Each DAC step is attenuated by Ct/(Ct + Cp), so the group 7 step
       falls 3.7 to 4.2 LSB short of its ideal share of VREF, sixteen times
       a 0.25 LSB row, however well the units match.
     - serious
     - dac_weights takes each step's error against its share of the
       array's own full scale and prints the common gain and Cp/Ct apart.
       Cp/Ct of the whole front end has its own row.
     - Rows dac_weights and dac_weights_mismatch (signoff/nitsar_dac.toml),
       and cp_ct (model bench, every corner).
   * - E5
     - A twelve-finger ABBA input row gives XA four drains and XB three,
       about 4 fF more on a 15 fF node, a systematic offset of several mV.
     - serious
     - Each input device is four two-finger units with the drain inside,
       placed ABBAABBA with a dummy finger at each end facing TAIL.
     - Row comparator_delay on the extracted comparator
       (signoff/nitsar_comparator.toml). The comparator bench prints the
       extracted XA - XB and OA - OB differences (0.008 and -0.045 fF).
   * - E7
     - A bar of 14 equal codes of 16 passes a correct model with a chance
       of only 0.22 to 0.74, because a level near a transition flips on any
       residual.
     - minor
     - The levels bench compares the model's unquantised level with each
       transistor code and counts a miss only where the codes differ and
       the level lies more than 0.2 LSB from the transition.
     - Row model_misses at every corner, beside model_agreement.
   * - E8
     - Equal coupling from TOP to both halves of a group adds twice that
       coupling to the step, 0.46 LSB on group 1 for 1.9 fF.
     - minor
     - No bottom-plate route runs under TOP wiring. The straps run over
       their own units, and the bottom routes between them.
     - Rows dac_weights and dac_carry (0.028 and 0.055 LSB at tt,
       extracted).
   * - D1
     - With the first drawn array and comparator, the analog blocks drew
       51.8 uW and the logic 166.7 uW at tt, 218.5 uW against the
       specification's 200 uW. About 11 uW of the rise was VREF charge into
       750 fF a side of coupling between bottom plates of different nets.
     - serious
     - The halves of each group take whole columns, which cuts that
       coupling to 151 fF, and each driver input has its own load in the
       SDC in place of one 28 fF figure for all.
     - Rows analog_power and logic_power, and the goal total_power_uw.
   * - D2
     - The first drawn comparator took 1.93 ns at slow_cold against the
       project's 1.8 ns, from 10.6 to 16.4 fF of wiring on each internal
       node.
     - serious
     - The comparator was redrawn compactly, with tracks only as long as
       their taps, and the clock buffer's delay stage restored to l=0.6u.
     - Row comparator_delay_target at every corner, extracted.
   * - D3
     - Cp/Ct of the drawn front end reached 3.89% at fast_hot against the
       3.5% of the range budget, and no row held it.
     - serious
     - The row cp_ct was added. The compact comparator cut its input wiring
       from 5.5 to 3.7 fF and the DAC's TOP to VSS is 19.5 fF, which leaves
       3.69% at fast_hot. The rest lies in the drawn switch pair, which this
       step did not change, so the row stands in signoff/pending with its
       figure.
     - Row cp_ct at every corner (pending); rows levels_error,
       overrange_high and overrange_low, which the range sets.
   * - D4
     - The comparator bench drove CKC from a buf_2, not from the clock gate
       of the macro, and the first drawn comparator took 2.01 ns at ss,
       1.08 V and 125 C with the real gate.
     - serious
     - The bench drives CKC through the CLK buffer and sg13g2_lgcp_1 as the
       macro does. The compact comparator takes 1.85 ns there.
     - Row comparator_delay; the slow_hot case of ``make crossings``.
   * - D5
     - The printed step errors of one code sum to zero, so the error at the
       mid-scale carry is twice err_d8, and a 1.9 fF coupling on group 7
       passed the 0.25 LSB row at 0.245 LSB with 0.49 LSB at the carry.
     - minor
     - dac_weights also prints the D8 step against the sum of all lower
       steps and L0.
     - Rows dac_carry and dac_carry_mismatch.
   * - D6
     - The planted comparator fault without the X reset devices was entered
       nowhere, and it made the comparator faster (1.85 against 1.93 ns).
     - minor
     - It was replaced by a tail drawn at the cross pair's 0.4 um length.
       The memory row it was aimed at is missed on the healthy design, so
       it can't show a fault.
     - Fault comparator_long_tail (row comparator_delay_target).
   * - D7
     - README and design notes quoted figures of earlier layouts, and the
       design notes held a merge marker.
     - minor
     - Both were brought up to date.
     - Read once more at the end of the step.
   * - M1
     - In a 64-sample coherent sine through the whole circuit at tt, the
       comparator decided against the settled residue in 24 of 576
       decisions, at up to 0.68 LSB, which cost 0.6 dB of SNDR against the
       model.
     - serious
     - The comparator_memory bench finds the threshold after a large and
       after a small decision. The cause is the tail's common-mode kick on
       the top plates, which the moved bottom plates absorb unequally
       through NMOS and PMOS drivers. The only cure found, a tail turned on
       ahead of the reset release, costs more power than the specification
       allows, so the model carries the measured threshold shift.
     - Row memory_lsb (pending, with eight attempts in the design notes);
       rows model_agreement and model_misses; ``make sine``, recorded in
       the datasheet.
   * - M2
     - At fast_hot with 1.08 V the model's gain from its two-level run was
       2.93% against a best fit of 2.75% through the transistor codes, and
       four levels came out one code apart.
     - minor
     - The front-end fit was sound. The codes carried the comparator's
       threshold, which follows the DAC state and pulled them toward mid
       scale. The model's threshold term now follows the DAC state as well.
     - Row model_misses at every corner. With the term, the levels bench at
       fast_hot with 1.08 V (``signoff sim signoff/nitsar.toml levels
       --corner fast_hot --at vdd=1.08``, extracted) gives model_misses 0,
       against 2 before, and model_error_lsb 1 on a level 0.016 LSB from
       its transition.
   * - M3
     - The over-range bench held its inputs at 0.6 V while every supply
       started at 0 V, and its operating point converged only by ngspice's
       transient fallback at slow_cold and fast_hot.
     - minor
     - The inputs ramp from 0 V with the supplies, and the operating point
       converges.
     - The over-range rows at every corner, with no fallback note in the
       sign-off's report.
