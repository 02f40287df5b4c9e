Nitsar sine testbench
* ------------------------------------------------------------------------------
* sine.spice    Coherent sine through the whole circuit
* ------------------------------------------------------------------------------

* CK_SAMPLE falls 0.5 ns after the CLK falling edge
.param sample_shift=0.5n

.include whole_circuit.spice

* ------------------------------------------------------------------------------
* Input sine
* ------------------------------------------------------------------------------

* 31 cycles in 64 conversions at 10 MS/s (4.84375 MHz), -0.5 dBFS. The sine
* starts at 180 ns, so conversion n (1 to 64) samples it at 200.5 + 100(n-1)
* ns, and the phase is 0.3 rad at the first sampling edge.
.param fsine  = {31/64*10e6}
.param vpeak  = {0.8*10**(-0.5/20)/2}
.param tstart = 180n
.param phase  = {0.3 - 2*3.14159265358979*fsine*(200.5n - tstart)}
.param degree = {phase*180/3.14159265358979}
.param hold   = {vpeak*sin(phase)}

* The sine source holds vpeak*sin(phase) before it starts. A ramp in series
* takes each input from 0 V with the supplies to 0.6 V, so that every source
* is at 0 V at t = 0 and the operating point converges at every corner.
VCMP VINP_CM  0        PWL(0 {-hold} 20n 0.6)
VINP VINP_SRC VINP_CM  SIN(0 {vpeak} {fsine} {tstart} 0 {degree})
VCMN VINN_CM  0        PWL(0 {hold} 20n 0.6)
VINN VINN_SRC VINN_CM  SIN(0 {-vpeak} {fsine} {tstart} 0 {degree})

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------

* The run ends after the 64th DONE falls (about 6588 ns) and before the
* next sampling edge.
.tran 0.2n 6595n 0 1n

.control
save v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vinp) v(vinn) v(ck_sample) v(rst_n) v(done) v(xdut.ckc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
quit
.endc

.end
