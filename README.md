<!-- ---------------------------------------------------------------------------
     README.md    Nitsar 9-bit SAR ADC macro
---------------------------------------------------------------------------- -->

# Nitsar

Nitsar is a 9-bit differential SAR ADC hard macro on IHP SG13G2. It converts
at 10 MS/s from one supply of 1.08 to 1.32 V over -40 to 125 C, with sg13_lv
devices only, and digitises the receive-power and laser-bias monitors of an
optical-link transceiver. A bootstrapped switch pair samples the input onto
the top plates of two binary-weighted cap_cmim arrays. Each side of the pair
carries an off dummy device from the opposite input to its own hold node, so
the feedthrough of the off switch cancels in the difference. A StrongARM
comparator compares the top plates, inverter drivers on VREF move the bottom
plates, and a SAR register in SystemVerilog makes nine decisions in nine
cycles of the 120 MHz clock. Every state of the switch pair is set by a level
of the sampling clock. At the sampling edge its gate falls to VSS through a
cascoded pull-down while the boost capacitor's bottom plate is pulled down
from the same level, and in hold the pass device is held off by a clock
level.

```
            AVDD                      VREF ─┬─ nitsar_decap
             │                              │
 VINP ──┬── nitsar_switch ── TOPP ── nitsar_dac (P) ── BP[14:0] ── nitsar_drivers (P) ── DP[14:0] ─┐
 VINN ──┘   (pair, dummies)  TOPN ── nitsar_dac (N) ── BN[14:0] ── nitsar_drivers (N) ── DN[14:0] ─┤
             │                 │                                                                 │
 CK_SAMPLE ──┘          nitsar_comparator ── CMP ──────────────────────► nitsar_sar (logic) ─────┘
 CLK ──────────────────────── CKC ◄──────── sg13g2_lgcp_1 ◄─ CMP_EN     ──► DOUT[8:0], DONE
```

## 1. Results

The switch pair, both DAC sides and the comparator are drawn
(layout/nitsar_switch.py, layout/nitsar_dac.py, layout/nitsar_comparator.py),
and every bench that holds one of them simulates its extracted netlist,
while the drivers, decap and logic cells stay schematics. The behavioural
model takes its parameters from block simulations at each corner, and the
logic is judged by its own testbench and by the kit's stock OpenROAD flow.
The figures below come from one `signoff run` of each configuration in a
clean clone (.ci/run on commit c1ebb57), unless the row names another run.
That run gave SIGNOFF OPEN on signoff/nitsar.toml, where every row of the
specification, the power goal and the planted faults passed and the two
missed project rows memory_lsb and cp_ct stand in signoff/pending, and
SIGNOFF PASS on the DAC, comparator and switch configurations. The
datasheet, doc/datasheet.rst, gives every figure with its source. Results at
each corner are given in the following table, where "extracted" means that
the switch, DACs and comparator in the run were extracted.

| Row (bench)                                  | Limit         | tt    | slow_cold | fast_hot | Source                      |
|----------------------------------------------|---------------|-------|-----------|----------|-----------------------------|
| levels_error, LSB (levels)                   | at most 2     | 0.46 | 0.48 | 0.62 | extracted              |
| levels_mismatch, LSB, 4 samples at tt        | at most 2     | 0.43 to 0.48 |    |          | extracted                   |
| levels_gain_error, % (levels)                | reported      | 3.10 | 2.86 | 3.22 | extracted            |
| levels_offset, LSB (levels)                  | reported      | 0.19 | 0.13 | 0.31 | extracted              |
| model_agreement, LSB (levels)                | at most 1     | 0 | 0 | 1 | model against extracted   |
| model_misses (levels)                        | 0             | 0 | 0 | 0 | model against extracted |
| model_sndr, dBFS (model)                     | at least 49 (52 at tt) | 55.2 | 55.4 | 55.2     | model                       |
| model sfdr_dbc (model)                       | reported      | 69.1  | 67.1      | 75.1     | model                       |
| model enob (model)                           | reported      | 8.87  | 8.91      | 8.87     | model                       |
| sine SNDR, dBFS, 64 samples (`make sine`)    | reported      | 55.6  | 56.2      |          | extracted                   |
| sine SFDR, dBc, 64 samples (`make sine`)     | reported      | 63.4  | 66.0      |          | extracted                   |
| decisions in every conversion (levels, power, overrange) | exactly 9 | 9 | 9       | 9        | extracted                   |
| overrange codes at +1.0 and -1.0 V (overrange) | 511 and 0   | 511, 0 | 511, 0   | 511, 0   | extracted                   |
| cp_ct, % (model)                             | at most 3.5, pending | 3.36 | 3.09  | 3.69     | extracted                   |
| switch_sfdr, dBc (switch_sfdr)               | at least 62   | 69.7  | 67.9      | 76.0     | extracted                   |
| switch_droop, mV (switch_droop)              | at most 1     | 0.009 | 0.008     | 0.070    | extracted                   |
| switch_droop, mV, 8 samples at fast_hot      | at most 1     |       |           | 0.066 to 0.073 | extracted             |
| switch_gate_fall, ns (switch_droop)          | at most 3     | 0.72  | 1.11      | 0.57     | extracted                   |
| switch_vgs_boost, share of AVDD (switch_sfdr) | at least 0.95 | 0.969 | 0.971    | 0.966    | extracted                   |
| edge stress, V (both switch benches)         | at most 1.65  | 1.38  | 1.40      | 1.42     | extracted                   |
| settled margin, mV (both switch benches)     | at least 0    | 40.3  | 9.2       | 40.0     | extracted                   |
| switch_recovery, LSB (switch_recovery)       | at most 0.25  | 0.24  | 0.19      | 0.19     | extracted                   |
| comparator_delay, ns (comparator)            | at most 2 (1.8) | 1.13 | 1.78     | 0.93     | extracted                   |
| memory_lsb, LSB (comparator_memory)          | at most 0.1, pending | 0.19 | 0.16 | 0.037   | extracted                   |
| dac_settling, LSB (dac_settling)             | at most 0.25  | 0.013 | 0.018     | 0.011    | DAC extracted               |
| dac_weights, LSB (dac_weights, DAC configuration) | at most 0.25 | 0.028 | 0.026 | 0.031   | DAC extracted               |
| dac_carry, LSB (dac_weights, DAC configuration) | within 0.25 | 0.055 | 0.051    | 0.061    | DAC extracted               |
| analog_power, uW (power)                     | at most 200   | 40.6  |           |          | extracted                   |

The comparator's own configuration gives comparator_delay of 1.13, 1.78
and 0.93 ns on the extracted comparator driven from its schematic DAC, and
the DAC's configuration gives dac_weights of 0.033 to 0.056 LSB and
dac_carry of 0.019 to 0.115 LSB in eight mismatch samples at tt (limits 0.5).
The sine figures come from `make sine` (tb/sine.toml, 31 cycles in 64
conversions at -0.5 dBFS), which took 57 CPU-minutes a corner. With the DAC
and comparator as schematics, the same bench gave 55.8 and 55.1 dBFS and
64.0 and 62.9 dBc.

The logic rows have no transistor corner. They are given in the following
table, the slacks at the kit's slow and fast Liberty corners with a 5%
derate and the routed parasitics, and the power at the typical corner with
the activity of a simulated conversion.

| Row (bench)                                  | Limit         | Figure                 |
|----------------------------------------------|---------------|------------------------|
| logic_failures (logic)                       | 0             | 0                      |
| logic_conversions (logic)                    | at least 1000 | 1121                   |
| logic_reset_unknowns (logic)                 | 0             | 0                      |
| flow_route_violations (flow)                 | 0             | 0                      |
| flow_setup_slack_slow / fast, ns (flow)      | at least 0    | 0.234 / 0.621          |
| flow_hold_slack_slow / fast, ns (flow)       | at least 0    | 0.251 / 0.096          |
| logic_power, uW (flow)                       | at most 200   | 153.2                  |
| total_power_uw, analog and logic (goal)      | at most 200   | 193.9                  |

The comparator decides against small residues after large decisions,
because the tail's common-mode kick on the top plates is absorbed unequally
by the moved bottom plates' NMOS and PMOS drivers. Its memory row of 0.1 LSB
is missed at tt and slow_cold, and the model carries the measured threshold
shift, which brings model_misses to 0 at every corner. The top-plate
parasitic is 3.69% at fast_hot against its 3.5% budget. The stretch row
switch_sfdr_stretch (70 dBc at tt) is missed at 69.7 dBc. The total power
meets the specification's 200 uW but not the design target of 120 uW. The
drawn DAC side covers 13508 um2 with 459 fF of extracted wiring,
the comparator 1240 um2 with 66 fF, and the switch pair 7753 um2 with
259 fF. The corner crossings, run outside CI by `make -j3 crossings`, are
recorded in doc/crossings.rst, and every row of the specification holds at
all five. All six planted faults are caught.

The CPU time of one run of each bench at tt is given in the following table,
from the logs of the clean-clone run (levels, model, flow and logic as the
commands logged them).

| Bench             | CPU time | Ceiling |
|-------------------|----------|---------|
| levels            | 11.8 min (10.2 in the whole circuit) | 12 min |
| model             | 3.3 min |        |
| comparator_memory | 2.2 min |       |
| flow              | 93 s | 10 min  |

The levels bench at tt takes 11.8 CPU-minutes on the drawn front end, of
which 10.2 are the whole-circuit run, against the 12 CPU-minutes allowed. In
an earlier clean-clone run that shared the cores with a sine and the
crossings, the same runs logged 17 to 18 CPU-minutes. The clean-clone run of
.ci/run on commit c1ebb57 took 25 minutes on 8 cores, with one more levels
run beside it, and exited 0 with all six planted faults caught.

## 2. Ports

The macro has the ports in the following table.

| Port      | Direction | Description                                                      |
|-----------|-----------|------------------------------------------------------------------|
| AVDD      | supply    | analog supply, 1.08 to 1.32 V                                    |
| DVDD      | supply    | logic supply, same voltage as AVDD                               |
| VSS       | ground    | one ground for the macro                                         |
| VREF      | input     | 0.8 V reference, supplies the DAC drivers only                   |
| VINP/VINN | input     | 0.6 V common mode, 1.6 V peak-to-peak differential full scale    |
| CLK       | input     | 120 MHz clock                                                    |
| CK_SAMPLE | input     | 10 MHz, 25% high; high tracks, the falling edge samples          |
| RST_N     | input     | asynchronous reset, active low                                   |
| DOUT[8:0] | output    | offset-binary code, 0 at minus full scale                        |
| DONE      | output    | high for one CLK period from R10 of every conversion             |

CK_SAMPLE changes on falling edges of CLK, within 0.5 ns. The comparator
clock CKC rises at the CLK rising edges R1 to R9 after the sampling edge, and
DOUT changes at R10, ten CLK rising edges after the sampling edge, in every
conversion.

The boost capacitors charge only while CK_SAMPLE is low, and the logic has
no defined state before its first reset, so the conditions of use in the
following table apply.

| Condition                                                   | Value              |
|-------------------------------------------------------------|--------------------|
| RST_N while the supplies ramp                               | low                |
| CK_SAMPLE periods with AVDD in range before RST_N rises       | at least 1         |
| CK_SAMPLE high time                                         | at most 10 us      |

After a power-up with CK_SAMPLE held high, the first sample was 187 LSB off
at slow_cold in a simulation of the switch pair, and after CK_SAMPLE had
been high for 10 us at fast_hot it was 0.14 LSB off. RST_N may rise at any
point of the period, and the first conversion starts at the first sampling
edge after CK_SAMPLE has been seen high. A reset clears DOUT at once.

## 3. Set-up and use

The machine image provides ngspice, Icarus Verilog, Verilator, KLayout,
Magic, Netgen, OpenROAD with Yosys and the stock OpenROAD flow under
`$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command, which is a required tool. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

Two commands do all set-up and checking:

```
make        # installs the Python packages, builds the logic for d_cosim and
            # the switch, DAC and comparator GDS, and converts 16
            # levels at tt
make test   # pytest, then signoff run on every configuration in signoff/
```

The Python code needs numpy, scipy, pytest and matplotlib
(requirements.txt, which `make` installs). `make sim BENCH=comparator
CORNER=slow_cold` runs one bench at one corner, and `make flow` runs the
logic through the OpenROAD flow into build/flow. `make -j5 crossings` runs
the shortest bench of each block at five corner crossings and writes
build/crossings/crossings.csv. `make sine` converts a coherent sine of 64
samples through the whole circuit at tt and slow_cold, about 45 CPU-minutes
a corner, and writes build/sine. `make plots` remakes the committed PNGs of the
datasheet from the GDS and from the bench folders of the last `make
signoff`.

## 4. Files

| Path                            | Contents                                             |
|---------------------------------|------------------------------------------------------|
| circuit/nitsar.spice            | top level, which wires the blocks and the logic      |
| circuit/nitsar_switch.spice     | bootstrapped switch pair with off dummies            |
| circuit/nitsar_dac.spice        | one DAC side, generated by circuit/nitsar_dac.py     |
| circuit/nitsar_drivers.spice    | 15 bottom-plate drivers of one side                  |
| circuit/nitsar_comparator.spice | StrongARM comparator, SR latch, clock buffer         |
| circuit/nitsar_decap.spice      | MOS decoupling capacitor on VREF                     |
| layout/nitsar_switch.py         | klayout.db script of the drawn switch pair           |
| layout/nitsar_dac.py            | klayout.db script of one drawn DAC side              |
| layout/nitsar_comparator.py     | klayout.db script of the drawn comparator            |
| layout/plot_layout.py           | generates the layout PNGs in doc/ from the GDS       |
| rtl/nitsar_sar_core.sv          | clock-gated SAR register and DAC control             |
| rtl/nitsar_sar.sv               | logic top with the CKC clock gate, for synthesis     |
| rtl/lint.vlt                    | Verilator waivers for the kit's cell models          |
| tb/                             | ngspice testbenches, logic testbench, the d_cosim wrapper, and the crossings and sine configurations |
| model/                          | behavioural model and the levels and model commands  |
| measure/                        | measurement code with its tests in tests/            |
| flow/                           | OpenROAD flow settings, SDC and the flow command     |
| tests/faults/                   | planted faults, each a patch                         |
| signoff/                        | sign-off configurations, locked limits, pending list |
| doc/                            | datasheet with its plots and their generators, design review, design notes, crossings |

## 5. Open items

signoff/pending, which CI prints, holds one departure from the
specification, two project rows missed on the drawn front end, and one case
outside CI. The project writes no scripts of its own for LU.b and the
wide-metal spacing rules, because the sign-off's DRC runs the kit's KLayout
deck, which holds them, on every drawn block. The comparator's memory row
(0.1 LSB) is missed at tt and slow_cold, because the one cure found costs
more power than the specification's 200 uW allows, and the model carries
the measured threshold shift instead. The top-plate parasitic is over its
3.5% budget at fast_hot, and the levels and over-range rows that the range
sets still hold. The comparator's own 1.8 ns target is missed at the
slow_hot crossing, where the specification's 2 ns holds. The stretch row
switch_sfdr_stretch and the design target of 120 uW in total are missed,
and neither gates a release. The drivers and decap are not drawn, so their
area in the datasheet is an estimate. The layout scripts of the switch and
the comparator share five small drawing helpers, which are kept in each
script so that each runs alone in KLayout.
