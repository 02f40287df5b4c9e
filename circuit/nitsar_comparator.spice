* ------------------------------------------------------------------------------
* nitsar_comparator.spice    StrongARM comparator with output latch
* ------------------------------------------------------------------------------

.subckt nitsar_comparator INP INN CKC CMP AVDD VSS

* ==============================================================================
* Clock buffer
* ==============================================================================

* The long-channel second stage sets 0.41 ns from CKC to CLKI at tt
* (0.59 ns at slow_cold, extracted). The comparator therefore resets late and
* the DAC settles in the low phase of the clock.
XB1N  CLK1  CKC   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u         $ minimum, light load on the kit buffer
XB1P  CLK1  CKC   AVDD AVDD sg13_lv_pmos w=0.6u  l=0.13u
XB2N  CLK2  CLK1  VSS  VSS  sg13_lv_nmos w=0.15u l=0.6u          $ delay stage, L sets the delay with the drawn wiring
XB2P  CLK2  CLK1  AVDD AVDD sg13_lv_pmos w=0.6u  l=0.6u          $ four times the NMOS for equal edge delays
XB3N  CLK3  CLK2  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u         $ restores a sharp edge
XB3P  CLK3  CLK2  AVDD AVDD sg13_lv_pmos w=0.6u  l=0.13u
XB4N  CLKI  CLK3  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=2    $ drives the tail and four reset gates
XB4P  CLKI  CLK3  AVDD AVDD sg13_lv_pmos w=2u    l=0.13u ng=2

* ==============================================================================
* StrongARM latch
* ==============================================================================

* tail
XM0   TAIL  CLKI  VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=2    $ weak tail keeps gain ahead of M3/M4, yet 1.85 ns extracted at ss, 1.08 V, 125 C

* input pair
* Each side is 20u/0.2u, 4 um2 for 10 mV offset at 3 sigma with the latch
* share, and a short L for high Vth and gm/Id. It is drawn as four two-finger
* units a side in one row, ABBAABBA, with the drains inside, so XA and XB
* get four equal drains. The end dummies are off and shorted to TAIL.
XM1A  XA    INP   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM1B  XA    INP   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM1C  XA    INP   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM1D  XA    INP   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM2A  XB    INN   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM2B  XB    INN   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM2C  XB    INN   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XM2D  XB    INN   TAIL VSS  sg13_lv_nmos w=5u    l=0.2u  ng=2
XMD1  TAIL  VSS   TAIL VSS  sg13_lv_nmos w=2.5u  l=0.2u
XMD2  TAIL  VSS   TAIL VSS  sg13_lv_nmos w=2.5u  l=0.2u

* cross-coupled pair
XM3   OA    OB    XA   VSS  sg13_lv_nmos w=1.6u  l=0.4u  ng=2    $ 0.64 um2, its offset enters divided by the first-phase gain
XM4   OB    OA    XB   VSS  sg13_lv_nmos w=1.6u  l=0.4u  ng=2    $ as XM3
XM5   OA    OB    AVDD AVDD sg13_lv_pmos w=2u    l=0.3u  ng=2    $ strong enough to hold the common-mode dip above the inverter threshold at fast_hot
XM6   OB    OA    AVDD AVDD sg13_lv_pmos w=2u    l=0.3u  ng=2    $ as XM5

* reset
XM7   OA    CLKI  AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u         $ resets in well under the 4 ns low phase
XM8   OB    CLKI  AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u
XM9   XA    CLKI  AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u         $ full X precharge, no memory of the last decision
XM10  XB    CLKI  AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u

* ==============================================================================
* Output latch
* ==============================================================================

* first inverters
* Their threshold is skewed low so that the common-mode dip of OA and OB
* during regeneration does not reach the latch as a decision on both sides.
XI1N  SETA  OA    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u         $ low threshold, about 0.45 AVDD, drives the second inverter fast
XI1P  SETA  OA    AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u
XI2N  SETB  OB    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u         $ as XI1N
XI2P  SETB  OB    AVDD AVDD sg13_lv_pmos w=0.5u  l=0.13u

* second inverters
XJ1N  SETA_B SETA VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u         $ minimum, drives one gate
XJ1P  SETA_B SETA AVDD AVDD sg13_lv_pmos w=0.6u  l=0.13u
XJ2N  SETB_B SETB VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XJ2P  SETB_B SETB AVDD AVDD sg13_lv_pmos w=0.6u  l=0.13u

* set and reset drivers
* CMP is pulled up from side A and down from side B, and CMP_B the other way,
* so both edges of CMP are at most three gates from the StrongARM.
XDAP  CMP   SETA_B AVDD AVDD sg13_lv_pmos w=1u   l=0.13u         $ overrides the keeper, drives the logic input buffer
XDBN  CMP   SETB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDBP  CMP_B SETB_B AVDD AVDD sg13_lv_pmos w=1u   l=0.13u         $ mirror of XDAP, equal loads on both sides
XDAN  CMP_B SETA   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* keeper, holds CMP while the StrongARM resets
XK1N  CMP_B CMP   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u          $ weak, long channel
XK1P  CMP_B CMP   AVDD AVDD sg13_lv_pmos w=0.15u l=0.5u
XK2N  CMP   CMP_B VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u
XK2P  CMP   CMP_B AVDD AVDD sg13_lv_pmos w=0.15u l=0.5u

.ends nitsar_comparator
