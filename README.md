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
cycles of the 120 MHz clock.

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

All figures below come from one `signoff run signoff/nitsar.toml` of the
first cut on a clean clone, which simulates the schematic (transistors, with
estimated wire loads). The switch is not drawn yet, so its rows, which the
specification holds on the extracted switch, are met on the schematic only.
The model, the logic bench and the flow are not built, and their rows stand
in signoff/pending. Results at each corner are given in the following table.

| Row (bench)                          | Limit        | tt    | slow_cold | fast_hot | Source    |
|--------------------------------------|--------------|-------|-----------|----------|-----------|
| levels_error, LSB (levels)           | at most 2    | 0.42  | 0.43      | 0.45     | schematic |
| levels_mismatch, LSB, 4 samples at tt (levels) | at most 2 | 0.39 to 0.56 |  |  | schematic |
| levels_gain_error, % (levels)        | reported     | 2.57  | 2.27      | 2.45     | schematic |
| levels_offset, LSB (levels)          | reported     | 0.00  | 0.00      | 0.00     | schematic |
| decisions in every conversion (levels) | exactly 9  | 9     | 9         | 9        | schematic |
| switch_sfdr, dBc (switch_sfdr)       | at least 62  | 83.5  | 75.2      | 87.7     | schematic |
| switch_droop, mV (switch_droop)      | at most 1, fast_hot | 0.93 | 1.39  | 0.81     | schematic |
| comparator_delay, ns (comparator)    | at most 2    | 1.19  | 1.81      | 1.02     | schematic |
| dac_settling, LSB (dac_settling)     | at most 0.25 | 0.014 | 0.024     | 0.010    | schematic |
| analog_power, uW (power)             | at most 200  | 40.9  |           |          | schematic |

The switch droop is only judged at fast_hot. Its tt and slow_cold figures
come from `signoff sim signoff/nitsar.toml switch_droop --corner C` and are
shown because they are worse. The offset reads zero because the schematic without mismatch is
symmetric. At ff, 125 C and 1.08 V the droop is 0.976 mV, and it exceeds
1 mV in some mismatch samples there, which stands in signoff/pending.

The CPU time of one run of each bench on one core at tt is given in the
following table, from `signoff sim` runs of each bench at tt (`time`).

| Bench        | CPU time | Ceiling |
|--------------|----------|---------|
| levels       | 9.6 min  | 6 min   |
| power        | 1.7 min  | 2 min   |
| switch_sfdr  | 61 s     | 3 min   |
| switch_droop | 4 s      | 1 min   |
| comparator   | 12 s     | 2 min   |
| dac_settling | 25 s     | 2 min   |

The levels run is over its ceiling. In the first 150 ns of an earlier levels
run, with simpler switch and comparator netlists, ngspice's `rusage` gave 86%
of the time to device evaluation (14,000 Newton iterations), and the present
bootstrap adds more devices and small nodes. With seven runs in parallel on
8 cores a whole `signoff run` still takes about a quarter of an hour.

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

## 3. Set-up and use

The machine image provides ngspice, Icarus Verilog, Verilator, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command,
which is a required tool. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

Two commands do all set-up and checking:

```
make        # builds the logic for d_cosim and converts 16 levels at tt
make test   # pytest, then signoff run signoff/nitsar.toml
```

The Python measurement code needs numpy, scipy and pytest
(`python3 -m pip install -r requirements.txt`). `make sim BENCH=comparator
CORNER=slow_cold` runs one bench at one corner.

## 4. Files

| Path                          | Contents                                             |
|-------------------------------|------------------------------------------------------|
| circuit/nitsar.spice          | top level, which wires the blocks and the logic      |
| circuit/nitsar_switch.spice   | bootstrapped switch pair with off dummies            |
| circuit/nitsar_dac.spice      | one DAC side, generated by circuit/nitsar_dac.py     |
| circuit/nitsar_drivers.spice  | 15 bottom-plate drivers of one side                  |
| circuit/nitsar_comparator.spice | StrongARM comparator, SR latch, clock buffer       |
| circuit/nitsar_decap.spice    | MOS decoupling capacitor on VREF                     |
| rtl/nitsar_sar_core.sv        | SAR register and DAC control                         |
| rtl/nitsar_sar.sv             | logic top with the kit clock gate, for synthesis     |
| tb/                           | ngspice testbenches and the d_cosim wrapper          |
| measure/                      | measurement code with its tests in tests/            |
| signoff/                      | sign-off configuration, locked limits, pending list  |
| doc/                          | design review and design notes                       |

## 5. Open items

Everything that is not built or not met yet stands in signoff/pending, which
CI prints. The behavioural model, the logic bench, the OpenROAD flow, the
switch layout and the planted faults come in later steps.
