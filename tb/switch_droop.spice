switch_droop: hold droop of the switch pair with the input stepped across full scale
* ------------------------------------------------------------------------------
* switch_droop.spice    Switch pair hold droop on both DACs
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_switch.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice

* ==============================================================================
* Sources
* ==============================================================================

* supplies
VAVDD avdd_source 0    {vdd}
RAVDD avdd_source avdd 1
VDVDD dvdd_source 0    {vdd}
RDVDD dvdd_source dvdd 1
VVREF vref_source 0    {vref}
RVREF vref_source vref 10

* sample clock, falling edges at 45, 145 and 245 ns
VCK ck_source 0 PULSE(0 {vdd} 20n 100p 100p 24.9n 100n)
RCK ck_source ck_sample 50

* input at the positive full-scale end, stepped to the negative end after the
* 145 ns sample, then over-range: 1.1 V / 0.1 V tracked from 220 ns, sampled at
* 245 ns and stepped to 0.1 V / 1.1 V after it, all with 1 ns ramps
VINP vinp_source 0 PWL(0 1.0 149.5n 1.0 150.5n 0.2 220.5n 0.2 221.5n 1.1 249.5n 1.1 250.5n 0.1)
VINN vinn_source 0 PWL(0 0.2 149.5n 0.2 150.5n 1.0 220.5n 1.0 221.5n 0.1 249.5n 0.1 250.5n 1.1)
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
save v(topp) v(topn) v(vinp) v(vinn) v(ck_sample) v(ck_source) v(avdd)
+ v(xswitch.hold) v(xswitch.track)
+ v(xswitch.vgate_p) v(xswitch.boost_p) v(xswitch.base_p) v(xswitch.pass_p) v(xswitch.mid_p)
+ v(xswitch.vgate_n) v(xswitch.boost_n) v(xswitch.base_n) v(xswitch.pass_n) v(xswitch.mid_n)
tran 0.1n 320n

* boosted gate-source voltage at 1.0 V input, just before the sampling edge
let gate_source = v(xswitch.vgate_p) - v(vinp)
meas tran vgs_boost_v find gate_source at=144.5n

* hold voltage from the first decision (4 ns) to just before tracking (74.5 ns)
let difference = v(topp) - v(topn)
meas tran hold_start_v find difference at=149n
meas tran hold_end_v find difference at=219.5n
let droop_mv = abs(hold_end_v - hold_start_v) * 1000
echo "droop_mv = $&droop_mv"

* gate fall after the 145 ns edge, both sides
* The last crossing is taken, and a gate that rises above 50 mV again before
* the next track counts as not fallen.
meas tran clock_high find v(ck_source) at=140n
let clock_half = clock_high / 2
meas tran edge_at when v(ck_sample)=$&clock_half fall=1 from=140n to=150n
meas tran fall_p when v(xswitch.vgate_p)=0.05 fall=last from=145n to=219n
meas tran fall_n when v(xswitch.vgate_n)=0.05 fall=last from=145n to=219n
let fall_at = fall_p
if fall_n > fall_p
  let fall_at = fall_n
end
let peak_from = fall_at + 0.5e-9
meas tran rest_p max v(xswitch.vgate_p) from=$&peak_from to=219n
meas tran rest_n max v(xswitch.vgate_n) from=$&peak_from to=219n
if rest_p > 0.05 or rest_n > 0.05
  let fall_at = 219e-9
end
let gate_fall_ns = (fall_at - edge_at) * 1e9
echo "gate_fall_ns = $&gate_fall_ns"

* every switch node for the terminal check
set wr_vecnames
set wr_singlescale
wrdata terminals.txt v(vinp) v(vinn) v(topp) v(topn) v(ck_sample) v(avdd)
+ v(xswitch.hold) v(xswitch.track)
+ v(xswitch.vgate_p) v(xswitch.boost_p) v(xswitch.base_p) v(xswitch.pass_p) v(xswitch.mid_p)
+ v(xswitch.vgate_n) v(xswitch.boost_n) v(xswitch.base_n) v(xswitch.pass_n) v(xswitch.mid_n)
.endc

.end
