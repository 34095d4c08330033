* ============================================================================
* hokdec.spice    HOKDEC top, core and supply bypass
* ============================================================================

.subckt hokdec rfin outp outn vdd vss vddq vssq en trim0 trim1 trim2 trim3

xcore rfin outp outn vdd vss vddq vssq en trim0 trim1 trim2 trim3 hokdec_core

* supply bypass
* 200 pF in 16 plates of 12.5 pF, drawn outside the core.
xbyp1  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp2  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp3  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp4  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp5  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp6  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp7  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp8  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp9  vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp10 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp11 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp12 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp13 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp14 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp15 vdd vss cap_cmim w=91.29u l=91.29u m=1
xbyp16 vdd vss cap_cmim w=91.29u l=91.29u m=1

.ends hokdec
