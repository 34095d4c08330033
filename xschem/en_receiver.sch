v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* en_receiver.sch    EN Schmitt receiver with level shift to VDDQ
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=EN}
C {opin.sym} -200 -560 0 0 {name=p2 lab=ENV}
C {opin.sym} -200 -520 0 0 {name=p3 lab=ENQ}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=VSSQ}
T {Schmitt trigger} -40 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {long, a few uA in the band} 120 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as MP1} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {sets VIL near 0.36 VDD} 120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=nm}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {long, a few uA in the band} 120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=nm}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MN1} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN3 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=nm}
C {lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sets VIH near 0.62 VDD} 120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CS model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 730 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {slows the flip, SG13G2 runs stall without it} 120 690 0 0 0.2 0.2 {}
T {buffers on VDD} 560 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l28 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 -470 0 1 {name=l29 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 620 -500 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {ENV edges of a few ns into 80 fF} 720 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l31 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 580 -300 0 0 {name=l32 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 -270 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {as MB1P} 720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l36 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 620 -70 0 1 {name=l37 sig_type=std_logic lab=envb}
C {lab_pin.sym} 620 -100 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {complement for the shifter} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l39 sig_type=std_logic lab=envb}
C {lab_pin.sym} 580 100 0 0 {name=l40 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 620 130 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {complement for the shifter} 720 90 0 0 0.2 0.2 {}
T {level shifter to VDDQ} 1160 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MLA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 -500 0 0 {name=l44 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1220 -470 0 1 {name=l45 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 -500 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {beats MPB with VDD 0.24 V under VDDQ} 1320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l47 sig_type=std_logic lab=na}
C {lab_pin.sym} 1180 -300 0 0 {name=l48 sig_type=std_logic lab=envb}
C {lab_pin.sym} 1220 -270 0 1 {name=l49 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {as MLA} 1320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l51 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 -100 0 0 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -70 0 1 {name=l53 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 -100 0 1 {name=l54 sig_type=std_logic lab=VDDQ}
T {weak cross-coupled load} 1320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l55 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 100 0 0 {name=l56 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 130 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 100 0 1 {name=l58 sig_type=std_logic lab=VDDQ}
T {weak cross-coupled load} 1320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPR l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l59 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 300 0 1 {name=l62 sig_type=std_logic lab=VDDQ}
T {holds ENQ low while VDD is down} 1320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l63 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1180 500 0 0 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 530 0 1 {name=l65 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 1220 500 0 1 {name=l66 sig_type=std_logic lab=VDDQ}
T {drives EN of both decaps} 1320 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l67 sig_type=std_logic lab=ENQ}
C {lab_pin.sym} 1180 700 0 0 {name=l68 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 730 0 1 {name=l69 sig_type=std_logic lab=VSSQ}
C {lab_pin.sym} 1220 700 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as MQP} 1320 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CDLY model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1200 930 0 1 {name=l72 sig_type=std_logic lab=VSSQ}
T {decaps turn off a few ns after the stages} 1320 890 0 0 0.2 0.2 {}
