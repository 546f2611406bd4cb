* one RF switch and its driver
.subckt bit RF GATE VSS
XN1 GATE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW drain GATE source VSS sg13_lv_nmos w=14.4u l=0.13u ng=3 as=3p ad=2p ps=20u pd=14u rfmode=1
XC RF drain cap_cmim w=7u l=7u
.ends bit
