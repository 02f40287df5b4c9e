* ------------------------------------------------------------------------------
* whole_circuit.spice    Supplies, clocks, reset and converter for testbenches
* ------------------------------------------------------------------------------

.include ../circuit/nitsar.spice
.include ../circuit/nitsar_switch.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice
.include ../circuit/nitsar_comparator.spice
.include ../circuit/nitsar_decap.spice

.param vdd=1.2 vref=0.8
.param period=8.333333333n

.model nitsar_logic d_cosim delay=0.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/nitsar_cosim.vvp"]

* ------------------------------------------------------------------------------
* Supplies, ramped inside the run
* ------------------------------------------------------------------------------

VAVDD AVDD_SRC 0 PWL(0 0 20n {vdd})
VDVDD DVDD_SRC 0 PWL(0 0 20n {vdd})
VVREF VREF_SRC 0 PWL(0 0 20n {vref})
RAVDD AVDD_SRC AVDD 1
RDVDD DVDD_SRC DVDD 1
RVREF VREF_SRC VREF 10

* ------------------------------------------------------------------------------
* Clocks and reset
* ------------------------------------------------------------------------------

* CK_SAMPLE falls sample_shift after every twelfth CLK falling edge, and
* each deck sets its own shift.
VCLK CLK_SRC 0 PULSE(0 {vdd} {period/2 - 50p} 100p 100p {period/2 - 100p} {period})
VCKS CKS_SRC 0 PULSE(0 {vdd} {75n - 50p + sample_shift} 100p 100p 24.9n 100n)
RCLK CLK_SRC CLK 50
RCKS CKS_SRC CK_SAMPLE 50

* RST_N rises while CK_SAMPLE is high, so the first sampling edge after its
* release (about 200 ns) starts the first conversion.
VRST RST_SRC 0 PWL(0 0 185n 0 185.1n {vdd})
RRST RST_SRC RST_N 50

* ------------------------------------------------------------------------------
* Input source impedance
* ------------------------------------------------------------------------------

RINP VINP_SRC VINP 50
RINN VINN_SRC VINN 50

* ------------------------------------------------------------------------------
* Converter and loads
* ------------------------------------------------------------------------------

XDUT AVDD DVDD 0 VREF VINP VINN CLK CK_SAMPLE RST_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DONE nitsar
CL0 DOUT0 0 10f
CL1 DOUT1 0 10f
CL2 DOUT2 0 10f
CL3 DOUT3 0 10f
CL4 DOUT4 0 10f
CL5 DOUT5 0 10f
CL6 DOUT6 0 10f
CL7 DOUT7 0 10f
CL8 DOUT8 0 10f
CLD DONE 0 10f
