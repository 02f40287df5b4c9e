* ------------------------------------------------------------------------------
* nitsar_drivers.spice    Bottom-plate drivers for one DAC side
* ------------------------------------------------------------------------------

* The PMOS turns on with only VREF of gate drive while the NMOS gets the full
* DVDD swing, so the pull-up is about four times wider. Groups 4 to 7 keep the
* same PMOS width per unit, and smaller steps need fewer time constants.
* Groups 3 to 7 are twice the width that the units alone need, because the
* drawn array adds 0.6 to 1.5 times the units' capacitance in bottom-plate
* wiring (extracted, 94 fF on B7 to 310 fF on B13).

.subckt nitsar_drivers D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 VREF VSS

* L0 and group 1 halves, 1 unit each
XMN0  B0  D0  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ minimum, 8 fF settles in tens of ps
XMP0  B0  D0  VREF VREF sg13_lv_pmos w=0.50u l=0.13u        $ near minimum, 1 LSB step needs 1.4 tau only
XMN1  B1  D1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ minimum
XMP1  B1  D1  VREF VREF sg13_lv_pmos w=0.50u l=0.13u        $ minimum
XMN2  B2  D2  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ minimum
XMP2  B2  D2  VREF VREF sg13_lv_pmos w=0.50u l=0.13u        $ minimum

* group 2 halves, 2 units each
XMN3  B3  D3  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ minimum
XMP3  B3  D3  VREF VREF sg13_lv_pmos w=0.50u l=0.13u        $ 17 fF, 4 LSB step needs 2.8 tau
XMN4  B4  D4  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ minimum
XMP4  B4  D4  VREF VREF sg13_lv_pmos w=0.50u l=0.13u        $ 17 fF, 4 LSB step needs 2.8 tau

* group 3 halves, 4 units each
XMN5  B5  D5  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u        $ twice minimum for the drawn wiring
XMP5  B5  D5  VREF VREF sg13_lv_pmos w=1.20u l=0.13u        $ 33 fF and wiring, 8 LSB step needs 3.5 tau
XMN6  B6  D6  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u        $ twice minimum for the drawn wiring
XMP6  B6  D6  VREF VREF sg13_lv_pmos w=1.20u l=0.13u        $ 33 fF and wiring, 8 LSB step needs 3.5 tau

* group 4 halves, 8 units each
XMN7  B7  D7  VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u        $ 66 fF and 94 fF of wiring
XMP7  B7  D7  VREF VREF sg13_lv_pmos w=2.00u l=0.13u        $ same width per unit as group 7
XMN8  B8  D8  VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u        $ as XMN7
XMP8  B8  D8  VREF VREF sg13_lv_pmos w=2.00u l=0.13u        $ as XMP7

* group 5 halves, 16 units each
XMN9  B9  D9  VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u        $ 133 fF and 147 fF of wiring
XMP9  B9  D9  VREF VREF sg13_lv_pmos w=4.00u l=0.13u ng=2   $ same width per unit as group 7
XMN10 B10 D10 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u        $ as XMN9
XMP10 B10 D10 VREF VREF sg13_lv_pmos w=4.00u l=0.13u ng=2   $ as XMP9

* group 6 halves, 32 units each
XMN11 B11 D11 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2   $ 266 fF and 277 fF of wiring
XMP11 B11 D11 VREF VREF sg13_lv_pmos w=8.00u l=0.13u ng=4   $ same width per unit as group 7
XMN12 B12 D12 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2   $ as XMN11
XMP12 B12 D12 VREF VREF sg13_lv_pmos w=8.00u l=0.13u ng=4   $ as XMP11

* group 7 halves, 64 units each
XMN13 B13 D13 VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2   $ full DVDD drive, settles ahead of the pull-up
XMP13 B13 D13 VREF VREF sg13_lv_pmos w=16.0u l=0.13u ng=8   $ 531 fF and 310 fF of wiring, 0.56 ns for 0.25 LSB at ss 1.08 V
XMN14 B14 D14 VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2   $ full DVDD drive, settles ahead of the pull-up
XMP14 B14 D14 VREF VREF sg13_lv_pmos w=16.0u l=0.13u ng=8   $ 531 fF and 310 fF of wiring, 0.56 ns for 0.25 LSB at ss 1.08 V

.ends nitsar_drivers
