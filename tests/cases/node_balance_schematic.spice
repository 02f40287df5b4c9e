* Cut-down schematic netlist for tests/test_node_balance.py
* pair_cell
.subckt pair_cell INP INN VSS
X0 XA INP TAIL VSS sg13_lv_nmos w=2.5u l=0.2u
X1 XB INN TAIL VSS sg13_lv_nmos w=2.5u l=0.2u
.ends
