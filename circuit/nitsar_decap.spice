* ------------------------------------------------------------------------------
* nitsar_decap.spice    MOS decoupling capacitor on VREF
* ------------------------------------------------------------------------------

.subckt nitsar_decap VREF VSS

* inverted NMOS, gate on VREF
XMC VSS VREF VSS VSS sg13_lv_nmos w=10u l=2u m=400   $ 99 pF at tt, 0.37 uA gate leakage; short L keeps the channel ESR in milliohms

.ends nitsar_decap
