switch_recovery: first held value after a supply dip and after power-up
* ------------------------------------------------------------------------------
* switch_recovery.spice    Switch pair recovery from supply disturbances
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_switch.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice

* ==============================================================================
* Timing
* ==============================================================================

* Sampling edges every 100 ns from edge0, once the supplies are up. The
* first is taken after the power-up ramp, the third across the AVDD dip and
* the fifth is the undisturbed reference.
.param ramp     = 10u
.param edge0    = 10.075u
.param dip_edge = {edge0 + 200n}
.param dip      = 0.2

* ==============================================================================
* Sources
* ==============================================================================

* supplies, ramped together with CK_SAMPLE low, and AVDD dipped across the
* third edge with 2 ns ramps
VAVDD avdd_source 0 PWL(0 0 {ramp} {vdd} {dip_edge - 6n} {vdd} {dip_edge - 4n} {vdd - dip}
+ {dip_edge + 1n} {vdd - dip} {dip_edge + 3n} {vdd})
RAVDD avdd_source avdd 1
VDVDD dvdd_source 0 PWL(0 0 {ramp} {vdd})
RDVDD dvdd_source dvdd 1
VVREF vref_source 0 PWL(0 0 {ramp} {vref})
RVREF vref_source vref 10

* sample clock, tracking for 25 ns before each edge
VCK ck_source 0 PULSE(0 {vdd} {edge0 - 25n - 50p} 100p 100p 24.9n 100n)
RCK ck_source ck_sample 50

* Input at 1.0 V / 0.2 V from about 3 ns before tracking until 5 ns after the
* edge, and at the opposite end for the rest of the hold and the ramp. A
* switch that is not fully off in the hold then moves the held value by
* most of full scale.
VINP vinp_source 0 PULSE(0.2 1.0 {edge0 - 28.5n} 1n 1n 32n 100n)
VINN vinn_source 0 PULSE(1.0 0.2 {edge0 - 28.5n} 1n 1n 32n 100n)
RINP vinp_source vinp 50
RINN vinn_source vinn 50

* ==============================================================================
* Switch pair, DACs and drivers
* ==============================================================================

XSWITCH vinp vinn topp topn ck_sample avdd 0 nitsar_switch

* The top plates float in DC; they start discharged, like every other node
* with the supplies at 0 V.
.ic v(topp)=0 v(topn)=0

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
save v(topp) v(topn)

* The 2 ns step limit keeps the ramp cheap. Every edge is a breakpoint, so
* the step still shrinks to picoseconds there.
tran 0.5n 10.546u 0 2n

* held difference at the first decision (4 ns) and at the end of the hold
* (70 ns) after the ramp (10.075 us), dip (10.275 us) and reference edges
let difference = v(topp) - v(topn)
meas tran ramp_early_v      find difference at=10.079u
meas tran ramp_late_v       find difference at=10.145u
meas tran dip_early_v       find difference at=10.279u
meas tran dip_late_v        find difference at=10.345u
meas tran reference_early_v find difference at=10.479u
meas tran reference_late_v  find difference at=10.545u

* errors against the reference, in LSB of 1.6 V / 512
let lsb = 1.6 / 512
let ramp_early = abs(ramp_early_v - reference_early_v) / lsb
let ramp_late = abs(ramp_late_v - reference_late_v) / lsb
let dip_early = abs(dip_early_v - reference_early_v) / lsb
let dip_late = abs(dip_late_v - reference_late_v) / lsb
let ramp_error_lsb = (ramp_early + ramp_late + abs(ramp_early - ramp_late)) / 2
let dip_error_lsb = (dip_early + dip_late + abs(dip_early - dip_late)) / 2
let recovery_error_lsb = (ramp_error_lsb + dip_error_lsb + abs(ramp_error_lsb - dip_error_lsb)) / 2
echo "dip_error_lsb = $&dip_error_lsb"
echo "ramp_error_lsb = $&ramp_error_lsb"
echo "recovery_error_lsb = $&recovery_error_lsb"
.endc

.end
