v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* decap.sch    Active decap, inverter amplifier on the quiet supply
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=RAIL}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=VSSQ}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=VSS}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=EN}
T {NMOS bodies and resistor wells on VSS, the substrate of the core} -200 -410 0 0 0.2 0.2 {}
T {amplifier} -40 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP l=0.18u w=3000u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
T {200 x MPD, weak inversion for gm/Id, 15u fingers as MPD} 120 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN l=0.25u w=1600u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {weak inversion, L of 0.25u for gain, 20u fingers} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RFB w=5e-07 l=3.865e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -70 0 1 {name=l10 sig_type=std_logic lab=gn}
T {self-bias, far above 1/gds} 120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RB w=5e-07 l=5.566e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l11 sig_type=std_logic lab=pm}
C {lab_pin.sym} 0 130 0 1 {name=l12 sig_type=std_logic lab=gp}
T {3k: MP gate settles well within 1 us} 120 90 0 0 0.2 0.2 {}
T {constant-gm reference} 560 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MREF l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -500 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 -470 0 1 {name=l21 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 620 -500 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {weak inversion, 27 uA at tt. Wider fingers here lower nb at ss_cold and leave MSU on} 720 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MREFK l=0.5u w=800u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 -300 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 -270 0 1 {name=l25 sig_type=std_logic lab=ns}
C {lab_pin.sym} 620 -300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {K = 8} 720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RREF w=1e-06 l=1.463e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 600 -70 0 1 {name=l28 sig_type=std_logic lab=VSSQ}
T {UT ln K / RREF sets the current} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPD l=0.18u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=VDDQ}
T {MP / 200, same L and finger} 720 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPM l=0.18u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 330 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=VDDQ}
T {matches MPD} 720 290 0 0 0.2 0.2 {}
T {start-up} 1160 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MSNS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l37 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 -500 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -470 0 1 {name=l39 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MREF / 50, senses its current} 1320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MSPU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l41 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 -270 0 1 {name=l43 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 sig_type=std_logic lab=VDDQ}
T {weak pull-up, about 0.1 uA} 1320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MSRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 sig_type=std_logic lab=VDDQ}
T {EN low arms the start-up} 1320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MSU l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 100 0 0 {name=l50 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 130 0 1 {name=l51 sig_type=std_logic lab=su}
C {lab_pin.sym} 1220 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pulls pb, injects current} 1320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MSUE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l53 sig_type=std_logic lab=su}
C {lab_pin.sym} 1180 300 0 0 {name=l54 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1220 330 0 1 {name=l55 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {blocks MSU while EN low} 1320 290 0 0 0.2 0.2 {}
T {enable} 1760 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MEN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l57 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1780 -500 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -470 0 1 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -500 0 1 {name=l60 sig_type=std_logic lab=VDDQ}
T {EN to VDDQ levels} 1920 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MEN1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -270 0 1 {name=l63 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1820 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {1.5u: under 0.58u no room to part the source from the ring, 0.8u to 1u stall the ss_cold start-up run} 1920 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MEN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l65 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1820 -100 0 1 {name=l68 sig_type=std_logic lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MEN2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l69 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1780 100 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 130 0 1 {name=l71 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1820 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MENP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l73 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1780 300 0 0 {name=l74 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1820 330 0 1 {name=l75 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1820 300 0 1 {name=l76 sig_type=std_logic lab=VDDQ}
T {EN low: PMOS bias off} 1920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MENN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 500 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 530 0 1 {name=l79 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1820 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {EN low: NMOS bias off} 1920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 700 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 730 0 1 {name=l83 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1820 700 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {EN low: out and gn to VSSQ} 1920 690 0 0 0.2 0.2 {}
T {bias copy} 2360 -620 0 0 0.4 0.4 {}
T {RB loads pm, not pb, so a rail edge cannot drive the reference to zero} 2360 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MPB l=0.18u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l85 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2380 -500 0 0 {name=l86 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2420 -470 0 1 {name=l87 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2420 -500 0 1 {name=l88 sig_type=std_logic lab=VDDQ}
T {matches MPD} 2520 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MNB l=0.5u w=800u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l89 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2380 -300 0 0 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2420 -270 0 1 {name=l91 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 2420 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches MREFK, so pm sits at pb} 2520 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=RREFB w=1e-06 l=1.463e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -130 0 1 {name=l93 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 2400 -70 0 1 {name=l94 sig_type=std_logic lab=VSSQ}
T {matches RREF} 2520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MENPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l95 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2380 100 0 0 {name=l96 sig_type=std_logic lab=enq}
C {lab_pin.sym} 2420 130 0 1 {name=l97 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2420 100 0 1 {name=l98 sig_type=std_logic lab=VDDQ}
T {EN low: MP off} 2520 90 0 0 0.2 0.2 {}
T {capacitors, 27.18u units under the 30u plate limit} -40 880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CINN1 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=lc1 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1030 0 1 {name=lc2 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 160 1000 0 0 {name=CINN2 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 160 970 0 1 {name=lc3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 160 1030 0 1 {name=lc4 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=CINN3 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=lc5 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 1030 0 1 {name=lc6 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 480 1000 0 0 {name=CINN4 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=lc7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 1030 0 1 {name=lc8 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 640 1000 0 0 {name=CINN5 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=lc9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 1030 0 1 {name=lc10 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CINN6 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=lc11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 1030 0 1 {name=lc12 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=CINN7 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=lc13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 960 1030 0 1 {name=lc14 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1120 1000 0 0 {name=CINN8 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=lc15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1120 1030 0 1 {name=lc16 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1280 1000 0 0 {name=CINN9 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=lc17 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1280 1030 0 1 {name=lc18 sig_type=std_logic lab=RAIL}
T {10 pF on gn, bottom plates on RAIL} 1400 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=CINP1 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 1 {name=lc19 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 1190 0 1 {name=lc20 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 160 1160 0 0 {name=CINP2 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1130 0 1 {name=lc21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 160 1190 0 1 {name=lc22 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 320 1160 0 0 {name=CINP3 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=lc23 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 1190 0 1 {name=lc24 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 480 1160 0 0 {name=CINP4 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1130 0 1 {name=lc25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 480 1190 0 1 {name=lc26 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 640 1160 0 0 {name=CINP5 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1130 0 1 {name=lc27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 1190 0 1 {name=lc28 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 800 1160 0 0 {name=CINP6 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1130 0 1 {name=lc29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 800 1190 0 1 {name=lc30 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 960 1160 0 0 {name=CINP7 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=lc31 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 1190 0 1 {name=lc32 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1120 1160 0 0 {name=CINP8 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=lc33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1120 1190 0 1 {name=lc34 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1280 1160 0 0 {name=CINP9 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=lc35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 1190 0 1 {name=lc36 sig_type=std_logic lab=RAIL}
T {10 pF on gp, bottom plates on RAIL} 1400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CM1 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=lc37 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1350 0 1 {name=lc38 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 160 1320 0 0 {name=CM2 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1290 0 1 {name=lc39 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 1350 0 1 {name=lc40 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 320 1320 0 0 {name=CM3 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=lc41 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1350 0 1 {name=lc42 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 480 1320 0 0 {name=CM4 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1290 0 1 {name=lc43 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 1350 0 1 {name=lc44 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 640 1320 0 0 {name=CM5 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1290 0 1 {name=lc45 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 1350 0 1 {name=lc46 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 800 1320 0 0 {name=CM6 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=lc47 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 1350 0 1 {name=lc48 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 960 1320 0 0 {name=CM7 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 1 {name=lc49 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 1350 0 1 {name=lc50 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1120 1320 0 0 {name=CM8 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1290 0 1 {name=lc51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 1350 0 1 {name=lc52 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1280 1320 0 0 {name=CM9 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=lc53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 1350 0 1 {name=lc54 sig_type=std_logic lab=RAIL}
T {20 pF Miller, bottom plates on RAIL} 1400 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=CM10 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1450 0 1 {name=lc55 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1510 0 1 {name=lc56 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 160 1480 0 0 {name=CM11 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1450 0 1 {name=lc57 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 1510 0 1 {name=lc58 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 320 1480 0 0 {name=CM12 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1450 0 1 {name=lc59 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1510 0 1 {name=lc60 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 480 1480 0 0 {name=CM13 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1450 0 1 {name=lc61 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 1510 0 1 {name=lc62 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 640 1480 0 0 {name=CM14 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=lc63 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 1510 0 1 {name=lc64 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 800 1480 0 0 {name=CM15 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1450 0 1 {name=lc65 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 1510 0 1 {name=lc66 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 960 1480 0 0 {name=CM16 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1450 0 1 {name=lc67 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 1510 0 1 {name=lc68 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1120 1480 0 0 {name=CM17 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1450 0 1 {name=lc69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 1510 0 1 {name=lc70 sig_type=std_logic lab=RAIL}
C {sg13g2_pr/cap_cmim.sym} 1280 1480 0 0 {name=CM18 model=cap_cmim w=27.18u l=27.18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1450 0 1 {name=lc71 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 1510 0 1 {name=lc72 sig_type=std_logic lab=RAIL}
