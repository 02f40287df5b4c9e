Nitsar levels testbench
* ------------------------------------------------------------------------------
* levels.spice    Sixteen DC levels through the whole circuit
* ------------------------------------------------------------------------------

* CK_SAMPLE falls 0.5 ns after the CLK falling edge
.param sample_shift=0.5n

.include whole_circuit.spice

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------

* Conversion n (1 to 16) samples at 100.5 + 100n ns. The levels span 95% of
* full scale in an interleaved order, so neighbouring codes never follow.
VINP VINP_SRC 0 PWL(
+ 0 0.6  180n 0.600000  181n 0.220000  280n 0.220000  281n 0.574667  380n 0.574667
+ 381n 0.929333  480n 0.929333  481n 0.473333  580n 0.473333  581n 0.828000  680n 0.828000
+ 681n 0.372000  780n 0.372000  781n 0.726667  880n 0.726667  881n 0.270667  980n 0.270667
+ 981n 0.625333  1080n 0.625333  1081n 0.980000  1180n 0.980000  1181n 0.524000  1280n 0.524000
+ 1281n 0.878667  1380n 0.878667  1381n 0.422667  1480n 0.422667  1481n 0.777333  1580n 0.777333
+ 1581n 0.321333  1680n 0.321333  1681n 0.676000 )
VINN VINN_SRC 0 PWL(
+ 0 0.6  180n 0.600000  181n 0.980000  280n 0.980000  281n 0.625333  380n 0.625333
+ 381n 0.270667  480n 0.270667  481n 0.726667  580n 0.726667  581n 0.372000  680n 0.372000
+ 681n 0.828000  780n 0.828000  781n 0.473333  880n 0.473333  881n 0.929333  980n 0.929333
+ 981n 0.574667  1080n 0.574667  1081n 0.220000  1180n 0.220000  1181n 0.676000  1280n 0.676000
+ 1281n 0.321333  1380n 0.321333  1381n 0.777333  1480n 0.777333  1481n 0.422667  1580n 0.422667
+ 1581n 0.878667  1680n 0.878667  1681n 0.524000 )

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

* The run ends after the sixteenth DONE falls (about 1788 ns) and before
* the next sampling edge. Without a maximum step ngspice would hold every
* step to 0.2 ns. A 1 ns maximum gives the same codes and fit at tt and
* costs 18% less CPU time (whole circuit, switch extracted).
.tran 0.2n 1795n 0 1n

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
