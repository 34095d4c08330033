v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=X}
C {opin.sym} -400 -360 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm1 with MP1 sets A1 and 50 ohm} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.2u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {5x MPA, wide for headroom at 1.08 V} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RF w=4e-6 l=3.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=X}
T {Rin = RF/(1+A1)} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 30 0 0 {name=l12 sig_type=std_logic lab=GP1}
T {well above MP1 gate capacitance} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RB w=0.5e-6 l=26.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=GP1}
T {coupling corner under 10 MHz} 1720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MREF l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2080 0 0 0 {name=l16 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2120 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {M1 / 5, so VGN equals X} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MBETA l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 20 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {K = 4 against MREF} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=RS w=8e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l23 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 420 350 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sets gm of MREF} 460 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MPA l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l25 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 320 0 0 {name=l26 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MP1 / 5 at the same drain voltage} 880 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MPB l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1240 320 0 0 {name=l30 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matches MPA} 1300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MOT l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l33 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1660 320 0 0 {name=l34 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1700 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {OTA tail, MREF / 5, slews VGP within 1 us} 1720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MOA l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l37 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 2080 320 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 350 0 1 {name=l39 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2120 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak inversion for input headroom} 2140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MOB l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l41 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 670 0 1 {name=l43 sig_type=std_logic lab=NT}
C {lab_pin.sym} 20 640 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds NB at VGN} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MOC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l45 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 400 640 0 0 {name=l46 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 440 610 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 640 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {OTA load} 460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MOD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l49 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 820 640 0 0 {name=l50 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 860 610 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {OTA load} 880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=RZ w=2e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 610 0 0 {name=l53 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1260 670 0 0 {name=l54 sig_type=std_logic lab=VZ}
T {zero near the bias loop crossover} 1300 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=CCOMP1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l55 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1680 670 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {bias loop pole, filters OTA noise} 1720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 640 0 0 {name=CCOMP2 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l57 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 2100 670 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {second unit of CCOMP} 2140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MSENSE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l59 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 960 0 0 {name=l60 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {releases the start-up near 5 % of the bias} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MPULL l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l63 sig_type=std_logic lab=SU}
C {lab_pin.sym} 400 960 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 990 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 960 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {weak sink, well under 1 % of MREF} 460 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l67 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 960 0 0 {name=l68 sig_type=std_logic lab=SU}
C {lab_pin.sym} 860 930 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 960 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {injects start-up current} 880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=MENSU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l71 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1240 960 0 0 {name=l72 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 960 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {arms the start-up while EN low} 1300 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l75 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1660 960 0 0 {name=l76 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 930 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 960 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {mirror off while EN low} 1720 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MENN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l79 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2080 960 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 990 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 960 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {reference off while EN low} 2140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MENX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l83 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 1280 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds X and Y low while EN low} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MDET l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l87 sig_type=std_logic lab=DET}
C {lab_pin.sym} 400 1280 0 0 {name=l88 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 1310 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1280 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {trips near 0.45 V on X} 460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MDL l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 1 {name=l91 sig_type=std_logic lab=DET}
C {lab_pin.sym} 820 1280 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 1250 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1280 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {weak load, under 1 uA} 880 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MDOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l95 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1240 1280 0 0 {name=l96 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 1310 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1280 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {boost off while EN low} 1300 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MDINP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 1 {name=l99 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 1660 1280 0 0 {name=l100 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1700 1250 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1280 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {detector inverter} 1720 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MDINN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l103 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 2080 1280 0 0 {name=l104 sig_type=std_logic lab=DET}
C {lab_pin.sym} 2120 1310 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {detector inverter} 2140 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MBOOST l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l107 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 1600 0 0 {name=l108 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 20 1570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {charges the board DC block after EN} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MENBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l111 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 1600 0 0 {name=l112 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 1570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1600 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {enable inverter} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l115 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1600 0 0 {name=l116 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 1630 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1600 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {enable inverter} 880 1650 0 0 0.2 0.2 {}
T {lna_input.sch    Input stage with replica constant-gm reference and start-up} -400 -600 0 0 0.3 0.3 {}
