* Cut-down extracted cell netlist for tests/test_model.py
* nitsar_comparator, extracted by Magic
.subckt nitsar_comparator INP INN CKC CMP AVDD VSS
X0 tail INP xa VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X1 xb INN tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X2 xa INP tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X3 tail INN xb VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X4 tail VSS tail VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.2u pre_layout=0
X5 VSS clki tail VSS sg13_lv_nmos ad=0.14p pd=1.13u as=0.26p ps=2.18u w=0.75u l=0.13u pre_layout=0
X6 tail clki VSS VSS sg13_lv_nmos ad=0.26p pd=2.18u as=0.14p ps=1.13u w=0.75u l=0.13u pre_layout=0
X7 oa ob xa VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.8u l=0.4u pre_layout=0
Cw0 xa VSS 1e-15
.ends
