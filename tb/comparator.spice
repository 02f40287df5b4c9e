comparator: delay of a 2 mV decision of either sign, driven from both DACs
* ------------------------------------------------------------------------------
* comparator.spice    Comparator delay from the DAC top plates
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_comparator.spice
.include ../circuit/nitsar_dac.spice
.include ../circuit/nitsar_drivers.spice

* ==============================================================================
* Timing
* ==============================================================================

.param tclk  = {1/120e6}
.param tedge = 100p
.param vdiff = 2m
.param tflip = 17n
.param rise1 = {tclk/2}
.param rise2 = {rise1 + 12*tclk}

* ==============================================================================
* Supplies and reference
* ==============================================================================

VAVDD AVDDS 0 {vdd}
RAVDD AVDDS AVDD 1
VDVDD DVDDS 0 {vdd}
RDVDD DVDDS DVDD 1
VVREF VREFS 0 {vref}
RVREF VREFS VREF 10

* ==============================================================================
* DACs in the sampling state
* ==============================================================================

* A halves and L0 at VREF, B halves at VSS
XDRP 0 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 VREF 0 nitsar_drivers
XDRN 0 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD 0 DVDD
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 VREF 0 nitsar_drivers

XDACP INP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 0 nitsar_dac
XDACN INN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 0 nitsar_dac

* off switch and its dummy, estimated
* The top-plate wiring is the drawn DAC's own and needs no estimate.
XLSP INP 0 cparasitic c=25f
XLSN INN 0 cparasitic c=25f

* ==============================================================================
* Top-plate levels
* ==============================================================================

* The top plates start at +2 mV around 0.6 V. A 5 kOhm kit resistor from each
* bench source flips them to -2 mV after R2, with a time constant near 12 ns,
* and leaves them floating on the scale of one decision.
VTP TPS 0 PWL(0 {0.6 + vdiff/2} {tflip} {0.6 + vdiff/2} {tflip + tedge} {0.6 - vdiff/2})
VTN TNS 0 PWL(0 {0.6 - vdiff/2} {tflip} {0.6 - vdiff/2} {tflip + tedge} {0.6 + vdiff/2})
XRTP TPS INP 0 rppd w=0.5u l=10u
XRTN TNS INN 0 rppd w=0.5u l=10u

.ic v(INP)={0.6 + vdiff/2} v(INN)={0.6 - vdiff/2}

* ==============================================================================
* Comparator clock
* ==============================================================================

* CLK at 120 MHz gated to R1 and R2 at +2 mV and to R13 at -2 mV. CMP rises
* at R1, holds at R2 and falls at R13.
VCLK CLKS 0 PWL(0 0
+ {rise1}              0     {rise1 + tedge}              {vdd}
+ {rise1 + tclk/2}     {vdd} {rise1 + tclk/2 + tedge}     0
+ {rise1 + tclk}       0     {rise1 + tclk + tedge}       {vdd}
+ {rise1 + 1.5*tclk}   {vdd} {rise1 + 1.5*tclk + tedge}   0
+ {rise2}              0     {rise2 + tedge}              {vdd}
+ {rise2 + tclk/2}     {vdd} {rise2 + tclk/2 + tedge}     0)
RCLK CLKS CLK 50

* CKC as the macro makes it, through the CLK input buffer and the kit clock
* gate, held enabled
XBCK CLK_BUF CLK DVDD 0 sg13g2_buf_4
XGCK CKC CLK_BUF DVDD DVDD 0 sg13g2_lgcp_1

* ==============================================================================
* Comparator and its load
* ==============================================================================

XCOMP INP INN CKC CMP AVDD 0 nitsar_comparator
XLCMP CMP 0 cparasitic c=5f   $ wire to the logic
XBCMP CMP_BUF CMP DVDD 0 sg13g2_buf_1

* The output latch has no defined state at power-up.
.ic v(CMP)=0 v(XCOMP.CMP_B)={vdd}

* ==============================================================================
* Measurements
* ==============================================================================

* The falling target is searched only from R13 on, so a wrong decision at R1,
* R2 or R13 leaves one of the two without a crossing and voids the run.
.tran 10p {rise2 + tclk}
.save v(CKC) v(CMP)

.meas tran t_rise TRIG v(CKC) VAL={vdd/2} RISE=1 TARG v(CMP) VAL={vdd/2} RISE=1
.meas tran t_fall TRIG v(CKC) VAL={vdd/2} RISE=3 TARG v(CMP) VAL={vdd/2} FALL=1 TD={rise2 - 1n}
.meas tran delay_rise_ns param='t_rise*1e9'
.meas tran delay_fall_ns param='t_fall*1e9'
.meas tran delay_ns param='max(t_rise, t_fall)*1e9'

.end
