v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.2u w=190u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {replica of M1, L 0.2 against drain-voltage drift} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RL2 w=10e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {A2 and NF, pole above 8 GHz} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MENIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {holds IN low while EN low} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MENBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {enable inverter} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {enable inverter} 1720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CLAG model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {lag matched to the Y pole} 2140 50 0 0 0.2 0.2 {}
T {lna_stage2.sch    Second stage, common source on X} -400 -600 0 0 0.3 0.3 {}
