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

The switch pair is drawn (layout/nitsar_switch.py) and every bench that holds
it simulates its extracted netlist, while the DACs, drivers, comparator,
decap and logic cells stay schematics. The extracted figures below come from
one `signoff run` of each configuration on a clean clone (.ci/run). The
schematic figures of the switch rows come from `signoff sim
signoff/nitsar.toml switch_sfdr switch_droop switch_recovery --schematic` at
each corner. The model, the logic bench and the flow are not built, and their
rows stand in signoff/pending. Results at each corner are given in the
following table.

| Row (bench)                                  | Limit         | tt    | slow_cold | fast_hot | Source                      |
|----------------------------------------------|---------------|-------|-----------|----------|-----------------------------|
| levels_error, LSB (levels)                   | at most 2     | 0.52  | 0.58      | 0.47     | switch extracted            |
| levels_mismatch, LSB, 4 samples at tt        | at most 2     | 0.43 to 0.54 |    |          | switch extracted            |
| levels_gain_error, % (levels)                | reported      | 3.00  | 2.76      | 2.95     | switch extracted            |
| levels_offset, LSB (levels)                  | reported      | 0.12  | 0.06      | 0.25     | switch extracted            |
| decisions in every conversion (levels, power, overrange) | exactly 9 | 9 | 9       | 9        | switch extracted            |
| overrange codes at +1.0 and -1.0 V (overrange) | 511 and 0   | 511, 0 | 511, 0   | 511, 0   | switch extracted            |
| switch_sfdr, dBc (switch_sfdr)               | at least 62   | 69.5  | 66.8      | 76.2     | extracted                   |
| switch_sfdr, dBc (switch_sfdr)               | at least 62   | 75.8  | 72.5      | 78.3     | schematic                   |
| switch_droop, mV (switch_droop)              | at most 1     | 0.009 | 0.009     | 0.074    | extracted                   |
| switch_droop, mV (switch_droop)              | at most 1     | 0.0001 | 0.0006   | 0.086    | schematic                   |
| switch_droop, mV, 8 samples at fast_hot      | at most 1     |       |           | 0.071 to 0.077 | extracted             |
| switch_gate_fall, ns (switch_droop)          | at most 3     | 0.72  | 1.10      | 0.57     | extracted                   |
| switch_gate_fall, ns (switch_droop)          | at most 3     | 0.43  | 0.62      | 0.36     | schematic                   |
| switch_vgs_boost, share of AVDD (switch_sfdr) | at least 0.95 | 0.969 | 0.971    | 0.966    | extracted                   |
| switch_vgs_boost, share of AVDD (switch_sfdr) | at least 0.95 | 0.978 | 0.979    | 0.975    | schematic                   |
| edge stress, V (both switch benches)         | at most 1.65  | 1.38  | 1.40      | 1.42     | extracted                   |
| edge stress, V (both switch benches)         | at most 1.65  | 1.37  | 1.38      | 1.53     | schematic                   |
| settled margin, mV (both switch benches)     | at least 0    | 40.3  | 9.2       | 40.0     | extracted                   |
| settled margin, mV (both switch benches)     | at least 0    | 31.8  | 16.8      | 36.9     | schematic                   |
| switch_recovery, LSB (switch_recovery)       | at most 0.25  | 0.18  | 0.13      | 0.14     | extracted                   |
| switch_recovery, LSB (switch_recovery)       | at most 0.25  | 0.09  | 0.09      | 0.08     | schematic                   |
| comparator_delay, ns (comparator)            | at most 2 (1.8) | 1.05 | 1.58     | 0.90     | schematic                   |
| dac_settling, LSB (dac_settling)             | at most 0.25  | 0.014 | 0.024     | 0.010    | schematic                   |
| analog_power, uW (power)                     | at most 200   | 34.7  |           |          | switch extracted            |

The stretch row switch_sfdr_stretch (70 dBc at tt) is missed on the
extracted pair at 69.5 dBc, against 75.8 dBc on the schematic. The droop
rows hold at every corner and the specification's row at fast_hot. The
device-voltage rows print the worst of two benches each (switch_droop, with
its 1.1 V / 0.1 V over-range phase, and switch_sfdr), and the table gives the
tighter of the two. The comparator's own target is 1.8 ns. The drawn pair
has an area of 7753 um2 and 259 fF of extracted wiring capacitance
(nitsar_switch.area_um2 and nitsar_switch.wiring_fF of the same run). Its
own configuration, signoff/nitsar_switch.toml, passes DRC, LVS and
switch_sfdr at the three corners with SIGNOFF PASS. The corner crossings,
run outside CI by `make -j5 crossings`, are recorded in doc/crossings.rst,
and every row holds at all five.

The CPU time of one run of each bench on one core at tt is given in the
following table, from `signoff sim signoff/nitsar.toml BENCH --corner tt
--samples 0 -j 1` runs with the extracted switch (user time).

| Bench           | CPU time | Ceiling |
|-----------------|----------|---------|
| levels          | 10.7 min | 11 min  |
| power           | 2.0 min  | 2 min   |
| overrange       | 2.1 min  |         |
| switch_sfdr     | 50 s     | 3 min   |
| switch_droop    | 9 s      | 1 min   |
| switch_recovery | 14 s     |         |
| comparator      | 19 s     | 2 min   |
| dac_settling    | 35 s     | 2 min   |

The levels ceiling is 10 CPU-minutes, and the extracted switch may raise it
by a tenth. The clean-clone run of .ci/run took 15.0 minutes on 8 cores and
92 CPU-minutes.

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

The boost capacitors charge only while CK_SAMPLE is low, so the conditions
of use in the following table apply.

| Condition                                                   | Value              |
|-------------------------------------------------------------|--------------------|
| CK_SAMPLE periods with AVDD in range before RST_N rises       | at least 1         |
| RST_N rises while CK_SAMPLE is high                         | required           |
| CK_SAMPLE high time                                         | at most 10 us      |

After a power-up with CK_SAMPLE held high, the first sample was 187 LSB off
at slow_cold in a simulation of the switch pair, and after CK_SAMPLE had
been high for 10 us at fast_hot it was 0.14 LSB off. A reset released while
CK_SAMPLE is low ends a partial conversion with DONE, which the logic does
not yet prevent.

## 3. Set-up and use

The machine image provides ngspice, Icarus Verilog, Verilator, KLayout,
Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command, which is a required tool. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

Two commands do all set-up and checking:

```
make        # installs the Python packages, builds the logic for d_cosim and
            # the switch GDS, and converts 16 levels at tt
make test   # pytest, then signoff run on signoff/nitsar.toml and
            # signoff/nitsar_switch.toml
```

The Python measurement code needs numpy, scipy and pytest
(requirements.txt, which `make` installs). `make sim BENCH=comparator
CORNER=slow_cold` runs one bench at one corner. `make -j5 crossings` runs the
shortest bench of each block at five corner crossings and writes
build/crossings/crossings.csv. `make plots` remakes the committed PNG of the
drawn pair from the GDS.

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
| layout/plot_switch.py           | generates doc/nitsar_switch_layout.png from the GDS  |
| rtl/nitsar_sar_core.sv          | SAR register and DAC control                         |
| rtl/nitsar_sar.sv               | logic top with the kit clock gate, for synthesis     |
| tb/                             | ngspice testbenches, the d_cosim wrapper and the crossings configuration |
| measure/                        | measurement code with its tests in tests/            |
| tests/faults/                   | planted faults, each a patch                         |
| signoff/                        | sign-off configurations, locked limits, pending list |
| doc/                            | design review, design notes, crossings, layout plot  |

## 5. Open items

Everything that is not built or not met yet stands in signoff/pending, which
CI prints. The behavioural model, the logic bench with its reset repair, the
OpenROAD flow, the two planted faults that test them, and the datasheet come
in the next step.
