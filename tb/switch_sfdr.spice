switch_sfdr: sampled-value SFDR of the switch pair on both DACs
* ------------------------------------------------------------------------------
* switch_sfdr.spice    Switch pair SFDR on both DACs
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_switch.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice

* ==============================================================================
* Sources
* ==============================================================================

.param fin = {31 / 64 * 10meg}

* supplies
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

* The top plates float in DC, which leaves the cold operating point singular,
* and the bootstrap has a second DC solution with its gate up. Both are pinned
* to the hold state for the operating point only.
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
* Run and measurements
* ==============================================================================

.control
save v(topp) v(topn) v(vinp) v(vinn) v(ck_sample) v(avdd) v(avdd_source) i(VAVDD)
+ v(xswitch.hold) v(xswitch.track)
+ v(xswitch.vgate_p) v(xswitch.boost_p) v(xswitch.base_p) v(xswitch.pass_p) v(xswitch.mid_p)
+ v(xswitch.vgate_n) v(xswitch.boost_n) v(xswitch.base_n) v(xswitch.pass_n) v(xswitch.mid_n)
tran 0.5n 6466n

* held values, 20 ns after each falling edge, once the gate is fully down
let difference = v(topp) - v(topn)
let gate_source = v(xswitch.vgate_p) - v(vinp)
let values = vector(64)
let times = vector(64)
let highest_input = 0
let vgs_boost_v = 0
let k = 0
dowhile k < 64
  let sample_at = 165n + k * 100n
  meas tran held find difference at=$&sample_at
  let values[k] = held
  let times[k] = sample_at
  let edge_at = sample_at - 20.5n
  meas tran input find v(vinp) at=$&edge_at
  meas tran boost find gate_source at=$&edge_at
  if input > highest_input
    let highest_input = input
    let vgs_boost_v = boost
  end
  let k = k + 1
end
let vgs_boost_ratio = vgs_boost_v / v(avdd_source)[0]
echo "vgs_boost_v = $&vgs_boost_v"
echo "vgs_boost_ratio = $&vgs_boost_ratio"
echo "vgs_input_v = $&highest_input"

* switch pair power over 62 whole periods
let supply_power = -i(VAVDD) * v(avdd_source)
meas tran supply_average avg supply_power from=145n to=6345n
let power_uw = supply_average * 1e6
echo "power_uw = $&power_uw"

* every switch node for the terminal check
set wr_vecnames
set wr_singlescale
wrdata terminals.txt v(vinp) v(vinn) v(topp) v(topn) v(ck_sample) v(avdd)
+ v(xswitch.hold) v(xswitch.track)
+ v(xswitch.vgate_p) v(xswitch.boost_p) v(xswitch.base_p) v(xswitch.pass_p) v(xswitch.mid_p)
+ v(xswitch.vgate_n) v(xswitch.boost_n) v(xswitch.base_n) v(xswitch.pass_n) v(xswitch.mid_n)

setplot new
let time = tran1.times
let difference = tran1.values
setscale time
wrdata samples.txt difference
.endc

.end
