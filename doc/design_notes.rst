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

**Levels run over its CPU ceiling.** A transient step of 50 ps capped the
time step, and a run of 16 conversions took 6.7 CPU-minutes. The step is now
0.2 ns, which is also the grid of the written table.

**PWL source rejected.** A continuation line holding only the closing
parenthesis was joined to the last number. The parenthesis now closes the
last line of points.

**dac_settling figures.** ngspice can't index a vector inside ``$&``, so each
value is copied to a plain variable first. A vector first set inside a
transient plot was lost at ``destroy all`` and is now defined before the
loop. ``tran 20p`` tripled the CPU time for the same errors within 3e-5 LSB,
so the bench uses a step of 0.1 ns.
