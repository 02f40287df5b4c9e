Nitsar power testbench
* ------------------------------------------------------------------------------
* power.spice    Analog supply and reference power while converting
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

* CK_SAMPLE falls 0.5 ns ahead of the CLK falling edge
VCLK CLK_SRC 0 PULSE(0 {vdd} {period/2 - 50p} 100p 100p {period/2 - 100p} {period})
VCKS CKS_SRC 0 PULSE(0 {vdd} 74.45n 100p 100p 24.9n 100n)
VRST RST_SRC 0 PWL(0 0 130n 0 130.1n {vdd})
RCLK CLK_SRC CLK 50
RCKS CKS_SRC CK_SAMPLE 50
RRST RST_SRC RST_N 50

* ------------------------------------------------------------------------------
* Input, two levels
* ------------------------------------------------------------------------------

VINP VINP_SRC 0 PWL(0 0.6 280n 0.6 281n 0.35)
VINN VINN_SRC 0 PWL(0 0.6 280n 0.6 281n 0.85)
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

.tran 0.2n 420n

.control
save v(vinp) v(vinn) v(ck_sample) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) i(vavdd) i(vvref) v(avdd_src) v(vref_src)
run

* two whole conversions, sampling edge to sampling edge
let avdd_draw = -v(avdd_src) * i(vavdd)
let vref_draw = -v(vref_src) * i(vvref)
meas tran avdd_power avg avdd_draw from=199.5n to=399.5n
meas tran vref_power avg vref_draw from=199.5n to=399.5n
let analog = (avdd_power + vref_power) * 1e6
let avdd_uw = avdd_power * 1e6
let vref_uw = vref_power * 1e6
echo "analog_power_uw = $&analog"
echo "avdd_power_uw = $&avdd_uw"
echo "vref_power_uw = $&vref_uw"

linearize v(vinp) v(vinn) v(ck_sample) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vinp) v(vinn) v(ck_sample) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
