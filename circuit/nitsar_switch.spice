* ------------------------------------------------------------------------------
* nitsar_switch.spice    Bootstrapped sampling switch pair
* ------------------------------------------------------------------------------

.subckt nitsar_switch VINP VINN TOPP TOPN CK_SAMPLE AVDD VSS

* ==============================================================================
* Clock generation
* ==============================================================================

* buffer
XI1N HOLD_EARLY CK_SAMPLE  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ 3 fF on the 50 ohm clock line
XI1P HOLD_EARLY CK_SAMPLE  AVDD AVDD sg13_lv_pmos w=2u   l=0.13u
XI2N TRACK      HOLD_EARLY VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ drives the delay line and two gates
XI2P TRACK      HOLD_EARLY AVDD AVDD sg13_lv_pmos w=2u   l=0.13u
XI1C HOLD_EARLY VSS cap_cmim w=3.7u l=3.7u                        $ 20 fF, keeps edge coupling inside the rails
XI2C TRACK      VSS cap_cmim w=3.7u l=3.7u                        $ 20 fF, as above

* delay line
* Each stage is a short-channel inverter into a MIM load. A long-channel chain
* couples its input edge onto its output and overshoots the rail.
XD1N DELAY1 TRACK  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, the load sets the delay
XD1P DELAY1 TRACK  AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
XD1C DELAY1 VSS cap_cmim w=4.2u l=4.2u                   $ 26 fF, 0.1 ns a stage
XD2N DELAY2 DELAY1 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XD2P DELAY2 DELAY1 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
XD2C DELAY2 VSS cap_cmim w=4.2u l=4.2u
XD3N DELAY3 DELAY2 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XD3P DELAY3 DELAY2 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
XD3C DELAY3 VSS cap_cmim w=4.2u l=4.2u
XD4N DELAY4 DELAY3 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XD4P DELAY4 DELAY3 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
XD4C DELAY4 VSS cap_cmim w=4.2u l=4.2u
XD5N DELAY5 DELAY4 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XD5P DELAY5 DELAY4 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u
XD5C DELAY5 VSS cap_cmim w=4.2u l=4.2u

* base reset, first off at track and last on at hold
* The early input sits at the bottom of each stack, which keeps the inner node
* inside the rails.
XRAN RESET_B DELAY5     RESET_M VSS  sg13_lv_nmos w=0.5u l=0.13u  $ drives one inverter
XRBN RESET_M HOLD_EARLY VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u
XRAP RESET_B HOLD_EARLY AVDD    AVDD sg13_lv_pmos w=0.5u l=0.13u
XRBP RESET_B DELAY5     AVDD    AVDD sg13_lv_pmos w=0.5u l=0.13u
XRON RESET   RESET_B    VSS     VSS  sg13_lv_nmos w=1u   l=0.13u  $ drives both reset gates
XROP RESET   RESET_B    AVDD    AVDD sg13_lv_pmos w=2u   l=0.13u

* base clamp, a strong reset once the boost cluster has come down
XLN  LATE    RESET   LATE_M  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XLR  LATE_M  AVDD    VSS     VSS  sg13_lv_nmos w=0.15u l=6u    $ slow fall, about 8 ns into the MIM load
XLMC LATE_M  VSS cap_cmim w=2u l=2u                           $ 6 fF, keeps the RESET edge off LATE_M
XLP  LATE    RESET   AVDD    AVDD sg13_lv_pmos w=1u    l=0.13u  $ fast rise at track
XLC  LATE    VSS cap_cmim w=5u l=5u                           $ 37 fF
XMAN CLAMP   LATE    VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMBN CLAMP   RESET_B VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMAP CLAMP   LATE    CLAMP_M AVDD sg13_lv_pmos w=2u    l=0.13u  $ drives both clamp gates
XMBP CLAMP_M RESET_B AVDD    AVDD sg13_lv_pmos w=2u    l=0.13u
XMON CLAMP_B CLAMP   VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ drives both enable gates
XMOP CLAMP_B CLAMP   AVDD    AVDD sg13_lv_pmos w=1u    l=0.13u
XMBC CLAMP_B VSS cap_cmim w=2.6u l=2.6u                       $ 10 fF, keeps gate coupling inside the rails

* base connect, on after the reset and off before the kick
XCAN CONNECT_B DELAY2    CONNECT_M VSS  sg13_lv_nmos w=0.5u l=0.13u  $ drives one inverter
XCBN CONNECT_M TRACK     VSS       VSS  sg13_lv_nmos w=0.5u l=0.13u
XCAP CONNECT_B TRACK     AVDD      AVDD sg13_lv_pmos w=0.5u l=0.13u
XCBP CONNECT_B DELAY2    AVDD      AVDD sg13_lv_pmos w=0.5u l=0.13u
XCON CONNECT   CONNECT_B VSS       VSS  sg13_lv_nmos w=1u   l=0.13u  $ drives both connect gates
XCOP CONNECT   CONNECT_B AVDD      AVDD sg13_lv_pmos w=2u   l=0.13u
XCOC CONNECT   VSS cap_cmim w=2.6u l=2.6u                        $ 10 fF, keeps base coupling inside the rails
XCBC CONNECT_B VSS cap_cmim w=2.6u l=2.6u                        $ 10 fF, as above

* kick, on before the reset and off once the base has reached the input
XKSN KICK_S TRACK  KICK_R VSS  sg13_lv_nmos w=0.3u  l=0.13u
XKSR KICK_R AVDD   VSS    VSS  sg13_lv_nmos w=0.15u l=4u    $ slow fall, about 3 ns into the MIM load
XKRC KICK_R VSS cap_cmim w=2u l=2u                          $ 6 fF, keeps the TRACK edge off KICK_R
XKSP KICK_S TRACK  AVDD   AVDD sg13_lv_pmos w=1u    l=0.13u  $ fast rise at the sampling edge
XKSC KICK_S VSS cap_cmim w=3.7u l=3.7u                      $ 20 fF
XKMN KICK_B KICK_S VSS    VSS  sg13_lv_nmos w=1u    l=0.13u  $ drives the kick driver
XKMP KICK_B KICK_S AVDD   AVDD sg13_lv_pmos w=2u    l=0.13u
XKON KICK   KICK_B VSS    VSS  sg13_lv_nmos w=3u    l=0.13u  $ drives both kick capacitors, 0.12 pF
XKOP KICK   KICK_B AVDD   AVDD sg13_lv_pmos w=6u    l=0.13u
XPON COMP   KICK   VSS    VSS  sg13_lv_nmos w=2u    l=0.13u  $ drives both compensation capacitors
XPOP COMP   KICK   AVDD   AVDD sg13_lv_pmos w=4u    l=0.13u

* ==============================================================================
* Positive side
* ==============================================================================
* At the sampling edge KICK lifts PASS_P, which turns XCASCODE_P on and takes
* the gate down to the base node rather than to VSS, so no device sees the
* boosted level against ground. XPASSUP_P then ties PASS_P to the boost node,
* where it sits at AVDD in hold and makes XCASCODE_P the AVDD-gated cascode of
* the slow reset and the clamp. At track the base first rises to the input
* with the whole boost cluster, and only then does KICK pull PASS_P down.

* sampling
XMAIN_P  TOPP VGATE_P VINP VSS sg13_lv_nmos w=20u l=0.13u ng=8  $ Ron 60 ohm at 1.0 V input, slow_cold
XDUMMY_P TOPP VSS     VINN VSS sg13_lv_nmos w=20u l=0.13u ng=8  $ same as main so feedthrough cancels

* bootstrap
XBOOST_P  BOOST_P  BASE_P    cap_cmim w=51u l=51u                            $ 3.5 pF at bcs, 23x the 0.15 pF boost load
XBASE_P   BASE_P   VGATE_P   VINP     VSS     sg13_lv_nmos w=4u   l=0.13u  $ base tracks the input within 0.3 ns
XPREN_P   BASE_P   CONNECT   VINP     VSS     sg13_lv_nmos w=0.5u l=0.13u  $ slow, so PASS_P keeps up with the boost node
XPREP_P   BASE_P   CONNECT_B VINP     AVDD    sg13_lv_pmos w=1u   l=0.13u  $ as above, for inputs near AVDD
XPASS_P   VGATE_P  PASS_P    BOOST_P  BOOST_P sg13_lv_pmos w=3u   l=0.13u  $ gate rises in 0.3 ns at track
XCHARGE_P CHARGE_P VGATE_P   BOOST_P  BOOST_P sg13_lv_pmos w=2u   l=0.13u  $ recharges 3.9 pF within the hold
XENABLE_P AVDD     CLAMP_B   CHARGE_P BOOST_P sg13_lv_pmos w=2u   l=0.13u  $ as above, late hold only
XCOMP_P   BASE_P   COMP      cap_cmim w=4.8u l=4.8u                          $ 35 fF, takes back the gate charge dumped on the base

* pass device control
XKICK_P     PASS_P KICK    cap_cmim w=6.3u l=6.3u                          $ 60 fF, moves PASS_P by 0.75 AVDD
XPASSUP_P   PASS_P VGATE_P BOOST_P BOOST_P sg13_lv_pmos w=0.3u l=0.13u  $ weak, loses to the kick at track
XPASSDOWN_P PASS_P VGATE_P BASE_P  VSS     sg13_lv_nmos w=0.3u l=0.5u   $ weak, loses to the kick at sampling

* gate pull-down
XCASCODE_P VGATE_P PASS_P BASE_P VSS sg13_lv_nmos w=2u   l=0.13u  $ gate falls to the base in 0.2 ns
XRESET_P   BASE_P  RESET  VSS    VSS sg13_lv_nmos w=0.3u l=2u     $ slow, so PASS_P keeps up with the boost node
XCLAMP_P   BASE_P  CLAMP  VSS    VSS sg13_lv_nmos w=2u   l=0.13u  $ holds the gate at VSS against input coupling

* estimated wire loads
XW_GATE_P  VGATE_P VSS cparasitic c=3f
XW_BOOST_P BOOST_P VSS cparasitic c=3f
XW_BASE_P  BASE_P  VSS cparasitic c=20f  $ boost cap bottom plate
XW_PASS_P  PASS_P  VSS cparasitic c=2f

* ==============================================================================
* Negative side
* ==============================================================================

* sampling
XMAIN_N  TOPN VGATE_N VINN VSS sg13_lv_nmos w=20u l=0.13u ng=8  $ Ron 60 ohm at 1.0 V input, slow_cold
XDUMMY_N TOPN VSS     VINP VSS sg13_lv_nmos w=20u l=0.13u ng=8  $ same as main so feedthrough cancels

* bootstrap
XBOOST_N  BOOST_N  BASE_N    cap_cmim w=51u l=51u                            $ 3.5 pF at bcs, 23x the 0.15 pF boost load
XBASE_N   BASE_N   VGATE_N   VINN     VSS     sg13_lv_nmos w=4u   l=0.13u  $ base tracks the input within 0.3 ns
XPREN_N   BASE_N   CONNECT   VINN     VSS     sg13_lv_nmos w=0.5u l=0.13u  $ slow, so PASS_N keeps up with the boost node
XPREP_N   BASE_N   CONNECT_B VINN     AVDD    sg13_lv_pmos w=1u   l=0.13u  $ as above, for inputs near AVDD
XPASS_N   VGATE_N  PASS_N    BOOST_N  BOOST_N sg13_lv_pmos w=3u   l=0.13u  $ gate rises in 0.3 ns at track
XCHARGE_N CHARGE_N VGATE_N   BOOST_N  BOOST_N sg13_lv_pmos w=2u   l=0.13u  $ recharges 3.9 pF within the hold
XENABLE_N AVDD     CLAMP_B   CHARGE_N BOOST_N sg13_lv_pmos w=2u   l=0.13u  $ as above, late hold only
XCOMP_N   BASE_N   COMP      cap_cmim w=4.8u l=4.8u                          $ 35 fF, takes back the gate charge dumped on the base

* pass device control
XKICK_N     PASS_N KICK    cap_cmim w=6.3u l=6.3u                          $ 60 fF, moves PASS_N by 0.75 AVDD
XPASSUP_N   PASS_N VGATE_N BOOST_N BOOST_N sg13_lv_pmos w=0.3u l=0.13u  $ weak, loses to the kick at track
XPASSDOWN_N PASS_N VGATE_N BASE_N  VSS     sg13_lv_nmos w=0.3u l=0.5u   $ weak, loses to the kick at sampling

* gate pull-down
XCASCODE_N VGATE_N PASS_N BASE_N VSS sg13_lv_nmos w=2u   l=0.13u  $ gate falls to the base in 0.2 ns
XRESET_N   BASE_N  RESET  VSS    VSS sg13_lv_nmos w=0.3u l=2u     $ slow, so PASS_N keeps up with the boost node
XCLAMP_N   BASE_N  CLAMP  VSS    VSS sg13_lv_nmos w=2u   l=0.13u  $ holds the gate at VSS against input coupling

* estimated wire loads
XW_GATE_N  VGATE_N VSS cparasitic c=3f
XW_BOOST_N BOOST_N VSS cparasitic c=3f
XW_BASE_N  BASE_N  VSS cparasitic c=20f  $ boost cap bottom plate
XW_PASS_N  PASS_N  VSS cparasitic c=2f

* ==============================================================================
* Shared wire loads
* ==============================================================================

XW_KICK    KICK    VSS cparasitic c=5f
XW_COMP    COMP    VSS cparasitic c=5f
XW_RESET   RESET   VSS cparasitic c=5f
XW_CONNECT CONNECT VSS cparasitic c=3f

.ends nitsar_switch
