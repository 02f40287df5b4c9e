* Cut-down cell netlist for tests/test_model.py
.subckt nitsar_dac TOP B0 B1 VSS
XC0 TOP B0 cap_cmim w=2.3u l=2.3u mm_ok=1
XC1 TOP B1 cap_cmim w=2.3u l=2.3u mm_ok=1
XW_TOP TOP VSS cparasitic c=15f
.ends nitsar_dac

.subckt nitsar_comparator INP INN CKC CMP AVDD VSS
XM0   TAIL  CLKI  VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u
XM1   XA    INP   TAIL VSS  sg13_lv_nmos w=20u   l=0.2u  ng=6    $ input pair
XM2   XB    INN   TAIL VSS  sg13_lv_nmos w=20u
+ l=0.2u ng=6
XM3   OA    OB    XA   VSS  sg13_lv_nmos w=1.6u  l=0.4u
XW5   TAIL  VSS cparasitic c=1f
.ends nitsar_comparator
