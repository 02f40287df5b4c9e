comparator_memory: threshold after a full-scale and after a small decision, driven from both DACs
* ------------------------------------------------------------------------------
* comparator_memory.spice    Comparator threshold shift after a large decision
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_comparator.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice
.include ../circuit/nitsar_decap.spice

* ==============================================================================
* Timing and residues
* ==============================================================================

* Each run makes two decisions, at R1 and R2. The first sees a residue of
* about +128, -128, +4 or -4 LSB, and the group 7 or group 2 step after it
* brings the second residue near the threshold, rlsb from it in LSB.
.param tclk  = {1/120e6}
.param tedge = 100p
.param tout  = 0.9n
.param lsb   = {vref/256}
.param gain0 = 0.969
.param dir7  = 1
.param dir2  = 0
.param rlsb  = 0
.param vfirst = {(rlsb + 128*gain0*dir7 + 4*gain0*dir2)*lsb}
.csparam half = {vdd/2}

.func up(d)   {d > 0 ? 1 : 0}
.func down(d) {d < 0 ? 1 : 0}

* ==============================================================================
* Supplies and reference
* ==============================================================================

VAVDD AVDDS 0 {vdd}
RAVDD AVDDS AVDD 1
VDVDD DVDDS 0 {vdd}
RDVDD DVDDS DVDD 1
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10
XDECAP VREF 0 nitsar_decap

* ==============================================================================
* Driver inputs
* ==============================================================================

* The step after the first decision reaches the buffer inputs tout after F1,
* as a decision of 1 (dir = 1) or 0 (dir = -1) would move it.
.param tstep = {tclk + tout}

* group 7
VP13 SP13 0 PWL(0 0     {tstep} 0     {tstep + tedge} {vdd*up(dir7)})
VP14 SP14 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd*(1 - down(dir7))})
VN13 SN13 0 PWL(0 0     {tstep} 0     {tstep + tedge} {vdd*down(dir7)})
VN14 SN14 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd*(1 - up(dir7))})

* group 2
VP3  SP3  0 PWL(0 0     {tstep} 0     {tstep + tedge} {vdd*up(dir2)})
VP4  SP4  0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd*(1 - down(dir2))})
VN3  SN3  0 PWL(0 0     {tstep} 0     {tstep + tedge} {vdd*down(dir2)})
VN4  SN4  0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd*(1 - up(dir2))})

* source resistance and logic output buffers
RP3  SP3  IP3  50
RP4  SP4  IP4  50
RP13 SP13 IP13 50
RP14 SP14 IP14 50
RN3  SN3  IN3  50
RN4  SN4  IN4  50
RN13 SN13 IN13 50
RN14 SN14 IN14 50
XBP3  DP3  IP3  DVDD 0 sg13g2_buf_1
XBP4  DP4  IP4  DVDD 0 sg13g2_buf_1
XBP13 DP13 IP13 DVDD 0 sg13g2_buf_1
XBP14 DP14 IP14 DVDD 0 sg13g2_buf_1
XBN3  DN3  IN3  DVDD 0 sg13g2_buf_1
XBN4  DN4  IN4  DVDD 0 sg13g2_buf_1
XBN13 DN13 IN13 DVDD 0 sg13g2_buf_1
XBN14 DN14 IN14 DVDD 0 sg13g2_buf_1

* ==============================================================================
* Drivers and DACs
* ==============================================================================

* L0 and groups 1, 3, 4, 5 and 6 stay in the sampling state: A halves and L0 at VREF,
* B halves at VSS.
XDRP 0 0 DVDD DP3 DP4 0 DVDD 0 DVDD 0 DVDD 0 DVDD DP13 DP14
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF 0 nitsar_drivers
XDRN 0 0 DVDD DN3 DN4 0 DVDD 0 DVDD 0 DVDD 0 DVDD DN13 DN14
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF 0 nitsar_drivers

XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 0 nitsar_dac
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 0 nitsar_dac

* estimated top-plate loads
XLSP TOPP 0 cparasitic c=25f   $ off switch and its dummy
XLSN TOPN 0 cparasitic c=25f
XLWP TOPP 0 cparasitic c=15f   $ top-plate wiring
XLWN TOPN 0 cparasitic c=15f

* The top plates float from the start, as after the sampling edge, and are
* held at the first residue only while the operating point is found.
.ic v(TOPP)={0.6 + vfirst/2} v(TOPN)={0.6 - vfirst/2}

* ==============================================================================
* Comparator clock
* ==============================================================================

* CLK at 120 MHz, gated to R1 and R2 as in a conversion
VCLK CLKS 0 PULSE(0 {vdd} {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
RCLK CLKS CLK 50
XBCLK CLK_BUF CLK DVDD 0 sg13g2_buf_4

VEN ENS 0 PWL(0 0 1n 0 {1n + tedge} {vdd} {2*tclk + 1n} {vdd} {2*tclk + 1n + tedge} 0)
REN ENS ENABLE_RAW 50
XBEN ENABLE ENABLE_RAW DVDD 0 sg13g2_buf_1
XGATE CKC CLK_BUF ENABLE DVDD 0 sg13g2_lgcp_1

* ==============================================================================
* Comparator and its load
* ==============================================================================

XCOMP TOPP TOPN CKC CMP AVDD 0 nitsar_comparator
XLCMP CMP 0 cparasitic c=5f   $ wire to the logic
XBCMP CMP_BUF CMP DVDD 0 sg13g2_buf_1

.ic v(CMP)=0 v(XCOMP.CMP_B)={vdd}

* ==============================================================================
* Threshold searches
* ==============================================================================

* Each search bisects rlsb over 4 LSB in a fixed number of runs. Every run
* appends its waveforms to memory.txt under its own vector names, and
* measure.memory takes the residues where CKC rises from them. The model's
* block runs lower searches and steps to run the large searches only.
.control
option noinit
save v(topp) v(topn) v(ckc) v(cmp)
set wr_singlescale
set wr_vecnames
set appendwrite
let dir7s = vector(4)
let dir2s = vector(4)
let dir7s[0] = 1
let dir7s[1] = -1
let dir7s[2] = 0
let dir7s[3] = 0
let dir2s[0] = 0
let dir2s[1] = 0
let dir2s[2] = 1
let dir2s[3] = -1
let searches = 4
let steps = 9
let lo = 0
let hi = 0
let mid = 0
let d7 = 0
let d2 = 0
let decided = 0
let c = 0
while c < searches
  let d7 = dir7s[c]
  let d2 = dir2s[c]
  alterparam dir7 = $&d7
  alterparam dir2 = $&d2
  let lo = -2
  let hi = 2
  let k = 0
  while k < steps
    let mid = (lo + hi)/2
    alterparam rlsb = $&mid
    reset
    tran 20p 17.3n
    let search = 0*time + c
    wrdata memory.txt v(topp) v(topn) v(ckc) v(cmp) search
    let decided = v(cmp)[length(time) - 1]
    if decided > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let c = c + 1
end
quit
.endc

.end
