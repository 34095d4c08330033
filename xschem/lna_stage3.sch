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
C {ipin.sym} -400 -200 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=TRIM3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.2u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gate AC-coupled, bias from the replica MRD3} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RL3 w=8e-6 l=3.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {sets A3 for balance, near RL2} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RDEG w=10e-6 l=3.77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {gm3 RDEG near 2 cuts the product of M3} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CDEG model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1260 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {zero on the Y pole} 1300 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MR3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l17 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 400 320 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 440 350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M1 / 50 on the Y level, copies its current density} 460 370 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MRD3 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l29 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1660 320 0 0 {name=l30 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1700 350 0 1 {name=l31 sig_type=std_logic lab=SR3}
C {lab_pin.sym} 1700 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M3 / 40, sets the M3 gate} 1720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RDR3 w=1e-6 l=15.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l33 sig_type=std_logic lab=SR3}
C {lab_pin.sym} 2100 350 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {RDEG x 40 for MRD3} 2140 370 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MTA0 l=0.2u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 640 0 0 {name=l52 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1700 670 0 1 {name=l53 sig_type=std_logic lab=TA0}
C {lab_pin.sym} 1700 640 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {trim bit 0, plain unit, high k/gm} 1720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MSA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l55 sig_type=std_logic lab=TA0}
C {lab_pin.sym} 2080 640 0 0 {name=l56 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2120 670 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {switch of MTA0} 2140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MTB0 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 960 0 0 {name=l60 sig_type=std_logic lab=G3}
C {lab_pin.sym} 20 990 0 1 {name=l61 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 960 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {trim bit 0, degenerated unit of equal gm, low k/gm} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 960 0 0 {name=RTB0 w=0.5e-6 l=9.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 930 0 0 {name=l63 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 420 990 0 0 {name=l64 sig_type=std_logic lab=SB0}
T {degenerates MTB0} 460 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l65 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 820 960 0 0 {name=l66 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 860 990 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {switch of MTB0} 880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=MTIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 960 0 0 {name=l70 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1280 990 0 1 {name=l71 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1280 960 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {trim inverter} 1300 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MTIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l73 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1660 960 0 0 {name=l74 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1700 990 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 960 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {trim inverter} 1720 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MTA1 l=0.2u w=0.68u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 960 0 0 {name=l78 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2120 990 0 1 {name=l79 sig_type=std_logic lab=TA1}
C {lab_pin.sym} 2120 960 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {trim bit 1, plain unit, high k/gm} 2140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MSA1 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l81 sig_type=std_logic lab=TA1}
C {lab_pin.sym} -20 1280 0 0 {name=l82 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 1310 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {switch of MTA1} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MTB1 l=0.2u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 1280 0 0 {name=l86 sig_type=std_logic lab=G3}
C {lab_pin.sym} 440 1310 0 1 {name=l87 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 440 1280 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {trim bit 1, degenerated unit of equal gm, low k/gm} 460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1280 0 0 {name=RTB1 w=1e-6 l=9.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1250 0 0 {name=l89 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 840 1310 0 0 {name=l90 sig_type=std_logic lab=SB1}
T {degenerates MTB1} 880 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MSB1 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l91 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1240 1280 0 0 {name=l92 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1280 1310 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1280 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {switch of MTB1} 1300 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MTIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l96 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1700 1310 0 1 {name=l97 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1700 1280 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {trim inverter} 1720 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MTIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l99 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2080 1280 0 0 {name=l100 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2120 1310 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {trim inverter} 2140 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MTA2 l=0.2u w=1.36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l104 sig_type=std_logic lab=G3}
C {lab_pin.sym} 20 1630 0 1 {name=l105 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 20 1600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {trim bit 2, plain unit, high k/gm} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MSA2 l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l107 sig_type=std_logic lab=TA2}
C {lab_pin.sym} 400 1600 0 0 {name=l108 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 440 1630 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {switch of MTA2} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MTB2 l=0.2u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1600 0 0 {name=l112 sig_type=std_logic lab=G3}
C {lab_pin.sym} 860 1630 0 1 {name=l113 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 860 1600 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {trim bit 2, degenerated unit of equal gm, low k/gm} 880 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1600 0 0 {name=RTB2 w=2e-6 l=9.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l115 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1260 1630 0 0 {name=l116 sig_type=std_logic lab=SB2}
T {degenerates MTB2} 1300 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MSB2 l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l117 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1660 1600 0 0 {name=l118 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1700 1630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {switch of MTB2} 1720 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MTIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l122 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2120 1630 0 1 {name=l123 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 2120 1600 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {trim inverter} 2140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MTIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l125 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} -20 1920 0 0 {name=l126 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 20 1950 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {trim inverter} 40 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=MTA3 l=0.2u w=2.72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l129 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 1920 0 0 {name=l130 sig_type=std_logic lab=G3}
C {lab_pin.sym} 440 1950 0 1 {name=l131 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 440 1920 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {trim bit 3, plain unit, high k/gm} 460 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MSA3 l=0.13u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l133 sig_type=std_logic lab=TA3}
C {lab_pin.sym} 820 1920 0 0 {name=l134 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 860 1950 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1920 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {switch of MTA3} 880 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1920 0 0 {name=MTB3 l=0.2u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l137 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 1920 0 0 {name=l138 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1280 1950 0 1 {name=l139 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1280 1920 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {trim bit 3, degenerated unit of equal gm, low k/gm} 1300 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1920 0 0 {name=RTB3 w=4e-6 l=9.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1890 0 0 {name=l141 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1680 1950 0 0 {name=l142 sig_type=std_logic lab=SB3}
T {degenerates MTB3} 1720 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MSB3 l=0.13u w=4.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l143 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2080 1920 0 0 {name=l144 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 2120 1950 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1920 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {switch of MTB3} 2140 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MTIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l148 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 20 2270 0 1 {name=l149 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 20 2240 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {trim inverter} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2240 0 0 {name=MTIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l151 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 400 2240 0 0 {name=l152 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 440 2270 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2240 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {trim inverter} 460 2290 0 0 0.2 0.2 {}
T {lna_stage3.sch    Third stage, degenerated common source on Y with IIP2 trim} -400 -600 0 0 0.3 0.3 {}
