.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
Nitsar design notes
=====================

Each failure met while building Nitsar is kept here with its cause and fix.
Figures come from runs of ``signoff sim`` at the corner named, on the
schematic unless the note says that the switch pair was extracted.

1. Logic and co-simulation
==========================

**Whole-circuit run hung at its first time step.** ngspice's Icarus interface
of d_cosim stops advancing when one Verilog port is wider than 32 bits. The
wrapper tb/nitsar_cosim.sv first had one 41-bit output. It now has three
output ports of 16, 15 and 10 bits, whose nodes follow one another in the
same order, so circuit/nitsar.spice did not change.

**Logic outputs came 1 ns late.** d_cosim applies a default output delay of
1 ns. The model line in the testbenches now sets ``delay=0.5n``, which stands
for the clock tree and flip-flop of the logic at the slow Liberty corner.

**Clock gate in d_cosim.** Icarus 13 prints "sorry" notes on the ``ifnone``
edge paths of several kit cells, which first read as a failed compile. It
exits 0 and simulates sg13g2_lgcp_1, with its ``$setuphold`` delayed
signals, correctly, and the logic testbench compiles the whole kit file. In
the whole-circuit benches the clock gate still runs as the kit's transistors
in circuit/nitsar.spice, and the RTL is split into nitsar_sar_core
(co-simulated) and nitsar_sar, which adds the clock gate for synthesis.

**Partial conversion after a reset.** Reset set the sampled-state register
to 1, so a release while CK_SAMPLE was low looked like a sampling edge. With
RST_N low from 40 to 60 ns after a sampling edge, the logic made two more
decisions and raised DONE with code 256 for an input of code 333. A register
``armed`` is now set once CK_SAMPLE is seen high after release. Until then
the DAC stays in its sampling state and the clock-gate enable stays low, the
enable also falls after the ninth decision, and DONE and DOUT need nine
decisions.

**Every output of the logic testbench read as unknown.** Icarus returns 1 for
``$isunknown`` of a concatenation even when every bit is known. The outputs
are packed into one vector before the test.

**Vector file not read.** Icarus's ``$fscanf`` can't write into the elements
of a dynamic array, so each row is read into plain variables first.

2. Testbenches
==============

**Levels run over its CPU ceiling.** A run of 16 conversions took 6.7
CPU-minutes with simpler stand-in switch and comparator netlists, and 9.6 with
the present blocks, against a ceiling of 6. A transient step of 0.2 ns in
place of 50 ps changed it by less than 5%, because device evaluation, not the
step limit, sets the time. It is still over the ceiling.

**PWL source rejected.** A continuation line holding only the closing
parenthesis was joined to the last number. The parenthesis now closes the
last line of points.

**Partial conversion after reset.** With RST_N released at 130 ns, while
CK_SAMPLE was low, the logic ran a partial conversion of five decisions and
raised DONE. The whole-circuit benches release RST_N at 185 ns, while
CK_SAMPLE is high, so the first sampling edge after release starts the first
conversion, and every conversion after release is judged. The logic itself
was repaired later (section 1).

**Kickback read as gain error.** The switch's kickback into the 50 ohm
sources moves the inputs by up to 8.6 mV at the sampling edge, which read as
0.66% of gain error. measure/levels.py reads the input 1 ns before the edge.

**Power run ended with a conversion cut short.** The 420 ns power run held
a third sampling edge with no DONE. It now stops at 397 ns and averages over
195 to 395 ns, two whole periods.

**dac_settling figures.** ngspice can't index a vector inside ``$&``, so each
value is copied to a plain variable first. A vector first set inside a
transient plot was lost at ``destroy all`` and is now defined before the
loop. ``tran 20p`` tripled the CPU time for the same errors within 3e-5 LSB,
so the bench uses a step of 0.1 ns.

**Over-range operating point by the transient fallback.** The over-range
bench held its inputs at 0.6 V from t = 0 while every supply started at 0 V.
At slow_cold and fast_hot, gmin and source stepping both failed and ngspice
fell back to a transient operating point, which signoff notes. The inputs
now ramp from 0 V with the supplies, and the operating point converges at
every corner with the same codes (``signoff sim signoff/nitsar.toml
overrange --corner slow_cold``). The sine bench starts its inputs the same
way.

**Comparator clock from a buf_2.** The comparator bench drove CKC from a
kit buf_2, while the macro makes CKC with its CLK buffer and sg13g2_lgcp_1.
With the real gate the first drawn comparator took 2.01 ns at ss, 1.08 V
and 125 C, against 2.00 ns with the buf_2. The bench now drives CKC through
sg13g2_buf_4 and the clock gate, held enabled.

**Levels runs cut off in CI.** In the first clean-clone run of .ci/run on
the drawn front end, a sine and the crossings still ran beside it, and the
whole-circuit runs of the levels bench logged 17 to 18 CPU-minutes, with 2
more for the model's block runs. The runs at tt and slow_cold passed the
bench's time-out of 20 minutes and gave no value. The levels bench now has
45 minutes. On cores of its own, the next clean-clone run logged 10.2 to
10.7 CPU-minutes for the whole circuit and 11.8 for the whole bench at tt.

3. Sampling switch
==================

The first cut's bootstrap, with a cascoded pull-down of the boosted gate to
VSS, could not hold a device-voltage rule of vdd + 0.05 V during the edges,
and its gate was brought down in timed stages instead. The failures met on
the way to that first cut come first, then those of the rebuilt pair, whose
edge budget is 1.65 V.

**Track never started.** The base floated negative when it was released
before the kick. The reset is now released after the kick.

**Pass gate lagged the base at track start**, which put up to 1.9 V across
the pass PMOS. A pre-connect switch now lifts the boost cluster first.

**Follower midpoint charged to 1.56 V at the sampling kick.** That follower
path was removed.

**Main switch not fully off.** The cluster rose 0.3 V when the gate dumped
its charge onto the base. A 35 fF capacitor driven from the inverted kick
compensates it.

**Pass gate lagged the boost node in the second stage of the gate fall**,
reaching 1.27 to 1.65 V. A slow reset (0.3u/2u) is followed by a delayed
strong clamp.

**Delay inverters overshot the rail by 0.16 V** when they had long channels.
Short-channel inverters into MIM loads replaced them, and 10 to 20 fF MIM
loads keep the other clock nodes inside the rails.

**NAND stack nodes went 0.16 V below ground.** The early input moved to the
bottom of each stack.

**Charger drained the boost node** during pre-connect and hold, 46 to 95 fC a
cycle. A series enable gated by the clamp stops most of it. What remains
leaks above AVDD + Vt, so the pair draws 20 uW at fast_hot.

**Boost capacitor not recharged at slow_cold** (1.026 V against 1.08 V).
The charger devices are 2u wide.

**Switch never turned on at fast_hot with a low input**, because the
kick-down lost to the pass pull-up. The pull-up is 0.3u, the pre-connect
slower, and the fall of the kick delayed.

**Vgs was 0.92 to 0.94 AVDD with 1.9 to 3.1 pF of boost capacitance**,
because this topology's own losses add about 0.15 pF of equivalent load. The
boost cap_cmim is 3.9 pF drawn a side.

**Operating point failed at slow_cold** (timestep too small) because the top
plates float. The switch benches set ``.ic`` on the top plates and
``.nodeset`` on the boost nodes.

**Two testbench runs in one deck.** In batch mode ngspice ran the netlist's
``.tran`` again after a control section that had already run it, which
doubled the CPU time of the levels and power benches and reset d_cosim
("This VVP simulation has already run"). Their control sections now end
with ``quit``.

**Hold pull-down of the boosted gate, first attempt.** The gate can't be
pulled to VSS alone while the boost node is still at VIN + 0.95 AVDD, because
the pass device would then see more than vdd + 0.05 V, so the whole boost
cluster must come down together before the first decision at 4.17 ns. A
pull-down whose source was released at track lifted the N gate before the
kick, so that side never boosted. A wider pass pull-up beat the kick at track.
A pull-down switched on by the kick saw 1.86 V at slow_cold. A separately
driven source cut the droop to 0.085 mV at fast_hot and 0.35 mV at slow_cold,
but the pass device still saw 1.40, 1.20 and 1.14 V against 1.37, 1.13 and
1.13 V. None of these was kept. The delay line also makes RESET rise 3.4 ns
after the edge at slow_cold, which is late for anything keyed from it.

**First cut replaced.** The first cut's gate fell in two timed stages, to
the base within 0.5 ns and then to VSS over 5 to 10 ns. The input then
stepped while the main device was still in weak inversion, which gave 0.81
mV of droop at fast_hot and 1.39 mV at slow_cold, and the same chain left
the gate boosted after a supply dip. In a run of the switch_recovery bench
on that switch, a 0.2 V AVDD dip across the edge gave a held value 503 LSB
off at tt, and the first sample after a 10 us ramp was 0.63 LSB off at
slow_cold. The gate drive was rebuilt with every state set by a clock level.
The notes below are those of the rebuilt pair.

**Cascode over budget in track.** With only the cascode and pull-down, the
middle node floated up to about AVDD - Vt in track, so the cascode held
VIN + Vt from drain to source, 1.49 V at slow_cold with the 1.1 V input
against vdd + 0.05 V. A small PMOS (XMIDUP) now holds the middle node at
AVDD in track.

**Sampling instant moved with the input.** With the base tied to the input
by a device gated from the boosted gate, the bottom-plate pull-down drew
current from the 50 ohm source while the main device was still on, and the
pass device stayed on because XFOLLOW beat XPASSUP. SFDR was 62.2 dBc at
fast_hot. The base now connects to the input through a transmission gate on
TRACK and HOLD, XFOLLOW is 0.5u and XPASSUP 2u (72.8 to 78.4 dBc on the
schematic).

**Track never started at slow_cold.** With a 2u/4u base connection the base
and boost node rose before XPASSDN pulled the pass gate down, and the pass
gate was coupled up to 1.3 V (SFDR 9 dBc). The base devices are 1u against a
2u XPASSDN.

**HOLD dipped below VSS before the edge.** The CK_SAMPLE edge coupled
through a 2u/4u first inverter and took HOLD 30 mV below VSS, which left the
bottom-plate devices 13 mV over vdd + 0.05 V with a 1.1 V input at 1.08 V.
The first inverter is 0.5u/1u.

**Base dipped too far at track start.** A 0.5u/1u base connection let the
base fall to -0.3 V at fast_hot, 1.64 V across XBASEHI from drain to bulk.
The NMOS half is 1u, and the base stays near -0.2 V.

**Boost capacitor sized without the wiring.** A 38u by 38u capacitor was 25
times the 79 fF schematic load at bcs, but the drawn pair adds about 29 fF
of wiring to each boosted node, which gave a ratio of 0.958 at tt on the
extracted pair. The capacitor is 45u by 45u, 25 times the drawn load of
108 fF.

**Droop read as not measured.** At slow_cold the droop is below 0.001 mV,
which the sign-off takes for a figure without its unit prefix. The
switch_droop bench lists droop_mv as printed as it is.

4. Switch layout
================

**NBL.a at the well taps.** The kit's deck grows its own nBuLay inside an
NWell wider than 3 um, and a 1 um square ntap1 met it at a corner narrower
than 1 um. Each ntap1 is 1 um wide and as tall as the tallest device in its
well.

**pSD.b between PMOS devices.** Devices placed 0.6 um apart left 0.24 um
between their pSD regions against 0.31 um. They are spaced 0.7 um apart.

**Boosted well floating in LVS.** An ntap1 taller than 2 um pulls its
Metal1 in from its ends, so the via pad at the tap's edge missed it. The pad
now starts from the tap's own Metal1.

**Metal2 and Via2 faults at the capacitor taps.** Each plate tap had its own
Via2 stub beside the drain's, which broke M2.a, M2.d and V2.b. The taps now
only lengthen their track.

**Unequal coupling of TOPP to the inputs.** With the top-plate track beside
the VINP track, TOPP saw 7.7 fF to VINP and 6.0 fF to VINN. The sampling
sources now go down below the row and the top-plate track runs alone, which
gives 2.21 and 2.12 fF.

**Wiring on the boosted gate.** VGATE tracks beside the input and VSS
tracks put 21 fF on VGATE_P. Wider spaces and the capacitors moved further
apart brought it to 15.9 fF.

**Cnt.b at the tie ring corners.** Abutting ptap1 strips placed contacts
0.15 um apart across the joint. The side strips stop 0.4 um short and Metal1
closes the ring.

5. Comparator
=============

**Wrong decision at +1 mV.** A NAND latch straight on the StrongARM outputs
loaded them unequally, depending on the held state. Inverters now sit between
the StrongARM and the latch.

**CMP glitched to the rail during a 0 decision.** Both StrongARM outputs dip
to about 0.5 V together while regenerating, which tripped both inverters of a
NOR latch. The inverter threshold is skewed to about 0.45 AVDD, the tail is
weaker and the PMOS cross pair stronger.

**CMP dipped 0.15 to 0.3 V at fast_hot in decisions where it should hold.**
The PMOS cross pair went from 1u/0.13u to 2u/0.3u.

**Offset of 14 mV at 3 sigma.** The cross-coupled NMOS (1u/0.13u) dominated,
because a strong 4u tail left only about 2.7 of gain ahead of it. The tail is
1u, the input pair 20u/0.2u (4 um2 a device) and the cross NMOS 2u/0.5u,
which gives 3.25 mV sigma at tt and at ss, -40 C (40 seeds).

**Delay of 1.91 ns at slow_cold** with the NOR latch, four gates from the
StrongARM to the falling CMP edge. Set and reset drivers with a keeper, at
most three gates, and a leaner clock buffer give 1.81 ns.

**Clock buffer drew 5.5 of 17.8 uW.** Downsizing cut it to 4.4 uW.

**Budget departures.** Meeting 10 mV at 3 sigma took 4 um2 a device rather
than 2.7 um2, because the latch adds about 1.4 mV sigma of its own. The input
capacitance is then 17 fF in reset, which sets the DAC gain since the top
plate floats, and 44 to 47 fF while deciding, over the 34 fF line. The
comparator draws 16.4 to 17.2 uW at tt against its 15 uW line. The power row
and the levels rows still hold with these figures.

**Delay of 1.96 ns at ss, 1.08 V, 125 C**, 40 ps inside the specification's
limit, against 1.81 ns at slow_cold. Of it, 0.72 ns is the clock buffer, 1.02
ns the StrongARM up to the first inverters and 0.22 ns the set driver. A
stronger cross pair of PMOS devices made it slower. The tail went from 1u to
1.5u, the first inverters from 0.6u/0.3u to 1u/0.5u (same threshold) and the
cross NMOS from 2u/0.5u to 1.6u/0.4u, which gives 1.72 ns there and 1.58 ns
at slow_cold (``signoff sim signoff/nitsar.toml comparator``). The clock
buffer was left as it is, because its delay is part of the settling budget.
In a separate deck with ideal input sources, outside the project's benches,
30 mismatch seeds at tt gave an offset sigma of 3.12 mV against 3.08 mV
before the change (1 mV steps).

Note that longer channels give a lower threshold in sg13_lv: 5u/0.54u drew
about five times the current per unit W/L of 1u/0.13u at 0.6 V.

**Delay of 2.65 ns at slow_cold on the first drawn comparator.** The drawn
wiring came out far above the schematic's estimates: 3.4 to 4.7 fF on CLK1
to CLK3 against 0.5 fF, 13 fF on CLKI against 3 fF and 16 fF on OA and OB
against 1.5 fF (extracted, ``signoff sim signoff/nitsar_comparator.toml
comparator --corner slow_cold``). CKC to CLKI took 0.95 ns against 0.53 ns
on the schematic, and CLKI to SETA 1.21 ns against 0.79 ns. With the
capacitance of the clock nets taken out of that netlist by hand the delay
was 1.95 ns, and with that of OA and OB taken out 2.17 ns. The layout was
reworked in three steps (section 9), which gave 2.48, 2.00 and 1.99 ns.
XB2N and XB2P then went from l=1u to l=0.3u, so that the buffer keeps its
delay with the drawn wiring, 0.52 ns from CKC to CLKI at slow_cold and
0.34 ns at tt. The comparator then takes 1.93 ns at slow_cold. A wider
XB3 and XB4 left the time from CLKI to SETA unchanged, so they were kept.

**comparator_delay_target missed at slow_cold.** The extracted comparator
takes 1.20, 1.93 and 0.96 ns at tt, slow_cold and fast_hot (``signoff sim
signoff/nitsar.toml comparator --corner CORNER --samples 0``), against the
project's 1.8 ns. The specification's 2 ns holds at every corner. Of the
1.93 ns, 0.52 ns is the clock buffer, 1.10 ns the StrongARM up to SETA and
0.31 ns the set driver, against 0.53, 0.79 and 0.16 ns on the schematic.
The attempts are the four layouts and the buffer change above. The rest
sits in the drawn capacitance of OA, OB, XA, XB and TAIL (10.6 to 16.4 fF
each), which a stronger tail would cut at the cost of the offset budget.
The row was left unmet at 1.93 ns.

**comparator_delay_target met on the compact layout.** The redrawn layout of
section 9 carries 5.7 to 11.4 fF on those nodes. XB2N and XB2P went back
from l=0.3u to l=0.6u, which restores the buffer's delay to 0.41 ns from CKC
to CLKI at tt and 0.59 ns at slow_cold, near the 0.5 ns of section 3. The
extracted comparator then takes 1.13, 1.77 and 0.93 ns at tt, slow_cold and
fast_hot (``signoff sim signoff/nitsar.toml comparator --corner
tt,slow_cold,fast_hot --samples 0 -j 2``). With l=1u the buffer took 0.92 ns
at slow_cold on an early draft of that layout, and the comparator 2.21 ns.

**Threshold followed the previous decisions.** In whole-circuit runs the
comparator decided against residues of up to 0.68 LSB, from D6 to D0. The
comparator_memory bench (tb/comparator_memory.spice) drives it from both
DACs and their drivers, sets the first residue to about +123, -123, +3.7 or
-3.7 LSB, moves group 7 or group 2 as a decision would, and bisects the
second residue in nine runs over 4 LSB. The residue is read where CKC rises,
ahead of any activity in the comparator. On the schematic at tt the
threshold was -0.29 LSB after a decision of 1 on +123 LSB and -0.03 LSB
after one on +3.7 LSB, 0.32 LSB of memory.

The waveforms showed no state left inside the comparator. X, O and the set
nodes are back at their rails within 1 ns of the reset, and a run without
the X reset devices or with TAIL held lower in reset by a leaker changed the
error by less than 0.05 LSB. The cause lies outside the latch. When the tail
turns on, the input pair's channels form and the X nodes fall, which pulls
both top plates down by 10 to 11 mV within 0.3 ns. A decision moves one half
of a group to VSS through an NMOS pull-down on one side and one half to VREF
through a PMOS pull-up on the other, and the bottom plates on the weaker path
follow the kick further. Part of the common-mode kick therefore reaches the
comparator as a differential error while it integrates, +0.25 to +0.33 LSB
after a group 7 step at tt, and its sign follows the DAC state. With the
pull-ups four times wider the error reversed its sign (-0.5 LSB), which
confirmed the path. At tt and slow_cold the pull-ups are the weaker path and
the threshold favours the previous decisions. At fast_hot with 1.08 V the
pull-downs are weaker and it opposes them (+0.27 LSB after group 7).

The bench's baseline, before any change, is given in the following table
(``signoff sim signoff/nitsar.toml comparator_memory --corner X --samples
0``, schematic).

=========================  ==========  =====================================
Corner                     memory_lsb  Threshold after +123 / +3.7 LSB (LSB)
=========================  ==========  =====================================
tt                         0.321       -0.291 / -0.031
slow_cold                  0.286       -0.267 / -0.019 (residue read at CLKI)
fast_hot                   0.078       +0.050 / -0.027 (residue read at CLKI)
fast_hot, 1.08 V           0.284       +0.266 / -0.018
=========================  ==========  =====================================

Eight changes were run through the bench, at three corners unless a figure
is missing, and are given in the following table. The pull-up and pull-down factors scale every driver of
nitsar_drivers. Equal paths can't be kept over the corners by a width ratio,
because the pull-ups are driven from VREF and the pull-downs from DVDD, and
wide drivers would quadruple the load on the logic's outputs. Only the
changes to the comparator's clocking (1, 7 and 8) needed no other block, and
none of them was kept, because of the power given below.

==  ===================================================  =====  =========  ========
#   Change                                               tt     slow_cold  fast_hot
==  ===================================================  =====  =========  ========
1   tail clocked from CKC by two inverters, ahead of     0.096  0.091      0.013
    the reset release by CLKI
2   driver pull-ups 1.4 times wider                      0.035  0.044      0.394
3   pull-ups 2.8, pull-downs 2 times wider               0.028  0.044      0.183
4   pull-ups 3.45, pull-downs 3 times wider              0.099  0.083      0.042
5   pull-ups 4.6, pull-downs 4 times wider               0.082  0.066      0.028
6   pull-ups 5.2, pull-downs 4 times wider               0.050  0.041      0.060
7   change 1, and the delay stage XB2N/XB2P at L = 1.5   0.034  0.029      0.004
    um, which lengthens the tail's lead
8   change 7 with the tail split, 0.5 um on CLKT and     0.111
    1.0 um on CLKI
==  ===================================================  =====  =========  ========

In change 7 the tail turns on 0.075 ns after CKC at tt, and CLKI releases X
and O 0.67 ns after CKC. The kick and its
differential part die out while X and O are still held, and the residue that
the latch resolves is the settled one. Change 7 made the following changes
to nitsar_comparator.

==============  ========================  ==============================  ==========================================
Device          Before                    After                           Reason
==============  ========================  ==============================  ==========================================
XT1N, XT1P      none                      0.3u/0.6u, CKC to CLKT1         tail clock, first inverter
XT2N, XT2P      none                      0.5u/1u, CLKT1 to CLKT          tail clock, drives the tail alone
XM0             gate on CLKI              gate on CLKT                    tail turns on ahead of the reset release
XB2N, XB2P      0.15u/1.0u, 0.6u/1.0u     0.15u/1.5u, 0.6u/1.5u           longer lead of the tail over CLKI
XB4N, XB4P      drives tail and resets    drives the four resets only     unchanged sizes
XW15, XW16      none                      0.5 fF on CLKT1, 1 fF on CLKT   estimated wire loads of the new nets
==============  ========================  ==============================  ==========================================

With change 7 the comparator's delay on the schematic was 1.03, 1.49 and
0.91 ns at tt, slow_cold and fast_hot (``signoff sim signoff/nitsar.toml
comparator``), against 1.05, 1.58 and 0.90 ns without it, because X is
already low when the reset is released. At fast_hot with 1.08 V memory_lsb
was 0.026 LSB, against 0.284 without it.

**Tail lead not kept.** During its lead the tail draws its full current
through the four reset devices. The power bench at tt (``signoff sim
signoff/nitsar.toml power --corner tt``, switch extracted, the rest
schematic) gave 47.6 uW of analog power with change 7, against 34.7 uW
without it. With the routed logic's 159.8 uW the total is 207.4 uW, over the
specification's 200 uW at tt. A tail split into 0.5 um on CLKT and 1.0 um on
CLKI (change 8) drew 41.1 uW but gave 0.111 LSB at tt, so that lead needs the
full tail current, and it costs 6.4 to 12.9 uW that the power row can't
hold. The whole-circuit runs also took longer with change 7, 828, 865 and
981 CPU-seconds for levels at tt, slow_cold and fast_hot against 504 and 534
without it at tt and slow_cold. The change was therefore taken out again,
and the comparator's tail is clocked by CLKI, as on the drawn comparator.

**Memory of the drawn comparator.** With the extracted comparator and DAC
(drivers, decoupling and kit cells schematic), the bench gives the
thresholds in the following table (``signoff sim signoff/nitsar.toml
comparator_memory --corner tt,slow_cold,fast_hot --samples 0 -j 2``). The
shift is half the difference between the thresholds after a positive and a
negative first residue, and is negative where the threshold favours the
previous decision.

=========  ==========  ================  ================  ===========  ===========
Corner     memory_lsb  After +/-123 LSB  After +/-3.7 LSB  Large shift  Small shift
=========  ==========  ================  ================  ===========  ===========
tt         0.178       -0.252 / +0.050   -0.098 / -0.075   -0.151       -0.012
slow_cold  0.178       -0.178 / +0.062   -0.001 / -0.094   -0.120       +0.047
fast_hot   0.035       -0.164 / -0.181   -0.162 / -0.146   +0.008       -0.008
=========  ==========  ================  ================  ===========  ===========

memory_lsb is unmet at tt and slow_cold at 0.178 LSB, and the model carries
the shift instead (section 6).

6. Behavioural model
====================

**Levels run held to 0.2 ns steps.** With no maximum step, ngspice limits
every step to the 0.2 ns print step, and that set most of the levels CPU
time. A maximum of 1 ns gave the same codes and fit at tt and took the
whole-circuit run from 643 to 527 CPU-seconds (switch extracted).

**Comparator noise read from a triode point.** A ``.noise`` run of the whole
comparator with its clock high sits at a DC point where the X nodes are at
27 mV, which gave about 95 nV/rtHz with no meaning. The noise estimate now
takes the input pair and tail from the simulated netlist with their drains
held 0.175 V below AVDD, and integrates the input-referred density over the
integration time measured in the front-end run, as sigma = S / sqrt(2 T).

**Initial condition ignored.** ``.ic`` on ``xcomp.cmp`` had no effect because
CMP is a port of the comparator. The front-end deck sets the top-level net.

**Front-end run too slow for the levels bench.** The deck ran CLK before the
first conversion and used a 50 ps step, which took the model's block runs to
164 CPU-seconds. CLK now starts at R1 and the step is 0.2 ns, which gives
92 CPU-seconds with the same figures.

**Levels run hung in a folder with capitals.** The levels command first
gave d_cosim the absolute path of its copy of the logic. ngspice lowers the
case of sim_args, so in a clone under a temporary folder with capitals Icarus
found no file, the logic had no ports, and the run did not end within
signoff's time-out. The deck now names the copy relative to the run folder.

**Comparator fault too small for the model.** The comparator's input pair
drawn at a sixteenth of its width raised the noise estimate from 0.30 to
0.79 mV at tt, which the model turns into 53.1 dBFS. That passes the 49 dBFS
row, so the planted circuit fault is a narrow driver pull-up. It was first
the group 7 B half at 0.5u. With the model's comparator memory run, that
fault left the group 7 step so far from settled that the memory search never
bracketed the threshold, and the model bench stopped with an error, which is
no catch. The fault is now the group 6 B-half pull-up at 0.5u in place of 8u
(tests/faults/driver_group6_pullup_narrow.patch), which the memory run does
not move, and the model gives 32.9, 32.4 and 39.5 dBFS at tt, slow_cold and
fast_hot (``signoff sim signoff/nitsar.toml model`` on a patched copy).

**Model agreement at its limit.** The model's codes differ from the
transistors' by exactly 1 LSB at every corner. A whole-circuit run at tt
that saved the top plates showed that their residues fit the model's gain
(1.0272 against 1.0271) within 0.07 LSB from the third decision on, but the
comparator decided against residues of up to 0.43 LSB at D1 and D0 in 7 of
16 conversions. The top-plate difference still moves by up to 0.75 LSB
within 0.2 ns of the comparator's internal edge. The model has no term for
this, and it is the first thing to add if the agreement grows.

**Agreement counted by codes alone.** A level near a code transition flips
on any residual of the model, so equal codes say little. The levels bench
now also takes the model's unquantised level, its code plus its place
between the model's two transitions around the input, found by bisection on
the model without noise (model.nitsar_model.level). A level counts as a miss
(levels.model_misses) only where the transistor code differs from the
model's and the level lies more than 0.2 LSB from that code's interval.
codes.csv in the run folder gives each level and its distance.

**Two-level gain against the sixteen-level fit.** At fast_hot with 1.08 V
(``signoff sim signoff/nitsar.toml levels --corner fast_hot --at vdd=1.08
--samples 0``, switch extracted, the rest schematic) the model's gain from
its front-end run was 1.0293 (2.93%), while the best fit of the transistor
codes gave 2.75%, and four levels were one code apart. The front-end fit
itself was sound. Its residues fit one input gain, offset and DAC gain within
0.003 LSB, and a second sampling period ahead of the conversion gave the same
gain (1.0292), so neither a nonlinear top plate nor the first sample after
start-up was the cause. The front-end run reads residues, while the codes
also carry the comparator's threshold, and that threshold followed the DAC
state (section 5). At fast_hot with 1.08 V it opposed the previous decisions
by 0.27 LSB after a group 7 step, and the further the input from mid-scale,
the more units sit on unequal paths, so the codes were drawn toward
mid-scale like a smaller gain. With the comparator's tail ahead of its reset
release, the same run gives a best-fit gain error of 2.90% against the
model's 2.93%. One level (+0.659 V) still differs by a code, with the
model's level 0.010 LSB above the transition, and no level is a miss. The
front-end run and the model needed no other change. Only the integration
time of the noise estimate now starts at the tail clock (CLKT), since the
tail no longer turns on with CLKI.

The figures of the two runs are given in the following table.

=====================================  ===========  ===========
Figure, fast_hot at 1.08 V             Before       After
=====================================  ===========  ===========
levels.gain_error_pct                  2.748        2.898
model gain from the front-end run      1.02926      1.02925
levels.model_error_lsb                 1            1
levels.model_misses                    2            0
levels.max_error_lsb                   0.554        0.487
=====================================  ===========  ===========

The misses of the run before the change were counted afterwards from its
codes.csv with measure.levels.model_misses, at -0.760 V (0.243 LSB) and
+0.456 V (0.260 LSB).

With the change, the levels figures at each corner are given in the
following table (switch extracted, the rest schematic). The whole-circuit
runs are those of ``signoff sim signoff/nitsar.toml levels --corner X
--samples 0``. The model's residues are now read where the tail clock
rises, which was settled after those runs, so every model figure in the
table was computed again by model.parameters and measure.levels from the
frontend.txt and levels.txt that the runs left. The fast_hot run itself
stopped with an error after its simulations, because its front-end deck
was edited while it ran.

=================  ==========  ==========  ==========  ===============  ============
Corner             Gain error  Model gain  Max error   model_error_lsb  model_misses
=================  ==========  ==========  ==========  ===============  ============
tt                 2.680%      1.02714     0.494 LSB   0                0
slow_cold          2.566%      1.02539     0.424 LSB   0                0
fast_hot           2.957%      1.02933     0.473 LSB   0                0
fast_hot, 1.08 V   2.898%      1.02925     0.487 LSB   1                0
=================  ==========  ==========  ==========  ===============  ============

Read where CLKI rises, as before, a large residue carried the channel charge
of one input device, and the model bench's front-end fit was 0.5 to 0.7 LSB
off with a Cp/Ct of 4.3 to 5.2%. Read where the tail clock rises, the model
bench (``signoff sim signoff/nitsar.toml model --corner X --samples 0``)
fits within 0.011 LSB and gives a Cp/Ct of 3.15, 2.94 and 3.39% and an SNDR
of 55.3, 55.3 and 55.2 dBFS at tt, slow_cold and fast_hot.

**Threshold shift after a decision.** With the tail lead taken out
(section 5), the tail turns on with CLKI again, and the model's residues and
the integration time of the noise estimate are read where CLKI rises. The
comparator's threshold still follows the DAC state by up to 0.15 LSB on the
extracted comparator, and the model now carries it. Every decision leaves its
group's units on a pull-down on one side and on a pull-up on the other, so
model.nitsar_model.convert places the threshold of each decision at a fixed
part plus comparator_memory times the signed sum of the earlier steps,
counted in group 7 steps of 128 LSB. A decision on the group 7 step alone
then gives the shift that comparator_memory measures after a large residue,
and the group 2 step a thirty-second of it. Inside the model bench and the
levels bench, model.parameters runs the comparator_memory deck at the same
corner with the two large-residue searches only and eight bisection steps
over the bench's 4 LSB, which resolves each threshold to 0.016 LSB in 16
runs. The shift is half the difference between the two thresholds, and the
fixed part their mean. At tt this gave -0.151 and -0.097 LSB, against -0.151
and -0.101 LSB from the whole bench. A span of 2 LSB missed the threshold at
fast_hot, where the second residue sits 0.9 LSB above the deck's rlsb.

The bench's thresholds after a small residue (section 5) lie within 0.03 LSB
of the model's at tt and fast_hot and within 0.06 LSB at slow_cold. A shift
signed with the previous decision alone and weighted by its step, in place
of the sum of the earlier steps, left a level one code apart at tt and at
slow_cold.

The levels figures with the term are given in the following table (``signoff
sim signoff/nitsar.toml levels --corner tt,slow_cold --samples 0 -j 2`` and
``--corner fast_hot``, switch, DAC and comparator extracted, the rest
schematic). The figures without the term were computed by model.parameters,
model.nitsar_model and measure.levels from the frontend.txt, memory.txt and
levels.txt that the same runs left, with comparator_memory and
comparator_offset at zero. The tt and slow_cold runs were made with the
2 LSB span. The eight-step run, made alone on the same header and cell
netlist, gave the same shift and fixed part within 0.001 LSB and the same
model figures.

=========  ==========  ==========  =========  ===============  ===============  ==============  ==========
Corner     Gain error  Model gain  Max error  model_error_lsb  model_misses     Miss distance   Levels CPU
=========  ==========  ==========  =========  ===============  ===============  ==============  ==========
tt         3.165%      1.03021     0.476 LSB  0 (1 without)    0 (1 without)    0 (0.371)       1052 s
slow_cold  2.898%      1.02770     0.484 LSB  0 (1 without)    0 (0 without)    0 (0.103)       1076 s
fast_hot   3.387%      1.03323     0.575 LSB  1 (1 without)    0 (0 without)    0.066 (0.134)   1031 s
=========  ==========  ==========  =========  ===============  ===============  ==============  ==========

The miss distance is levels.model_miss_distance_lsb, the largest distance
of a model level from its transistor code, in LSB. Without the term, the
level at +0.760 V missed at tt, with the model's level 0.371 LSB below the
transistor code. At fast_hot the term left three levels one code apart
(-0.760, +0.051 and -0.355 V), each with the model's level 0.050 to 0.066
LSB above its transition, against five levels up to 0.134 LSB from theirs
without it. The model's shift and fixed part were -0.151 and -0.097 LSB at
tt, -0.124 and -0.058 LSB at slow_cold and +0.008 and -0.169 LSB at fast_hot.
Either part alone left a level one code apart at tt. The whole-circuit runs
took 962, 971 and 909 CPU-seconds at tt, slow_cold and fast_hot, and the
model's block runs the rest of the levels CPU time.

The model bench (``signoff sim signoff/nitsar.toml model --corner tt
--samples 0``, switch, DAC and comparator extracted) gives an SNDR of 55.37
dBFS and an SFDR of 72.6 dBc at tt, against 55.42 dBFS and 75.3 dBc with the
term at zero (computed from the same run's files), a Cp/Ct of 3.42% and a
front-end fit within 0.019 LSB. Its block runs took 213 CPU-seconds.
At slow_cold (``--corner slow_cold,fast_hot``, made with the 2 LSB span)
and fast_hot (``--corner fast_hot``) it gives 55.38 and 55.14 dBFS, against
55.31 and 55.25 dBFS with the term at zero, and a Cp/Ct of 3.14 and 3.75%.
cp_ct is therefore missed at fast_hot on the extracted DAC and comparator
(3.5% at most). The memory term does not enter that figure.

7. Logic clocking and flow
==========================

**Logic drew 595 uW.** All 55 registers of the first logic were clocked at
120 MHz, which gave 403 uW of register power and 127 uW of clock tree in the
routed netlist's report. Every register now sits behind a kit clock gate
(sg13g2_lgcp_1), or behind a NAND of a gated clock for the nine decision
steps, and is clocked only on the edges where it changes. The report gives
159.8 uW. Five other arrangements were routed on the way, and none came
lower with positive slack.

**Delay buffers in front of the CKC gate.** The tree builder balances the
short branch to the CKC clock gate against the deeper gated registers with
11 buf_2 cells in series, about 42 uW. Without that balancing
(``-no_insertion_delay``) the logic reads 122 uW, but the DP setup slack at
the slow corner becomes -0.099 ns, because the SDC's port budgets count from
the mean clock arrival. This is left as it is.

**Flop clock energy counted twice.** OpenSTA adds the kit flops'
unconditional CLK internal-power group to the conditional ones at full
weight, so each flop clocked every cycle read 7.5 uW where a library copy
without that group gave 3.7 uW. The report is used as it is, so the logic
power figure is pessimistic.

**CMP setup slack of 28 ps.** The first logic decoded the step on the CMP
path (nor2b, nand4, o21ai), and the kit has one size of nand4 and o21ai. In
the clock-gated logic CMP passes through the input buffer and one buffer,
with one inverter to the zero registers, and the slack is 0.305 ns at the
slow corner.

**Step registers cleared at R10 raced the result.** Clearing the decision
registers at R10 raced DOUT's load on the same edge in the zero-delay
netlist simulation. A register ``converting`` clears them at R11 instead.

**Power with the wrong activity.** With the step NANDs gated straight from
the CLK tree, OpenSTA gave the registers of three steps full clock activity
in place of the VCD's. The NANDs are now fed from a gated clock, whose nets
all take their activity from the VCD.

**SDC lost after the clock tree.** The flow unsets SDC_FILE before
POST_CTS_TCL, so flow/post_cts.tcl sources the SDC through the project's own
NITSAR_SDC. The platform also takes ABC's clock period from the first
``-period`` in the SDC, so create_clock keeps its period as a literal.

**Tracks off the cell grid.** The platform's track pitches miss the cell
grid, so flow/tracks.tcl sets 0.48 um in x and 0.42 um in y on Metal1 to
Metal5, and flow/fastroute.tcl a layer adjustment of 0.3.

**Driver inputs loaded at 28 fF.** With the drivers of groups 3 to 7 twice
as wide for the drawn array, a group 7 driver takes 33 fC for a 1.2 V input
step at tt, about 28 fF. That load on every DP and DN port put the logic at
166.7 uW. Each port now carries its own driver's load with 2 fF of wire,
4 to 30 fF, and ``signoff sim signoff/nitsar.toml flow`` gives 153.2 uW,
with setup and hold slack of 0.234 and 0.251 ns at the slow corner and
0.621 and 0.096 ns at the fast one.

8. DAC layout
=============

layout/nitsar_dac.py draws one side of the array, and both sides are
instances of it. The 256 units sit on a 16 by 16 grid at a pitch of 8.0 um
by 4.0 um inside a ring of 68 dummy units whose plates are both on VSS. Each
half of groups 6 and 7 takes whole columns in pairs mirrored through the
array centre, group 7 at the edges and group 6 inside it. Each half of group
5 takes the upper half of one column and the lower half of the mirrored
column. The two middle columns hold groups 1 to 4, L0 and the fixed dummy,
with L0, the dummy and group 1 in the four centre cells. Every half of
groups 2 to 7 is point-symmetric about the array centre, so its centroid is
the centre and a linear gradient cancels. L0, the dummy and each half of
group 1 lie half a pitch from the centre in each direction.

The bottom net of each cell is given in the following table, by column
(counted from 0 on the left) and by row (counted from 0 at the bottom).

.. list-table::
   :header-rows: 1

   * - Columns
     - Rows 0 to 7
     - Rows 8 to 15
   * - 0, 1, 14, 15
     - B13
     - B13
   * - 2, 3, 12, 13
     - B14
     - B14
   * - 4, 11
     - B11
     - B11
   * - 5, 10
     - B12
     - B12
   * - 6
     - B10
     - B9
   * - 9
     - B9
     - B10
   * - 7
     - B8 (rows 0 to 3), B6 (4, 5), B4, B2
     - B0, B3, B7 (10 to 13), B5 (14, 15)
   * - 8
     - B5 (0, 1), B7 (2 to 5), B3, VSS
     - B1, B4, B6 (10, 11), B8 (12 to 15)

TOP runs on TopMetal1 as one strap over each column of units. The straps
join over the top half of the top row, and one exit runs up between two
dummies to the TOP pin on the switch edge. The join adds about 0.4 fF to
every unit of the top row, which holds 8, 4, 2, 1 and 1 units of groups 7 to
3, in binary proportion. Each unit's Metal5 bottom plate is widened to a
tile of the whole pitch, so the strap above a unit couples to that unit's
own bottom plate. Tiles of one net merge into one plate. Where tiles of two
nets meet side by side, each stands back by a further 0.2 um, for a gap of
0.64 um. Gaps under a strap stay at the minimum of 0.24 um. Each plate drops
through one via stack at its lowest unit to a Metal2 track of its own under
the column, clear of the strap. The tracks end on Metal3 buses below the
array, with one Metal4 pin for each of B0 to B14 on the driver edge. In the
middle columns long and short tracks alternate outwards from the strap. No
bottom-plate route runs under TOP wiring. A substrate tie ring surrounds the
cell.

The extracted capacitance of each net is given in the following table. It
comes from ``signoff extract signoff/nitsar_dac.toml nitsar_dac`` (Magic,
capacitance only), with the C elements of build/extracted/nitsar_dac.spice
summed for each net. For TOP the coupling to all bottom nets is given. The
last column gives the same coupling in the previous layout, in which each
half was dispersed over the array unit by unit, from the same command.

.. list-table::
   :header-rows: 1

   * - Net
     - Total, fF
     - To VSS, fF
     - To TOP, fF
     - To other bottom nets, fF
     - Previous, fF
   * - TOP
     - 157.9
     - 19.5
     - \-
     - 138.4
     - 134.4
   * - B13, B14 (group 7)
     - 86.7, 92.1
     - 32.5, 29.2
     - 34.2, 35.5
     - 20.0, 27.3
     - 219.9, 227.9
   * - B11, B12 (group 6)
     - 57.1, 58.3
     - 13.4, 13.2
     - 17.4, 17.4
     - 26.4, 27.8
     - 228.2, 220.6
   * - B9, B10 (group 5)
     - 36.8, 37.6
     - 9.9, 9.6
     - 8.7, 8.7
     - 18.2, 19.4
     - 122.7, 127.4
   * - B7, B8 (group 4)
     - 31.5, 28.2
     - 4.3, 6.0
     - 4.0, 4.7
     - 23.2, 17.5
     - 80.9, 86.5
   * - B5, B6 (group 3)
     - 24.2, 27.5
     - 5.9, 3.8
     - 2.6, 2.0
     - 15.6, 21.7
     - 40.7, 42.5
   * - B3, B4 (group 2)
     - 27.6, 26.6
     - 4.8, 3.5
     - 1.0, 1.0
     - 21.8, 22.1
     - 23.0, 28.6
   * - B1, B2 (group 1)
     - 19.6, 16.8
     - 7.7, 2.5
     - 0.5, 0.5
     - 11.4, 13.8
     - 15.1, 16.7
   * - B0 (L0)
     - 19.6
     - 4.6
     - 0.5
     - 14.5
     - 14.7

Summed over the bottom nets, the coupling between bottom nets is 301 fF
against 1495 fF before, which is 151 fF of capacitors between two bottom
nets against 748 fF. TOP to VSS is 19.5 fF against 20.2 fF. TOP couples
0.54 fF a unit to each of groups 4 to 7, 0.58 fF to group 3 and 0.48 fF to
groups 1 and 2 and to L0.

The dac_weights bench steps both extracted sides with kit capacitors of
17 fF and 25 fF on each top plate for the comparator and the off switch
pair, and measure/dac_weights.py reads the settled top plates. Each step
error is taken against the step's share of the array's own full scale. The
carry error compares the D8 step with the sum of all lower steps, the L0
step included, in LSB of the array's own full scale (the sum of all steps
over 255), ideally 1 LSB apart. Both figures give the worse of the two
codes with its sign. The results of one ``signoff run
signoff/nitsar_dac.toml`` (SIGNOFF PASS, extracted array) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - dac_weights, LSB (at most 0.25)
     - 0.028
     - 0.026
     - 0.031
   * - dac_carry, LSB (within 0.25)
     - 0.055
     - 0.051
     - 0.061
   * - Gain of the steps
     - 0.9738
     - 0.9743
     - 0.9732
   * - Cp/Ct with those loads, %
     - 2.69
     - 2.63
     - 2.76

In eight mismatch samples at tt the worst step error is 0.033 to 0.056 LSB
(at most 0.5) and the carry error 0.019 to 0.115 LSB (within 0.5).

The whole-circuit figures below were run with the switch, the comparator
and this array extracted, and the drivers, decap and logic cells on the
schematic. ``signoff sim signoff/nitsar.toml power --corner tt --samples 0``
gives avdd_power_uw 25.7 and vref_power_uw 17.9, against 25.7 and 26.1 with
the previous layout, so the analog power is 43.6 uW. ``signoff sim
signoff/nitsar.toml dac_settling --corner slow_cold,tt,fast_hot --samples 0
-j 2`` gives 0.018, 0.013 and 0.011 LSB (at most 0.25), against 0.033,
0.022 and 0.018 LSB with the previous layout. ``signoff sim
signoff/nitsar.toml model --corner fast_hot --samples 0`` gives a DAC gain
of 0.9631, a Cp/Ct of 3.83%, against 0.9626 and 3.89% with the previous
array and the same extracted comparator. With the schematic comparator the
previous array gave 0.9666 (3.46%), so the front end's rise over the 3.5%
budget at fast_hot comes from the drawn comparator, not from the array.

**Bottom plates coupled to each other.** The previous layout dispersed each
half over the array unit by unit, so full-pitch tiles of different nets
stood side by side at the minimum space. The 748 fF between bottom nets was
charged from VREF whenever one net of a pair moved and the other did not,
and the power bench at tt gave a VREF power of 26.1 uW against 14.4 uW with
the schematic DAC. The halves now take whole columns and half columns.

**TOP to VSS with wider gaps.** With every unit's tile drawn apart, gaps
widened away from the strap raised TOP to VSS, because Magic takes the
strap's fringe to the substrate through any gap in the Metal5 within its
halo. Extra setbacks of 0, 0.1, 0.2, 0.4 and 0.8 um each side gave 20.4,
21.1, 21.8, 23.1 and 25.7 fF to VSS, with 286, 227, 203, 182 and 164 fF of
capacitors between two bottom nets (``signoff extract signoff/nitsar_dac.toml
nitsar_dac``, variants of the script that were not kept). Tiles of one net
now merge, which closes the gaps under the straps within a plate. With the
present tracks, setbacks of 0, 0.2 and 0.3 um give 18.1, 19.5 and 20.2 fF to
VSS and 237, 151 and 137 fF between bottom nets. The setback of 0.2 um is
kept to leave room in the top-plate budget.

**Tracks side by side in the middle columns.** With a via stack under every
unit, tracks that ran up to each net's topmost unit and a track pitch of
0.5 um, B5 to B7, B6 to B8 and B4 to B6 coupled 18 to 19 fF each. Each plate
now drops once at its lowest unit, long and short tracks alternate, and the
tracks spread out to 3.3 um from the column centre. The largest couplings
in the middle columns are then 9.6 fF (B3 to B4) and 7.5 fF (B6 to B7).

**Top-plate wiring of 56 fF to VSS.** The first layout kept each bottom plate
at the PCell's 3.5 um, routed the bottom plates on Metal4 in 4 um channels
between the columns, and took each strap through the dummy row into a
TopMetal1 bus above it. Magic gave 56 fF from TOP to VSS, which would have
taken the front end's Cp/Ct over 3.5% at fast_hot. Magic keeps most of a
TopMetal1 edge's fringe on the substrate even over Metal5, and only a
neighbouring TopMetal1 edge within its 8 um halo takes it away. A single 1.64
um strap 100 um long gave 8.5 fF to the substrate alone and 6.1 fF over a
7.26 um Metal5 plate, and the array at a column pitch of 10 um gave 58 fF.
The bottom plates became full-pitch tiles, the column pitch stays at 8 um so
that the straps shield each other, and the straps join over the top row
instead of in a bus beyond the dummies, which gave 20 fF.

**Join over the top row.** A TopMetal1 join over a row adds about 0.4 fF of
coupling to the bottom plate of every unit in that row. With the top row all
of group 7, that is about 0.4 LSB of weight error. The top row holds the
groups in binary proportion, so each group gains its share.

**Bottom plates too heavy for the drivers.** With Metal4 tracks at a pitch of
0.48 um under the tiles of the previous layout, B7 carried 145 fF of wiring
against 66 fF of units, and dac_settling gave 0.207 LSB at tt (``signoff sim
signoff/nitsar.toml dac_settling --corner tt --samples 0``, extracted DAC)
against 0.014 LSB on the schematic. Metal2 tracks at a pitch of 0.6 um gave
0.057 LSB at tt and 2.03 LSB at slow_cold. Tracks spread over the width
under each column and buses at a pitch of 1 um gave 0.033 LSB at tt, 1.03
LSB at slow_cold and 0.023 LSB at fast_hot. That wiring was 0.6 to 1.5 times
the units' own capacitance on groups 4 to 7 (94 fF on B7, 147 fF on B9,
277 fF on B11, 310 fF on B13), where the drivers had been sized for the
schematic's estimate of 1 fF plus 0.25 fF a unit. Gaps of 1 um between the
tiles away from the straps cut it by 9 to 21% at the cost of 3 to 6 fF more
from TOP to VSS, and tracks alternating between Metal2 and Metal3 cut it by
13%. The drivers of groups 3 to 7 in circuit/nitsar_drivers.spice were made
twice as wide (twice the widths of groups 4 to 7 alone left group 3 at 0.46
LSB), and dac_settling then gave 0.033, 0.022 and 0.018 LSB at slow_cold,
tt and fast_hot with the previous array. The present array carries 32 to
92 fF on those nets.

**Levels run over its CPU ceiling.** The levels run at tt (``signoff sim
signoff/nitsar.toml levels --corner tt --samples 0``, switch and previous DAC
extracted) converts within 0.47 LSB with a gain error of 2.96%, an offset of
0.13 LSB and the model within 1 LSB, but the command took 781 CPU-seconds
(741 in its whole-circuit run), over the 12 CPU-minutes allowed on the drawn
front end and against 8.4 CPU-minutes in the last clean-clone run with the
schematic DAC. Each extracted side holds 324 cap_cmim units, the 68 ring
dummies among them, and 136 capacitors between its nets, as the present
array does. The levels run has not been repeated on the present array.

**Off-grid tracks.** Spreading the tracks gave coordinates off the 5 nm grid.
Track places are rounded to 10 nm.

**Metal4 pads too close.** The via-stack pads of the outermost tracks of two
neighbouring columns were 0.2 um apart against M4.b. The outermost track
sits 3.3 um from its column centre, inside its tile.

**Mismatch of the extracted units.** Magic writes the units with no mm_ok.
The kit's mismatch libraries, which the mismatch samples load, give cap_cmim
mm_ok=1 by default, so the extracted units draw their mismatch. The run's
netlist holds the units without mm_ok, and the eight samples give step
errors from 0.033 to 0.056 LSB against 0.028 LSB at tt without mismatch.

**Bench without a supply.** The sign-off refused dac_weights because the deck
never uses vdd, which the corners set. The array has no supply, and the row
says so in its reason.

9. Comparator layout
====================

layout/nitsar_comparator.py draws the comparator in three rows with
horizontal Metal3 tracks in four channels, C0 below the input row, C1 above
it, C2 between the NMOS and PMOS rows and C3 above the PMOS row. The input
pair is one row of eighteen fingers of 2.5 um, eight two-finger units
ABBAABBA with the drains inside and one dummy finger at each end, whose gate
is on VSS and whose sides are both on TAIL. XA and XB then have four drains
each. INP and INN run in C0 only, and the dummy gates go down to the tie ring
on Metal1, so no VSS track runs beside the inputs. TAIL, XA and XB run in C1.
The tail XM0 sits in the middle of the NMOS row, turned over so that TAIL
stays in C1 and its gate comes up into C2. The cross pair is drawn as two
columns beside it, XM3 under XM5 and XM4 under XM6, each pair of devices on
one poly gate across C2, and the reset devices follow in the PMOS row. The
first inverters of the latch and the clock buffer stand in columns on the
left, the latch drivers and keepers on the right. CMP and CMP_B cross the
core in C3, away from the supplies. The NMOS sources of the columns go down
to a Metal1 bus on each side that ends on the substrate tie ring around the
cell. Every port is labelled on metal in the top cell.

Each track runs from its first tap to its last, and no track is drawn as a
shield. The X and O nets are mirrored about the centre line. OA and OB each
run from their own latch inverter to the gate of the opposite column, so
they overlap only over the middle 2.4 um. In C2 each O track lies next to
the other and to one X track of its own side, and XA and XB have a second
track each so that both O tracks see the same neighbours. The two TAIL
tracks of C1 do the same for XA and XB. Metal4 feeds join the tracks of XA,
XB, CLKI, CMP and CMP_B across channels.

The schematic says what is drawn. Each input device is four instances of
w=5u ng=2 a side with the two dummies, which LVS matches after it merges
the fingers and drops the shorted dummies. XM0, XM3 to XM6, XB4N and XB4P
carry ng=2 as drawn, and XB2N and XB2P have l=0.6u (section 5).

The figures below are from the extracted comparator. The delays come from
``signoff sim signoff/nitsar.toml comparator --corner tt,slow_cold,fast_hot
--samples 0 -j 2`` (comparator and DAC extracted), the stage delays from a
copy of that run's deck with measurements of CLKI and SETA added, and the
node figures from measure/node_balance.py on the run's netlist. They count
every extracted capacitor on the node, the one between the pair included.
The last two rows come from ``signoff run signoff/nitsar_comparator.toml``
(SIGNOFF PASS, with comparator_delay of 1.13, 1.77 and 0.93 ns).

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - comparator_delay, ns (at most 2, project 1.8)
     - 1.13
     - 1.77
     - 0.93
   * - CKC to CLKI, ns
     - 0.41
     - 0.59
     - 0.33
   * - CLKI to SETA at +2 mV, ns
     - 0.56
     - 0.93
     - 0.47
   * - XA and XB, fF
     - 8.40, 8.39
     -
     -
   * - OA and OB, fF
     - 5.67, 5.71
     -
     -
   * - TAIL, fF
     - 11.43
     -
     -
   * - INP and INN, fF
     - 3.69, 3.08
     -
     -
   * - Area, um2
     - 1239.7
     -
     -
   * - Wiring capacitance, fF
     - 66.2
     -
     -

The cell is 42.7 x 29.1 um, against 51.4 x 36.8 um (1888 um2, 109.8 fF of
wiring) for the first layout. The tie ring follows the last column on each
side, so the buffer side is 3.2 um wider than the latch side. Of the slow_cold delay, 0.59 ns is the clock
buffer, 0.93 ns the StrongARM up to SETA and 0.25 ns the set driver, against
0.52, 1.10 and 0.31 ns on the first layout. XA to XB differs by 0.008 fF and
OA to OB by -0.046 fF. Spacing the C1 tracks 0.9 um apart in place of
0.3 um took the coupling between XA and TAIL only from 4.66 to 3.85 fF, so
most of it lies in the input row itself. INP carries 0.6 fF more than INN,
mostly to VSS (2.26 against 1.53 fF). Its track is the further one from the
row, and its stubs cross the INN track. The offset of the drawn comparator
was not measured.

**Top-plate capacitance.** The model bench (``signoff sim signoff/nitsar.toml
model --corner tt,fast_hot --samples 0 -j 2``, switch, DAC and comparator
extracted) gives the figures below, with Cp/Ct taken as 1/dac_gain - 1. The
columns for the schematic comparator come from the same command on a copy
of signoff/nitsar.toml without the comparator's layout key, in the same
work tree.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - fast_hot
     - tt, schematic comparator
     - fast_hot, schematic comparator
   * - dac_gain
     - 0.96696
     - 0.96389
     - 0.96826
     - 0.96530
   * - top_cap_ff
     - 2335.6
     - 2132.5
     - 2332.6
     - 2129.5
   * - Cp/Ct, % (at most 3.5)
     - 3.42
     - 3.75
     - 3.28
     - 3.60

The drawn comparator adds 0.14% at tt and 0.15% at fast_hot to Cp/Ct,
against about 0.4% for the first layout. The budget of 3.5% is met at tt and
missed at fast_hot by 0.25%. It is missed there by 0.10% with the schematic
comparator too, so the miss does not come from the drawn wiring alone. Note
that section 8 gives 3.46% at fast_hot with the schematic comparator, from
an earlier run, and the cause of the difference was not looked into. The
comparator noise estimate is 267 uV at tt and 352 uV at fast_hot, against
293 and 379 uV with the schematic comparator, and sndr_dbfs is 55.42 and
55.25.

**Wrong decision at +2 mV.** The first extraction put 1.66 fF between CLKI
and OA against 0.37 fF to OB, because the OA track ran beside the CLKI track
in the top channel. OB fell first for +2 mV and comparator_delay found no
rising CMP at tt. Each X and O track was then given a twin of equal length
and equal neighbours, and shield tracks ran beside the X and O tracks and
the inputs, which gave 0.04 fF between XA and XB and 0.002 fF between OA and
OB.

**Shields and crossings slowed the decision.** That layout took 2.65 ns at
slow_cold. The buffer and latch nets each ran through all three channels on
Metal4 feeds up to 17 um long. The inverters beside the core then shared a
poly gate across the middle channel and kept their nets in it (2.48 ns).
SETA then crossed the core at 8.7 fF from a 0.5u pull-up, so the latch was
split and CMP, driven by 1u devices, crosses instead. OA and OB had 2 fF of
coupling to each other and 3.5 fF to AVDD, so they and CMP and CMP_B were
given an empty slot from each other and from their shields (1.99 ns with XB2
at l=0.4u).

**Via2 and Metal2 space at the O stubs.** The drains of XM3 and XM5 met
their track 0.26 um apart. XM5 to XM10 were placed 0.75 um further out.

**Via2 width at the clock buffer.** The long-channel PCells of the two kinds
place their strips 0.06 um apart, so two Via2 overlapped. Each PMOS of a
column is moved so that its drain lies over the NMOS drain.

**First layout mostly empty.** Its tracks ran nearly the whole width of the
cell whatever the span of their taps, and the nets ran through three
channels with shield tracks beside them. XA, XB, OA, OB and TAIL carried
10.6 to 16.4 fF each, INP and INN 5.5 and 5.3 fF, and comparator_delay_target
was missed at 1.93 ns at slow_cold. The redrawn layout runs each track from
its first tap to its last, draws no shield, keeps the cross pair's drains
and gates in C2 as two columns and the X nets in C1 and C2 only.

**Metal2 of the tail met the X stubs.** The first compact draft took the
stubs of XM0's TAIL strips down to both TAIL tracks, with their centres
0.07 um from those of the XA stubs of the input row's middle units. XM0 now reaches the upper TAIL track
only, and the stubs of the row's two end strips join the two tracks.

**NW.f at the tie ring.** With the ring 1.5 um beyond the end well taps, the
NWell came 0.19 um from the ring's P+ tap. The ring now sits 1.6 um out.

**Twins drawn twice as long.** OA and OB are mirror images, but the script
first gave every pair of twins the union of their spans, so each O track ran
across both sides. Twins are now widened only where they are not mirror
images (INP and INN).

**Delay of 2.21 ns at slow_cold on the first compact draft**, with XB2 back
at l=1u (0.92 ns from CKC to CLKI, 0.99 ns from CLKI to SETA, 0.29 ns from
SETA to CMP). The steps that followed, each checked with ``signoff sim
signoff/nitsar.toml comparator --corner slow_cold --samples 0``, are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Change
     - Rise, ns
     - Fall, ns
   * - TAIL, XA and XB tracks of C1 two slots apart, VSS of the column NMOS
       on a Metal1 bus to the ring, CMP and CMP_B in C3 (XB2 at l=1u)
     - 2.12
     - 2.05
   * - CLKI, CMP and CMP_B landings moved into the free ends of C2, AVDD one
       slot nearer the NMOS row
     - 2.17
     - 1.98
   * - XB2 at l=0.6u
     - 1.91
     - 1.72
   * - AVDD next to the X track, reset devices swapped, C2 narrowed, SETA
       and CMP moved away from AVDD
     - 1.85
     - 1.69
   * - CLKI landing beside both O tracks
     - 1.80
     - 1.73
   * - Long-channel gates narrowed to 0.2 um across C2, C2 margins cut
     - 1.77
     - 1.70

**Clock edge kicked OA alone.** With the CLKI feed to XM0's gate landing on
one short track in the middle of C2, beside the OA track, the extraction put
0.167 fF between CLKI and OA against 0.081 fF to OB, which no node total
showed. The rising clock then slowed every decision of +2 mV, and the rise
at slow_cold took 1.85 ns against 1.69 ns for the fall. The feed now lands
on two short tracks, one beside each O track (0.168 and 0.166 fF, 1.80 and
1.73 ns).

**X tracks on one side of the O tracks.** A single C2 track for each X net,
XA below OA and XB above OB, gave XA 8.14 fF and XB 8.82 fF. The second X
track was kept.

**Gates joined on Metal2.** Each column device's gate contacted beside its
own row and joined on Metal2 across C2 left OA at 6.05 fF against 6.03 fF
with the poly, since the Metal2 then ran beside the column's other stubs,
and it broke M1.b in 17 places. The shared poly was kept, narrowed to
0.2 um on the long-channel columns.

**Wiring that sets the delay.** In copies of the slow_cold run with the
extracted capacitors of some nets deleted by hand, outside the project's
benches, the rise at slow_cold fell from 1.91 ns by 0.22 ns without those of
OA and OB, 0.14 ns without the four SET nets, 0.09 ns without XA and XB,
0.07 ns without CMP and CMP_B and 0.02 ns without TAIL.
