* merge_fingers_garbled.spice    A finger with three nodes on line 4
.subckt small A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 A G VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
.ends small
