* two switches and a driver for the stress tests
.subckt pair_cell RF EN VDD12 VSS
XN1 inner EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver
XP1 inner EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 inner gate VSS rhigh w=0.5u l=15u b=0
XSW RF gate mid VSS sg13_lv_nmos w=19.2u l=0.13u ng=4 rfmode=1 $ switch
XH1 RF EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends pair_cell
.subckt other A B
XN9 A B A B sg13_lv_nmos w=1u l=0.13u
.ends other
