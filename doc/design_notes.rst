.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
Nitsar design notes
=====================

Each failure met while building the first cut is kept here with its cause and
fix. Figures come from schematic runs of ``signoff sim`` at the corner named.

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

**The kit's Verilog does not compile in Icarus.** Its cells use ``ifnone``
with edge-sensitive paths. The clock gate therefore runs as the kit's
transistors in circuit/nitsar.spice, and the RTL is split into
nitsar_sar_core (co-simulated) and nitsar_sar, which adds the clock gate for
synthesis.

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

**dac_settling figures.** ngspice can't index a vector inside ``$&``, so each
value is copied to a plain variable first. A vector first set inside a
transient plot was lost at ``destroy all`` and is now defined before the
loop. ``tran 20p`` tripled the CPU time for the same errors within 3e-5 LSB,
so the bench uses a step of 0.1 ns.

3. Sampling switch
==================

The first bootstrap, with the plan's cascoded pull-down of the boosted gate
to VSS, could not hold the device-voltage rule of vdd + 0.05 V during the
edges. The failures met on the way to the present topology follow.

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

4. Comparator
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

Note that longer channels give a lower threshold in sg13_lv: 5u/0.54u drew
about five times the current per unit W/L of 1u/0.13u at 0.6 V.
