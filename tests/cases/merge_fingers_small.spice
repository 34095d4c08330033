* merge_fingers_small.spice    Fingers for the merge test, as Magic writes them
.subckt small A B G G2 C VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=7p pd=14u as=11p ps=20u w=2u l=0.13u pre_layout=0
X3 A B B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 A G B VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X6 A VSS cap_cmim l=10u w=10u
X7 VSS G2 C VSS sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=1u l=0.13u pre_layout=0
X8 C G2 VSS VSS sg13_lv_nmos ad=0.75p pd=5u as=0.125p ps=1u
+ w=1u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
Cw1 G VSS 2e-15
.ends small
