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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.2u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gate AC-coupled, bias from the replica MRD3} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RL3 w=8e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {sets A3 for the balance at 2 GHz, slow and cold} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RDEG w=10e-6 l=2.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {gm3 RDEG near 1.4 sets M3's product to that of M2 at OUTN} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CDEG model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1260 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {zero near the Y pole; larger lifts OUTP at the top of the band} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CC3A model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 30 0 0 {name=l12 sig_type=std_logic lab=G3}
T {couples Y to the M3 gate} 1720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CC3B model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2100 30 0 0 {name=l14 sig_type=std_logic lab=G3}
T {second unit of CC3} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RB3 w=0.5e-6 l=26.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l15 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 0 350 0 0 {name=l16 sig_type=std_logic lab=G3}
T {coupling corner under 10 MHz} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MR3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l17 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 400 320 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 440 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M1 / 25 on the Y level, copies its current density} 460 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MPA3 l=1.0u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l22 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 860 350 0 1 {name=l23 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 860 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {mirror input, long against the supply} 880 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MPB3 l=1.0u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l26 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1280 350 0 1 {name=l27 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1280 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {mirror output into MRD3} 1300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MRD3 l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l29 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1660 320 0 0 {name=l30 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1700 350 0 1 {name=l31 sig_type=std_logic lab=SR3}
C {lab_pin.sym} 1700 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M3 / 20, sets the M3 gate; wide for matching} 1720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RDR3 w=2e-6 l=10.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l33 sig_type=std_logic lab=SR3}
C {lab_pin.sym} 2100 350 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {RDEG x 20 for MRD3} 2140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MENIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 640 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {holds IN low while EN low} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MENG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l39 sig_type=std_logic lab=G3}
C {lab_pin.sym} 400 640 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 670 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 640 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {holds the M3 gate low while EN low} 460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MENBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 670 0 1 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 640 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {enable inverter} 880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 640 0 0 {name=l48 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 670 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 640 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {enable inverter} 1300 690 0 0 0.2 0.2 {}
T {lna_stage3.sch    Third stage, degenerated common source AC-coupled from Y} -400 -600 0 0 0.3 0.3 {}
