Nitsar power testbench
* ------------------------------------------------------------------------------
* power.spice    Analog supply and reference power while converting
* ------------------------------------------------------------------------------

* CK_SAMPLE falls 0.5 ns ahead of the CLK falling edge
.param sample_shift=-0.5n

.include whole_circuit.spice

* ------------------------------------------------------------------------------
* Input, two levels
* ------------------------------------------------------------------------------

* mid-scale sampled at 199.5 ns, -0.5 V at 299.5 ns
VINP VINP_SRC 0 PWL(0 0.6 280n 0.6 281n 0.35)
VINN VINN_SRC 0 PWL(0 0.6 280n 0.6 281n 0.85)

* ------------------------------------------------------------------------------
* Run, power and table
* ------------------------------------------------------------------------------

* The run stops before the third sampling edge (399.5 ns), so that exactly
* two conversions follow reset release.
.tran 0.2n 397n

.control
save v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) i(vavdd) i(vvref) v(avdd_src) v(vref_src)
run

* Two whole conversions in two periods. The window opens 4.5 ns ahead of
* the first sampling edge, in tracking, to close before the run stops.
let avdd_draw = -v(avdd_src) * i(vavdd)
let vref_draw = -v(vref_src) * i(vvref)
meas tran avdd_power avg avdd_draw from=195n to=395n
meas tran vref_power avg vref_draw from=195n to=395n
let analog = (avdd_power + vref_power) * 1e6
let avdd_uw = avdd_power * 1e6
let vref_uw = vref_power * 1e6
echo "analog_power_uw = $&analog"
echo "avdd_power_uw = $&avdd_uw"
echo "vref_power_uw = $&vref_uw"

linearize v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
