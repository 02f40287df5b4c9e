Nitsar four-level testbench for the crossings
* ------------------------------------------------------------------------------
* crossing_levels.spice    Four DC levels through the whole circuit
* ------------------------------------------------------------------------------

* CK_SAMPLE falls 0.5 ns after the CLK falling edge
.param sample_shift=0.5n

.include whole_circuit.spice

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------

* Conversion n (1 to 4) samples at 100.5 + 100n ns, at -0.76, +0.253,
* -0.253 and +0.76 V differential.
VINP VINP_SRC 0 PWL(
+ 0 0.6  180n 0.6  181n 0.220000  280n 0.220000  281n 0.726667  380n 0.726667
+ 381n 0.473333  480n 0.473333  481n 0.980000 )
VINN VINN_SRC 0 PWL(
+ 0 0.6  180n 0.6  181n 0.980000  280n 0.980000  281n 0.473333  380n 0.473333
+ 381n 0.726667  480n 0.726667  481n 0.220000 )

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

.tran 0.2n 590n

.control
save v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
