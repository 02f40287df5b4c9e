model_switch: held values of the switch pair on both DACs for the model
* ------------------------------------------------------------------------------
* model_switch.spice    Switch pair sampling a full-scale sine, for the model
* ------------------------------------------------------------------------------

* The bench of switch_sfdr with only the held values saved. The model bench
* fits the switch's harmonics to them.

.param fin = {31 / 64 * 10meg}

* ==============================================================================
* Sources
* ==============================================================================

VAVDD avdd_source 0    {vdd}
RAVDD avdd_source avdd 1
VDVDD dvdd_source 0    {vdd}
RDVDD dvdd_source dvdd 1
VVREF vref_source 0    {vref}
RVREF vref_source vref 10

* sample clock, first falling edge at 45 ns
VCK ck_source 0 PULSE(0 {vdd} 20n 100p 100p 24.9n 100n)
RCK ck_source ck_sample 50

* full-scale differential input, 31 cycles in 64 samples
VINP vinp_source 0 SIN(0.6  0.4 {fin} 0 0 30)
VINN vinn_source 0 SIN(0.6 -0.4 {fin} 0 0 30)
RINP vinp_source vinp 50
RINN vinn_source vinn 50

* ==============================================================================
* Switch pair, DACs and drivers
* ==============================================================================

XSWITCH vinp vinn topp topn ck_sample avdd 0 nitsar_switch

* The top plates float in DC and the bootstrap has a second DC solution with
* its gate up, so both are pinned to the hold state for the operating point.
.ic v(topp)=0.6 v(topn)=0.6
.nodeset v(xswitch.vgate_p)=0 v(xswitch.vgate_n)=0 v(xswitch.base_p)=0 v(xswitch.base_n)=0
+ v(xswitch.mid_p)=0 v(xswitch.mid_n)=0

* bottom plates in the sampling state: L0 and A halves at VREF, B halves at VSS
XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 0 nitsar_dac
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 0 nitsar_dac
XDRVP 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 vref 0 nitsar_drivers
XDRVN 0 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 vref 0 nitsar_drivers

* ==============================================================================
* Run
* ==============================================================================

* held values 20 ns after each falling edge, once the gate is fully down
.control
save v(topp) v(topn)
tran 0.5n 6466n
let difference = v(topp) - v(topn)
let values = vector(64)
let times = vector(64)
let k = 0
dowhile k < 64
  let sample_at = 165n + k * 100n
  meas tran held find difference at=$&sample_at
  let values[k] = held
  let times[k] = sample_at
  let k = k + 1
end
setplot new
let time = tran1.times
let difference = tran1.values
setscale time
set wr_vecnames
set wr_singlescale
wrdata samples.txt difference
quit
.endc

.end
