* bit, extracted by Magic
.subckt bit RF GATE VSS
X0 drain GATE source VSS sg13_lv_nmos ad=0.5p pd=4u as=1p ps=7u w=4.8u l=0.13u pre_layout=0 rfmode=1
X1 VSS EN GATE VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 source GATE drain VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=5u w=4.8u l=0.13u pre_layout=0 rfmode=1
X3 RF drain cap_cmim l=7u w=7u
X4 drain GATE source VSS sg13_lv_nmos ad=0.5p
+ pd=4u as=1p ps=7u w=4.8u l=0.13u pre_layout=0 rfmode=1
Cw0 RF VSS 1.5e-15
.ends bit
