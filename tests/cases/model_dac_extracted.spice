* Cut-down extracted DAC for tests/test_model.py, in the form that Magic writes
.subckt nitsar_dac TOP B0 B1 VSS
X0 VSS VSS cap_cmim l=3u w=3u
X1 TOP B1 cap_cmim l=2.3u w=2.3u
X2 TOP B0 cap_cmim l=2.3u w=2.3u
X3 TOP VSS cap_cmim l=2.3u w=2.3u
Cw0 B0 B1 9.96132e-15
Cw1 TOP VSS 2.01e-14
.ends nitsar_dac
