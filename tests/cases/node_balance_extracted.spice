* Cut-down extracted netlist for tests/test_node_balance.py
* pair_cell, extracted by Magic
.subckt pair_cell INP INN VSS
X0 xa INP tail VSS sg13_lv_nmos w=2.5u l=0.2u
X1 xb INN tail VSS sg13_lv_nmos w=2.5u l=0.2u
C0 xa VSS 2e-15
C1 xa xb 1.5e-15
C2 xb VSS 2.5f
C3 oa VSS 4e-15
C4 oa tail 1e-15
C5 ob VSS 3e-15
.ends
