model_frontend: switch, DACs, drivers and comparator on two DC levels
* ------------------------------------------------------------------------------
* model_frontend.spice    Front end converting two DC levels, for the model
* ------------------------------------------------------------------------------

* The model bench and the levels bench write this deck behind the corner's
* header and cell netlist, with the top level's blocks as simulated.

* ==============================================================================
* Conversion
* ==============================================================================

.param code  = 496
.param scale = 1
.param slow  = 1
.csparam slow_runs = {slow}
.param f0    = 45n
.param tclk  = {scale/120e6}
.param tedge = 100p
.param tout  = 0.9n
.param vin   = {(code - 255.5)*vref/256}

.func bit(n)  {floor(code/2**n) - 2*floor(code/2**(n+1))}
.func ts(k)   {f0 + k*tclk + tout}
.func high(n) {vdd*bit(n)}

* ==============================================================================
* Supplies, reference and input
* ==============================================================================

VAVDD AVDDS 0 {vdd}
RAVDD AVDDS AVDD 1
VDVDD DVDDS 0 {vdd}
RDVDD DVDDS DVDD 1
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10
XDECAP VREF 0 nitsar_decap

VINP VINPS 0 {0.6 + vin/2}
VINN VINNS 0 {0.6 - vin/2}
RINP VINPS VINP 50
RINN VINNS VINN 50

* ==============================================================================
* Clocks
* ==============================================================================

* CK_SAMPLE is low to 20 ns so that the boost capacitors charge, tracks to
* f0 and falls 0.5 ns after the CLK falling edge F0. CLK starts at R1, half
* a period after F0, and the clock gate passes R1 to R9.
VCKS CKSS 0 PWL(0 0 20n 0 {20n + tedge} {vdd} {f0 + 0.5n - tedge/2} {vdd} {f0 + 0.5n + tedge/2} 0)
RCKS CKSS CK_SAMPLE 50

VCLK CLKS 0 PULSE(0 {vdd} {f0 + tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK CLKS CLK 50
XBCLK CLK_BUF CLK DVDD 0 sg13g2_buf_4

VEN ENS 0 PWL(0 0 {f0 + 1n} 0 {f0 + 1n + tedge} {vdd} {f0 + 9*tclk + 1n} {vdd} {f0 + 9*tclk + 1n + tedge} 0)
REN ENS ENABLE_RAW 50
XBEN ENABLE ENABLE_RAW DVDD 0 sg13g2_buf_1
XGATE CKC CLK_BUF ENABLE DVDD 0 sg13g2_lgcp_1

* ==============================================================================
* Driver inputs
* ==============================================================================

* Decision k reaches the buffer inputs tout after the CLK falling edge Fk and
* follows the code. A decision of 1 pulls the P-side A half of group 8-k low
* and the N-side B half high, and a 0 does the mirror.

* group 7, decision D8
VP13 SP13 0 PWL(0 0      {ts(1)} 0      {ts(1)+tedge} {high(8)})
VP14 SP14 0 PWL(0 {vdd} {ts(1)} {vdd} {ts(1)+tedge} {high(8)})
VN13 SN13 0 PWL(0 0      {ts(1)} 0      {ts(1)+tedge} {vdd - high(8)})
VN14 SN14 0 PWL(0 {vdd} {ts(1)} {vdd} {ts(1)+tedge} {vdd - high(8)})

* group 6, decision D7
VP11 SP11 0 PWL(0 0      {ts(2)} 0      {ts(2)+tedge} {high(7)})
VP12 SP12 0 PWL(0 {vdd} {ts(2)} {vdd} {ts(2)+tedge} {high(7)})
VN11 SN11 0 PWL(0 0      {ts(2)} 0      {ts(2)+tedge} {vdd - high(7)})
VN12 SN12 0 PWL(0 {vdd} {ts(2)} {vdd} {ts(2)+tedge} {vdd - high(7)})

* group 5, decision D6
VP9 SP9 0 PWL(0 0      {ts(3)} 0      {ts(3)+tedge} {high(6)})
VP10 SP10 0 PWL(0 {vdd} {ts(3)} {vdd} {ts(3)+tedge} {high(6)})
VN9 SN9 0 PWL(0 0      {ts(3)} 0      {ts(3)+tedge} {vdd - high(6)})
VN10 SN10 0 PWL(0 {vdd} {ts(3)} {vdd} {ts(3)+tedge} {vdd - high(6)})

* group 4, decision D5
VP7 SP7 0 PWL(0 0      {ts(4)} 0      {ts(4)+tedge} {high(5)})
VP8 SP8 0 PWL(0 {vdd} {ts(4)} {vdd} {ts(4)+tedge} {high(5)})
VN7 SN7 0 PWL(0 0      {ts(4)} 0      {ts(4)+tedge} {vdd - high(5)})
VN8 SN8 0 PWL(0 {vdd} {ts(4)} {vdd} {ts(4)+tedge} {vdd - high(5)})

* group 3, decision D4
VP5 SP5 0 PWL(0 0      {ts(5)} 0      {ts(5)+tedge} {high(4)})
VP6 SP6 0 PWL(0 {vdd} {ts(5)} {vdd} {ts(5)+tedge} {high(4)})
VN5 SN5 0 PWL(0 0      {ts(5)} 0      {ts(5)+tedge} {vdd - high(4)})
VN6 SN6 0 PWL(0 {vdd} {ts(5)} {vdd} {ts(5)+tedge} {vdd - high(4)})

* group 2, decision D3
VP3 SP3 0 PWL(0 0      {ts(6)} 0      {ts(6)+tedge} {high(3)})
VP4 SP4 0 PWL(0 {vdd} {ts(6)} {vdd} {ts(6)+tedge} {high(3)})
VN3 SN3 0 PWL(0 0      {ts(6)} 0      {ts(6)+tedge} {vdd - high(3)})
VN4 SN4 0 PWL(0 {vdd} {ts(6)} {vdd} {ts(6)+tedge} {vdd - high(3)})

* group 1, decision D2
VP1 SP1 0 PWL(0 0      {ts(7)} 0      {ts(7)+tedge} {high(2)})
VP2 SP2 0 PWL(0 {vdd} {ts(7)} {vdd} {ts(7)+tedge} {high(2)})
VN1 SN1 0 PWL(0 0      {ts(7)} 0      {ts(7)+tedge} {vdd - high(2)})
VN2 SN2 0 PWL(0 {vdd} {ts(7)} {vdd} {ts(7)+tedge} {vdd - high(2)})

* L0 of the higher side, decision D1
VP0 SP0 0 PWL(0 0 {ts(8)} 0 {ts(8)+tedge} {high(1)})
VN0 SN0 0 PWL(0 0 {ts(8)} 0 {ts(8)+tedge} {vdd - high(1)})

* source resistance and logic output buffers
RP0 SP0 IP0 50
RP1 SP1 IP1 50
RP2 SP2 IP2 50
RP3 SP3 IP3 50
RP4 SP4 IP4 50
RP5 SP5 IP5 50
RP6 SP6 IP6 50
RP7 SP7 IP7 50
RP8 SP8 IP8 50
RP9 SP9 IP9 50
RP10 SP10 IP10 50
RP11 SP11 IP11 50
RP12 SP12 IP12 50
RP13 SP13 IP13 50
RP14 SP14 IP14 50
RN0 SN0 IN0 50
RN1 SN1 IN1 50
RN2 SN2 IN2 50
RN3 SN3 IN3 50
RN4 SN4 IN4 50
RN5 SN5 IN5 50
RN6 SN6 IN6 50
RN7 SN7 IN7 50
RN8 SN8 IN8 50
RN9 SN9 IN9 50
RN10 SN10 IN10 50
RN11 SN11 IN11 50
RN12 SN12 IN12 50
RN13 SN13 IN13 50
RN14 SN14 IN14 50
XBP0 DP0 IP0 DVDD 0 sg13g2_buf_1
XBP1 DP1 IP1 DVDD 0 sg13g2_buf_1
XBP2 DP2 IP2 DVDD 0 sg13g2_buf_1
XBP3 DP3 IP3 DVDD 0 sg13g2_buf_1
XBP4 DP4 IP4 DVDD 0 sg13g2_buf_1
XBP5 DP5 IP5 DVDD 0 sg13g2_buf_1
XBP6 DP6 IP6 DVDD 0 sg13g2_buf_1
XBP7 DP7 IP7 DVDD 0 sg13g2_buf_1
XBP8 DP8 IP8 DVDD 0 sg13g2_buf_1
XBP9 DP9 IP9 DVDD 0 sg13g2_buf_1
XBP10 DP10 IP10 DVDD 0 sg13g2_buf_1
XBP11 DP11 IP11 DVDD 0 sg13g2_buf_1
XBP12 DP12 IP12 DVDD 0 sg13g2_buf_1
XBP13 DP13 IP13 DVDD 0 sg13g2_buf_1
XBP14 DP14 IP14 DVDD 0 sg13g2_buf_1
XBN0 DN0 IN0 DVDD 0 sg13g2_buf_1
XBN1 DN1 IN1 DVDD 0 sg13g2_buf_1
XBN2 DN2 IN2 DVDD 0 sg13g2_buf_1
XBN3 DN3 IN3 DVDD 0 sg13g2_buf_1
XBN4 DN4 IN4 DVDD 0 sg13g2_buf_1
XBN5 DN5 IN5 DVDD 0 sg13g2_buf_1
XBN6 DN6 IN6 DVDD 0 sg13g2_buf_1
XBN7 DN7 IN7 DVDD 0 sg13g2_buf_1
XBN8 DN8 IN8 DVDD 0 sg13g2_buf_1
XBN9 DN9 IN9 DVDD 0 sg13g2_buf_1
XBN10 DN10 IN10 DVDD 0 sg13g2_buf_1
XBN11 DN11 IN11 DVDD 0 sg13g2_buf_1
XBN12 DN12 IN12 DVDD 0 sg13g2_buf_1
XBN13 DN13 IN13 DVDD 0 sg13g2_buf_1
XBN14 DN14 IN14 DVDD 0 sg13g2_buf_1

* ==============================================================================
* Front end
* ==============================================================================

XSWITCH VINP VINN TOPP TOPN CK_SAMPLE AVDD 0 nitsar_switch
XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 0 nitsar_dac
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 0 nitsar_dac
XDRP DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF 0 nitsar_drivers
XDRN DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF 0 nitsar_drivers
XCOMP TOPP TOPN CKC CMP AVDD 0 nitsar_comparator
XBCMP CMP_BUF CMP DVDD 0 sg13g2_buf_1

* The top plates float in DC and the bootstrap has a second DC solution with
* its gate up, so both are pinned to the hold state for the operating point.
* The output latch starts from a defined state.
.ic v(TOPP)=0.6 v(TOPN)=0.6 v(CMP)=0 v(XCOMP.CMP_B)={vdd}
.nodeset v(xswitch.vgate_p)=0 v(xswitch.vgate_n)=0 v(xswitch.base_p)=0 v(xswitch.base_n)=0
+ v(xswitch.mid_p)=0 v(xswitch.mid_n)=0

* ==============================================================================
* Runs
* ==============================================================================

* Each code converts at the normal clock and, unless slow is 0, at a clock
* four times slower, at which the steps of a healthy DAC have settled by the
* comparator's next edge. The runs append to frontend.txt in this order, each under its
* own line of vector names.
.control
save v(topp) v(topn) v(ck_sample) v(xcomp.clki) v(xcomp.xa) v(xcomp.xb)
set wr_singlescale
set wr_vecnames
set appendwrite
let codes  = vector(2)
let codes[0] = 496
let codes[1] = 15
let scales = vector(2)
let scales[0] = 1
let scales[1] = 4
let c = 0
while c < 2
  let code_now = codes[c]
  alterparam code = $&code_now
  let s = 0
  while s < 1 + slow_runs
    let scale_now = scales[s]
    alterparam scale = $&scale_now
    reset
    let tstop = 45e-9 + 8.5*scale_now/120e6 + 2e-9
    tran 0.2n $&tstop
    wrdata frontend.txt v(topp) v(topn) v(ck_sample) v(xcomp.clki) v(xcomp.xa) v(xcomp.xb)
    destroy all
    let s = s + 1
  end
  let c = c + 1
end
quit
.endc

.end
