Nitsar levels testbench
* ------------------------------------------------------------------------------
* levels.spice    Sixteen DC levels through the whole circuit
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

* CK_SAMPLE falls 0.5 ns after the CLK falling edge
VCLK CLK_SRC 0 PULSE(0 {vdd} {period/2 - 50p} 100p 100p {period/2 - 100p} {period})
VCKS CKS_SRC 0 PULSE(0 {vdd} 75.45n 100p 100p 24.9n 100n)
VRST RST_SRC 0 PWL(0 0 130n 0 130.1n {vdd})
RCLK CLK_SRC CLK 50
RCKS CKS_SRC CK_SAMPLE 50
RRST RST_SRC RST_N 50

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------

* Conversion n (1 to 16) samples at 200.5 + 100n ns. The levels span 95% of
* full scale in an interleaved order, so neighbouring codes never follow.
VINP VINP_SRC 0 PWL(
+ 0 0.6  280n 0.600000  281n 0.220000  380n 0.220000  381n 0.574667  480n 0.574667
+ 481n 0.929333  580n 0.929333  581n 0.473333  680n 0.473333  681n 0.828000  780n 0.828000
+ 781n 0.372000  880n 0.372000  881n 0.726667  980n 0.726667  981n 0.270667  1080n 0.270667
+ 1081n 0.625333  1180n 0.625333  1181n 0.980000  1280n 0.980000  1281n 0.524000  1380n 0.524000
+ 1381n 0.878667  1480n 0.878667  1481n 0.422667  1580n 0.422667  1581n 0.777333  1680n 0.777333
+ 1681n 0.321333  1780n 0.321333  1781n 0.676000 )
VINN VINN_SRC 0 PWL(
+ 0 0.6  280n 0.600000  281n 0.980000  380n 0.980000  381n 0.625333  480n 0.625333
+ 481n 0.270667  580n 0.270667  581n 0.726667  680n 0.726667  681n 0.372000  780n 0.372000
+ 781n 0.828000  880n 0.828000  881n 0.473333  980n 0.473333  981n 0.929333  1080n 0.929333
+ 1081n 0.574667  1180n 0.574667  1181n 0.220000  1280n 0.220000  1281n 0.676000  1380n 0.676000
+ 1381n 0.321333  1480n 0.321333  1481n 0.777333  1580n 0.777333  1581n 0.422667  1680n 0.422667
+ 1681n 0.878667  1780n 0.878667  1781n 0.524000 )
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

.tran 0.2n 1890n

.control
save v(vinp) v(vinn) v(ck_sample) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vinp) v(vinn) v(ck_sample) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
