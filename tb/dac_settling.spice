dac_settling: DAC step settling of both sides over one conversion
* ------------------------------------------------------------------------------
* dac_settling.spice    DAC and reference settling per decision step
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice
.include ../circuit/nitsar_decap.spice

* ==============================================================================
* Conversion
* ==============================================================================

.param code  = 256
.param last  = 8
.param tclk  = {1/120e6}
.param tedge = 100p
.param tout  = 0.9n
.param vin   = {(code - 255.5)*vref/256}
.csparam lsb = {vref/256}

.func bit(n)  {floor(code/2**n) - 2*floor(code/2**(n+1))}
.func on(k)   {last >= k ? 1 : 0}
.func ts(k)   {k*tclk + tout}
.func rise(n, k) {vdd*bit(n)*on(k)}
.func fall(n, k) {vdd*(1 - (1 - bit(n))*on(k))}

* ==============================================================================
* Supplies and reference
* ==============================================================================

VDVDD DVDDS 0 {vdd}
RDVDD DVDDS DVDD 1
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10
XDECAP VREF 0 nitsar_decap

* ==============================================================================
* Driver inputs
* ==============================================================================

* Decision k is taken at the CLK falling edge k*tclk and reaches the buffer
* inputs tout later. A decision of 1 pulls the P-side A half of group 8-k low
* and the N-side B half high, and a 0 does the mirror.

* group 7, decision D8
VP13 SP13 0 PWL(0 0    {ts(1)} 0    {ts(1)+tedge} {rise(8, 1)})
VP14 SP14 0 PWL(0 {vdd} {ts(1)} {vdd} {ts(1)+tedge} {fall(8, 1)})
VN13 SN13 0 PWL(0 0    {ts(1)} 0    {ts(1)+tedge} {vdd - fall(8, 1)})
VN14 SN14 0 PWL(0 {vdd} {ts(1)} {vdd} {ts(1)+tedge} {vdd - rise(8, 1)})

* group 6, decision D7
VP11 SP11 0 PWL(0 0    {ts(2)} 0    {ts(2)+tedge} {rise(7, 2)})
VP12 SP12 0 PWL(0 {vdd} {ts(2)} {vdd} {ts(2)+tedge} {fall(7, 2)})
VN11 SN11 0 PWL(0 0    {ts(2)} 0    {ts(2)+tedge} {vdd - fall(7, 2)})
VN12 SN12 0 PWL(0 {vdd} {ts(2)} {vdd} {ts(2)+tedge} {vdd - rise(7, 2)})

* group 5, decision D6
VP9  SP9  0 PWL(0 0    {ts(3)} 0    {ts(3)+tedge} {rise(6, 3)})
VP10 SP10 0 PWL(0 {vdd} {ts(3)} {vdd} {ts(3)+tedge} {fall(6, 3)})
VN9  SN9  0 PWL(0 0    {ts(3)} 0    {ts(3)+tedge} {vdd - fall(6, 3)})
VN10 SN10 0 PWL(0 {vdd} {ts(3)} {vdd} {ts(3)+tedge} {vdd - rise(6, 3)})

* group 4, decision D5
VP7  SP7  0 PWL(0 0    {ts(4)} 0    {ts(4)+tedge} {rise(5, 4)})
VP8  SP8  0 PWL(0 {vdd} {ts(4)} {vdd} {ts(4)+tedge} {fall(5, 4)})
VN7  SN7  0 PWL(0 0    {ts(4)} 0    {ts(4)+tedge} {vdd - fall(5, 4)})
VN8  SN8  0 PWL(0 {vdd} {ts(4)} {vdd} {ts(4)+tedge} {vdd - rise(5, 4)})

* group 3, decision D4
VP5  SP5  0 PWL(0 0    {ts(5)} 0    {ts(5)+tedge} {rise(4, 5)})
VP6  SP6  0 PWL(0 {vdd} {ts(5)} {vdd} {ts(5)+tedge} {fall(4, 5)})
VN5  SN5  0 PWL(0 0    {ts(5)} 0    {ts(5)+tedge} {vdd - fall(4, 5)})
VN6  SN6  0 PWL(0 {vdd} {ts(5)} {vdd} {ts(5)+tedge} {vdd - rise(4, 5)})

* group 2, decision D3
VP3  SP3  0 PWL(0 0    {ts(6)} 0    {ts(6)+tedge} {rise(3, 6)})
VP4  SP4  0 PWL(0 {vdd} {ts(6)} {vdd} {ts(6)+tedge} {fall(3, 6)})
VN3  SN3  0 PWL(0 0    {ts(6)} 0    {ts(6)+tedge} {vdd - fall(3, 6)})
VN4  SN4  0 PWL(0 {vdd} {ts(6)} {vdd} {ts(6)+tedge} {vdd - rise(3, 6)})

* group 1, decision D2
VP1  SP1  0 PWL(0 0    {ts(7)} 0    {ts(7)+tedge} {rise(2, 7)})
VP2  SP2  0 PWL(0 {vdd} {ts(7)} {vdd} {ts(7)+tedge} {fall(2, 7)})
VN1  SN1  0 PWL(0 0    {ts(7)} 0    {ts(7)+tedge} {vdd - fall(2, 7)})
VN2  SN2  0 PWL(0 {vdd} {ts(7)} {vdd} {ts(7)+tedge} {vdd - rise(2, 7)})

* L0 of the higher side, decision D1
VP0  SP0  0 PWL(0 0    {ts(8)} 0    {ts(8)+tedge} {rise(1, 8)})
VN0  SN0  0 PWL(0 0    {ts(8)} 0    {ts(8)+tedge} {vdd - fall(1, 8)})

* source resistance
RP0  SP0  IP0  50
RP1  SP1  IP1  50
RP2  SP2  IP2  50
RP3  SP3  IP3  50
RP4  SP4  IP4  50
RP5  SP5  IP5  50
RP6  SP6  IP6  50
RP7  SP7  IP7  50
RP8  SP8  IP8  50
RP9  SP9  IP9  50
RP10 SP10 IP10 50
RP11 SP11 IP11 50
RP12 SP12 IP12 50
RP13 SP13 IP13 50
RP14 SP14 IP14 50
RN0  SN0  IN0  50
RN1  SN1  IN1  50
RN2  SN2  IN2  50
RN3  SN3  IN3  50
RN4  SN4  IN4  50
RN5  SN5  IN5  50
RN6  SN6  IN6  50
RN7  SN7  IN7  50
RN8  SN8  IN8  50
RN9  SN9  IN9  50
RN10 SN10 IN10 50
RN11 SN11 IN11 50
RN12 SN12 IN12 50
RN13 SN13 IN13 50
RN14 SN14 IN14 50

* logic output buffers
XBP0  DP0  IP0  DVDD 0 sg13g2_buf_1
XBP1  DP1  IP1  DVDD 0 sg13g2_buf_1
XBP2  DP2  IP2  DVDD 0 sg13g2_buf_1
XBP3  DP3  IP3  DVDD 0 sg13g2_buf_1
XBP4  DP4  IP4  DVDD 0 sg13g2_buf_1
XBP5  DP5  IP5  DVDD 0 sg13g2_buf_1
XBP6  DP6  IP6  DVDD 0 sg13g2_buf_1
XBP7  DP7  IP7  DVDD 0 sg13g2_buf_1
XBP8  DP8  IP8  DVDD 0 sg13g2_buf_1
XBP9  DP9  IP9  DVDD 0 sg13g2_buf_1
XBP10 DP10 IP10 DVDD 0 sg13g2_buf_1
XBP11 DP11 IP11 DVDD 0 sg13g2_buf_1
XBP12 DP12 IP12 DVDD 0 sg13g2_buf_1
XBP13 DP13 IP13 DVDD 0 sg13g2_buf_1
XBP14 DP14 IP14 DVDD 0 sg13g2_buf_1
XBN0  DN0  IN0  DVDD 0 sg13g2_buf_1
XBN1  DN1  IN1  DVDD 0 sg13g2_buf_1
XBN2  DN2  IN2  DVDD 0 sg13g2_buf_1
XBN3  DN3  IN3  DVDD 0 sg13g2_buf_1
XBN4  DN4  IN4  DVDD 0 sg13g2_buf_1
XBN5  DN5  IN5  DVDD 0 sg13g2_buf_1
XBN6  DN6  IN6  DVDD 0 sg13g2_buf_1
XBN7  DN7  IN7  DVDD 0 sg13g2_buf_1
XBN8  DN8  IN8  DVDD 0 sg13g2_buf_1
XBN9  DN9  IN9  DVDD 0 sg13g2_buf_1
XBN10 DN10 IN10 DVDD 0 sg13g2_buf_1
XBN11 DN11 IN11 DVDD 0 sg13g2_buf_1
XBN12 DN12 IN12 DVDD 0 sg13g2_buf_1
XBN13 DN13 IN13 DVDD 0 sg13g2_buf_1
XBN14 DN14 IN14 DVDD 0 sg13g2_buf_1

* ==============================================================================
* Drivers and DACs
* ==============================================================================

XDRP DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF 0 nitsar_drivers
XDRN DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF 0 nitsar_drivers

XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 0 nitsar_dac
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 0 nitsar_dac

* estimated top-plate loads
XLCP TOPP 0 cparasitic c=34f   $ comparator input
XLCN TOPN 0 cparasitic c=34f   $ comparator input
XLSP TOPP 0 cparasitic c=25f   $ off switch and its dummy
XLSN TOPN 0 cparasitic c=25f   $ off switch and its dummy

* The top plates float during conversion. They start from the sampled input
* around 0.6 V, held there only while the operating point is found.
.ic v(TOPP)={0.6 + vin/2} v(TOPN)={0.6 - vin/2}

* ==============================================================================
* Runs
* ==============================================================================

* Each run stops switching after decision "last" and holds 10 ns beyond the
* check edge, so one run gives both the value at the check edge and the settled
* value of that step. Earlier steps match the full conversion up to that edge.

.control
option noinit
save v(topp) v(topn)
let tclk  = 1/120e6
let codes = vector(2)
let codes[0] = 256
let codes[1] = 15
let worst  = 0*vector(8)
let maxerr = 0
let vbefore = 0

let c = 0
while c < 2
  let code_now = codes[c]
  alterparam code = $&code_now
  let k = 1
  while k <= 8
    alterparam last = $&k
    reset
    let tcheck = (k + 0.5)*tclk + 0.75e-9
    let tstop  = tcheck + 10e-9
    tran 0.1n $&tstop
    let vd = v(topp) - v(topn)
    if k = 1
      let vbefore = vd[0]
    end
    let later  = time ge tcheck
    let n      = floor(length(time)*(1 - mean(later)) + 0.5)
    let vcheck = vd[n - 1] + (vd[n] - vd[n - 1])*(tcheck - time[n - 1])/(time[n] - time[n - 1])
    let vsettled = vd[length(vd) - 1]

    * step direction and size
    let bit = floor(code_now/2^(9 - k)) - 2*floor(code_now/2^(10 - k))
    let direction = 1 - 2*bit
    let gain = (vsettled - vbefore)*direction/(lsb*2^(8 - k))
    if gain < 0.9 or gain > 1.02
      echo "Error: code $&code_now step $&k settled at $&gain of its ideal size"
    end

    * residual in the step direction, positive while the step is incomplete
    let err = (vsettled - vcheck)*direction/lsb
    echo "code $&code_now step $&k gain $&gain residual $&err LSB"
    if abs(err) > abs(worst[k - 1])
      let worst[k - 1] = err
    end
    if abs(err) > maxerr
      let maxerr = abs(err)
    end

    let vbefore = vsettled
    destroy all
    let k = k + 1
  end
  let c = c + 1
end

let e8 = worst[0]
let e7 = worst[1]
let e6 = worst[2]
let e5 = worst[3]
let e4 = worst[4]
let e3 = worst[5]
let e2 = worst[6]
let e1 = worst[7]
echo "max_error_lsb = $&maxerr"
echo "err_d8_lsb = $&e8"
echo "err_d7_lsb = $&e7"
echo "err_d6_lsb = $&e6"
echo "err_d5_lsb = $&e5"
echo "err_d4_lsb = $&e4"
echo "err_d3_lsb = $&e3"
echo "err_d2_lsb = $&e2"
echo "err_d1_lsb = $&e1"
.endc

.end
