model_noise: top-plate capacitance and comparator noise estimate
* ------------------------------------------------------------------------------
* model_noise.spice    Top-plate capacitance and comparator input noise
* ------------------------------------------------------------------------------

* The top plates are held at 0.6 V by the bench, the switch pair is in hold,
* the DACs in their sampling state and the comparator in reset, and the
* capacitance seen by TOPP is taken at 1 MHz.
*
* ngspice has no periodic noise, so the comparator's noise is estimated from
* its input pair and tail as simulated (pair.spice, copied from the cell
* netlist by the model bench) at the start of the integration phase: tail on,
* both drains held 0.175 V below AVDD, halfway through the first phase. Its
* drain currents are read through unit transimpedances.


* ==============================================================================
* Supplies and bench sources
* ==============================================================================

VAVDD AVDDS 0 {vdd}
RAVDD AVDDS AVDD 1
VDVDD DVDDS 0 {vdd}
RDVDD DVDDS DVDD 1
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10

VINP VINPS 0 0.6
VINN VINNS 0 0.6
RINP VINPS VINP 50
RINN VINNS VINN 50
VCKS CKSS 0 0
RCKS CKSS CK_SAMPLE 50

VCK CKS 0 0
RCK CKS CK 50
XBCK CKC CK DVDD 0 sg13g2_buf_1

VTP TOPP 0 DC 0.6 AC 1
VTN TOPN 0 DC 0.6

* ==============================================================================
* Switch pair, DACs, drivers and comparator
* ==============================================================================

XSWITCH VINP VINN TOPP TOPN CK_SAMPLE AVDD 0 nitsar_switch
XDACP TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 0 nitsar_dac
XDACN TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 0 nitsar_dac
XDRP 0 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF 0 nitsar_drivers
XDRN 0 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF 0 nitsar_drivers
XCOMP TOPP TOPN CKC CMP AVDD 0 nitsar_comparator
XBCMP CMP_BUF CMP DVDD 0 sg13g2_buf_1

.nodeset v(xswitch.vgate_p)=0 v(xswitch.vgate_n)=0 v(xswitch.base_p)=0 v(xswitch.base_n)=0
+ v(xswitch.mid_p)=0 v(xswitch.mid_n)=0

* ==============================================================================
* Input pair
* ==============================================================================

VPI PINP 0 DC 0.6 AC 1
VPN PINN 0 DC 0.6
VPC PCLK 0 {vdd}
VXA PXA 0 {vdd - 0.175}
VXB PXB 0 {vdd - 0.175}
HA OUTA 0 VXA 1
HB OUTB 0 VXB 1
.include pair.spice

* ==============================================================================
* Runs
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let top_cap = mag(i(vtp))/(2*pi*1e6)
echo "top_cap_f = $&top_cap"
noise v(outa, outb) vpi dec 10 1meg 10g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
quit
.endc

.end
