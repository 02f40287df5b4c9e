* ------------------------------------------------------------------------------
* nitsar_switch.spice    Bootstrapped sampling switch pair
* ------------------------------------------------------------------------------

.subckt nitsar_switch VINP VINN TOPP TOPN CK_SAMPLE AVDD VSS

* ==============================================================================
* Clock levels
* ==============================================================================

* The first inverter is kept small. A larger one couples the CK_SAMPLE edge
* onto HOLD and takes it 30 mV below VSS just before the edge, which the
* bottom-plate devices see against a 1.1 V input at 1.08 V.
XC1N HOLD  CK_SAMPLE VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ HOLD dips under 20 mV
XC1P HOLD  CK_SAMPLE AVDD AVDD sg13_lv_pmos w=1u   l=0.13u  $ gate below 50 mV in 0.65 ns, slow_cold
XC2N TRACK HOLD      VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ drives three gates a side
XC2P TRACK HOLD      AVDD AVDD sg13_lv_pmos w=2u   l=0.13u

* ==============================================================================
* Positive side
* ==============================================================================

* sampling
* Four main and four dummy blocks are interleaved in the layout, so each
* block is written once here.
XMAIN_P0  TOPP VGATE_P VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ Ron 60 ohm at 1.0 V input, slow_cold
XDUMMY_P0 TOPP VSS     VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ same as main so feedthrough cancels
XMAIN_P1  TOPP VGATE_P VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_P1 TOPP VSS     VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMAIN_P2  TOPP VGATE_P VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_P2 TOPP VSS     VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMAIN_P3  TOPP VGATE_P VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_P3 TOPP VSS     VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2

* bootstrap
* The base is connected to the input by clock levels, so at the sampling edge
* it lets go of the input before the gate falls and draws almost no current
* from it while the main device is still on. Its devices are kept small beside
* XPASSDN_P, so that at track start PASS_P is down before the base rises.
XBOOST_P   BOOST_P BASE_P  cap_cmim w=45u l=45u                         $ 2.7 pF at bcs, 25x the 108 fF drawn boost load
XCHARGE_P  BOOST_P VGATE_P AVDD    BOOST_P sg13_lv_pmos w=2u   l=0.13u  $ recharges within the first hold
XBOTTOM_P  BASE_P  HOLD    VSS     VSS     sg13_lv_nmos w=2u   l=0.13u  $ takes the cluster down with the gate
XBASE_P    BASE_P  TRACK   VINP    VSS     sg13_lv_nmos w=1u   l=0.13u  $ lower input range, holds the base up at track start
XBASEHI_P  BASE_P  HOLD    VINP    AVDD    sg13_lv_pmos w=1u   l=0.13u  $ upper input range, 4x wider starts to lose the race

* pass device
XPASS_P    VGATE_P PASS_P  BOOST_P BOOST_P sg13_lv_pmos w=3u   l=0.13u  $ gate at 90% within 1 ns of track start
XPASSUP_P  PASS_P  TRACK   AVDD    AVDD    sg13_lv_pmos w=2u   l=0.13u  $ beats XFOLLOW_P at the sampling edge
XPASSDN_P  PASS_P  TRACK   BASE_P  VSS     sg13_lv_nmos w=2u   l=0.13u  $ turns the pass device on before the base rises
XFOLLOW_P  PASS_P  VGATE_P BASE_P  VSS     sg13_lv_nmos w=0.5u l=0.13u  $ keeps PASS_P at the input in track, weak

* gate pull-down
* XMIDUP_P holds MID_P at AVDD in track, so the cascode sees only the input
* level across it there. MID_P then falls no further than the pull-down
* ratio lets it while the gate comes down.
XCASC_P    VGATE_P AVDD    MID_P   VSS     sg13_lv_nmos w=8u   l=0.13u  $ wide, at most 1.37 V across it at the edge
XPULL_P    MID_P   HOLD    VSS     VSS     sg13_lv_nmos w=1u   l=0.13u  $ narrow, sets the fall current
XMIDUP_P   MID_P   HOLD    AVDD    AVDD    sg13_lv_pmos w=0.5u l=0.13u  $ only holds the node

* ==============================================================================
* Negative side
* ==============================================================================

* sampling
XMAIN_N0  TOPN VGATE_N VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ Ron 60 ohm at 1.0 V input, slow_cold
XDUMMY_N0 TOPN VSS     VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ same as main so feedthrough cancels
XMAIN_N1  TOPN VGATE_N VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_N1 TOPN VSS     VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMAIN_N2  TOPN VGATE_N VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_N2 TOPN VSS     VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMAIN_N3  TOPN VGATE_N VINN VSS sg13_lv_nmos w=5u l=0.13u ng=2
XDUMMY_N3 TOPN VSS     VINP VSS sg13_lv_nmos w=5u l=0.13u ng=2

* bootstrap
XBOOST_N   BOOST_N BASE_N  cap_cmim w=45u l=45u                         $ 2.7 pF at bcs, 25x the 108 fF drawn boost load
XCHARGE_N  BOOST_N VGATE_N AVDD    BOOST_N sg13_lv_pmos w=2u   l=0.13u  $ recharges within the first hold
XBOTTOM_N  BASE_N  HOLD    VSS     VSS     sg13_lv_nmos w=2u   l=0.13u  $ takes the cluster down with the gate
XBASE_N    BASE_N  TRACK   VINN    VSS     sg13_lv_nmos w=1u   l=0.13u  $ lower input range, holds the base up at track start
XBASEHI_N  BASE_N  HOLD    VINN    AVDD    sg13_lv_pmos w=1u   l=0.13u  $ upper input range, 4x wider starts to lose the race

* pass device
XPASS_N    VGATE_N PASS_N  BOOST_N BOOST_N sg13_lv_pmos w=3u   l=0.13u  $ gate at 90% within 1 ns of track start
XPASSUP_N  PASS_N  TRACK   AVDD    AVDD    sg13_lv_pmos w=2u   l=0.13u  $ beats XFOLLOW_N at the sampling edge
XPASSDN_N  PASS_N  TRACK   BASE_N  VSS     sg13_lv_nmos w=2u   l=0.13u  $ turns the pass device on before the base rises
XFOLLOW_N  PASS_N  VGATE_N BASE_N  VSS     sg13_lv_nmos w=0.5u l=0.13u  $ keeps PASS_N at the input in track, weak

* gate pull-down
XCASC_N    VGATE_N AVDD    MID_N   VSS     sg13_lv_nmos w=8u   l=0.13u  $ wide, at most 1.37 V across it at the edge
XPULL_N    MID_N   HOLD    VSS     VSS     sg13_lv_nmos w=1u   l=0.13u  $ narrow, sets the fall current
XMIDUP_N   MID_N   HOLD    AVDD    AVDD    sg13_lv_pmos w=0.5u l=0.13u  $ only holds the node

.ends nitsar_switch
