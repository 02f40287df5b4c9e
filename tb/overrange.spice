Nitsar over-range testbench
* ------------------------------------------------------------------------------
* overrange.spice    Inputs 0.2 V beyond both ends of full scale
* ------------------------------------------------------------------------------

* CK_SAMPLE falls 0.5 ns after the CLK falling edge
.param sample_shift=0.5n

.include whole_circuit.spice

* ------------------------------------------------------------------------------
* Input, both over-range ends
* ------------------------------------------------------------------------------

* +1.0 V differential sampled at 200.5 ns, -1.0 V at 300.5 ns
* The inputs ramp with the supplies. With 0.6 V on them at t = 0 and every
* supply at 0 V, the operating point failed at slow_cold and fast_hot and
* ngspice fell back to a transient one.
VINP VINP_SRC 0 PWL(0 0 20n 0.6 180n 0.6 181n 1.1 280n 1.1 281n 0.1)
VINN VINN_SRC 0 PWL(0 0 20n 0.6 180n 0.6 181n 0.1 280n 0.1 281n 1.1)

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

* The run ends after the second DONE falls (about 388 ns) and before the
* next sampling edge.
.tran 0.2n 395n

.control
save v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata overrange.txt v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
