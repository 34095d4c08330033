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
C {ipin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=TRIM3}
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
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CDEG model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CQP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l301 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 990 0 0 {name=l302 sig_type=std_logic lab=GQP}
T {couples OUTP to the pairs, corner near 50 MHz} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 960 0 0 {name=CQN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l303 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 990 0 0 {name=l304 sig_type=std_logic lab=GQN}
T {couples OUTN to the pairs} 460 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RQP w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 930 0 0 {name=l305 sig_type=std_logic lab=VQB}
C {lab_pin.sym} 840 990 0 0 {name=l306 sig_type=std_logic lab=GQP}
T {biases the OUTP gates from VQB} 880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=RQN w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 930 0 0 {name=l307 sig_type=std_logic lab=VQB}
C {lab_pin.sym} 1260 990 0 0 {name=l308 sig_type=std_logic lab=GQN}
T {biases the OUTN gates from VQB} 1300 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MPQ l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l310 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1700 990 0 1 {name=l311 sig_type=std_logic lab=VQB}
C {lab_pin.sym} 1700 960 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {MPB3 / 4, feeds the pairs' bias diode} 1720 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MQB l=0.29u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l313 sig_type=std_logic lab=VQB}
C {lab_pin.sym} 2080 960 0 0 {name=l314 sig_type=std_logic lab=VQB}
C {lab_pin.sym} 2120 990 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 960 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {sets the pairs near threshold, where k/I is high} 2140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MQP0 l=0.29u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l317 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -20 1280 0 0 {name=l318 sig_type=std_logic lab=GQP}
C {lab_pin.sym} 20 1310 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {trim bit 0: square-law unit on OUTP, 2^0 units wide} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MQN0 l=0.29u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l321 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 400 1280 0 0 {name=l322 sig_type=std_logic lab=GQN}
C {lab_pin.sym} 440 1310 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1280 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {its twin on OUTN: fundamentals cancel, squares add} 460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l325 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1280 0 0 {name=l326 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 860 1310 0 1 {name=l327 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 860 1280 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {steers bit 0 to OUTP when high} 880 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=MSN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l329 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 1280 0 0 {name=l330 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1280 1310 0 1 {name=l331 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 1280 1280 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {steers bit 0 to OUTN when low} 1300 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MTIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l334 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1700 1310 0 1 {name=l335 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1700 1280 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {trim inverter} 1720 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MTIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l337 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 2080 1280 0 0 {name=l338 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2120 1310 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {trim inverter} 2140 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MQP1 l=0.29u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l341 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 1600 0 0 {name=l342 sig_type=std_logic lab=GQP}
C {lab_pin.sym} 20 1630 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l344 sig_type=std_logic lab=VSS}
T {trim bit 1: square-law unit on OUTP, 2^1 units wide} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MQN1 l=0.29u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l345 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 400 1600 0 0 {name=l346 sig_type=std_logic lab=GQN}
C {lab_pin.sym} 440 1630 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {its twin on OUTN: fundamentals cancel, squares add} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l349 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1600 0 0 {name=l350 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 860 1630 0 1 {name=l351 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 860 1600 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {steers bit 1 to OUTP when high} 880 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l353 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 1600 0 0 {name=l354 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1280 1630 0 1 {name=l355 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1280 1600 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {steers bit 1 to OUTN when low} 1300 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MTIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1600 0 0 {name=l358 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1700 1630 0 1 {name=l359 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1700 1600 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {trim inverter} 1720 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MTIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l361 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2080 1600 0 0 {name=l362 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2120 1630 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {trim inverter} 2140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MQP2 l=0.29u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l365 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -20 1920 0 0 {name=l366 sig_type=std_logic lab=GQP}
C {lab_pin.sym} 20 1950 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {trim bit 2: square-law unit on OUTP, 2^2 units wide} 40 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=MQN2 l=0.29u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l369 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 400 1920 0 0 {name=l370 sig_type=std_logic lab=GQN}
C {lab_pin.sym} 440 1950 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {its twin on OUTN: fundamentals cancel, squares add} 460 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l373 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1920 0 0 {name=l374 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 860 1950 0 1 {name=l375 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 860 1920 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {steers bit 2 to OUTP when high} 880 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1920 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l377 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 1920 0 0 {name=l378 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1280 1950 0 1 {name=l379 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1280 1920 0 1 {name=l380 sig_type=std_logic lab=VSS}
T {steers bit 2 to OUTN when low} 1300 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1920 0 0 {name=MTIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1920 0 0 {name=l382 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1700 1950 0 1 {name=l383 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1700 1920 0 1 {name=l384 sig_type=std_logic lab=VDD}
T {trim inverter} 1720 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MTIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l385 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 2080 1920 0 0 {name=l386 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2120 1950 0 1 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1920 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {trim inverter} 2140 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MQP3 l=0.29u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l389 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -20 2240 0 0 {name=l390 sig_type=std_logic lab=GQP}
C {lab_pin.sym} 20 2270 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l392 sig_type=std_logic lab=VSS}
T {trim bit 3: square-law unit on OUTP, 2^3 units wide} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2240 0 0 {name=MQN3 l=0.29u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l393 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 400 2240 0 0 {name=l394 sig_type=std_logic lab=GQN}
C {lab_pin.sym} 440 2270 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2240 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {its twin on OUTN: fundamentals cancel, squares add} 460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l397 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 2240 0 0 {name=l398 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 860 2270 0 1 {name=l399 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 860 2240 0 1 {name=l400 sig_type=std_logic lab=VSS}
T {steers bit 3 to OUTP when high} 880 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2240 0 0 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2210 0 1 {name=l401 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 2240 0 0 {name=l402 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1280 2270 0 1 {name=l403 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1280 2240 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {steers bit 3 to OUTN when low} 1300 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2240 0 0 {name=MTIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2240 0 0 {name=l406 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1700 2270 0 1 {name=l407 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1700 2240 0 1 {name=l408 sig_type=std_logic lab=VDD}
T {trim inverter} 1720 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2240 0 0 {name=MTIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 1 {name=l409 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 2080 2240 0 0 {name=l410 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2120 2270 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2240 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {trim inverter} 2140 2290 0 0 0.2 0.2 {}
T {lna_stage3.sch    Third stage, degenerated common source AC-coupled from Y, with the IIP2 trim} -400 -600 0 0 0.3 0.3 {}
