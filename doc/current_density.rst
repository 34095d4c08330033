===========================
Current density and IR drop
===========================

1. Limits and currents
======================

Every wire and resistor that carries DC is held to the electromigration
limits of the SG13G2 Process Specification, Section 2.15 (11 years at
105 C), and Section 2.8 for rppd. The limits are listed in the table below.

=============================  ==============
Layer                          Limit (mA/um)
=============================  ==============
Metal1                         1
Metal2 to Metal5               2
TopMetal1                      15
TopMetal2                      16
rppd                           1.2
=============================  ==============

The extraction holds capacitance only, so no simulation shows a wire's
current. The currents below are the branch currents at ff_cold, the corner
with the most current, from ``signoff sim signoff/hokdec.toml op --corner
ff_cold``. The quiet buses and decaps (Section 2, VDDQ rows) come from the
extracted core of commit 5ffa78c, 2026-12-23, which gives 10.97 mA from
VDDQ and 5.44 mA in each decap amplifier. Each decap draws half of the VDDQ
current, 5.48 mA. The gain stages and the VDD rows come from the extracted
core of the second circuit (commit 2c097fb, drawn gain stages, with the
decap script of commit fe1c139, which matches the decap schematic),
2026-12-23, which gives 10.33 mA from VDD, 2.14 mA in M1 and MP1, 4.93 mA
in M2, 1.91 mA in M3 and 0.43 mA in each branch of the input stage's
reference. RL3 carries 2.25 mA, M3 and the trim units switched on at code
8, worked from OUTP at 1.042 V and RL3 at 1.46 times RL2, whose 4.93 mA at
0.417 V gives 84.7 ohm. Widths are the drawn ones of those commits. A
bar's width is its height across the current.

2. Supply buses and decaps
==========================

The table below gives the core's buses and each decap's own trunks and bars.

=============================================  =========  ==========  =========  ========  =====
Path                                           Layer      Width (um)  I (mA)     mA/um     Limit
=============================================  =========  ==========  =========  ========  =====
VDDQ bus, pin to first decap                   Metal3     10.0        10.97      1.10      2
VSSQ bus, pin to first decap                   Metal3     10.0        10.97      1.10      2
VDDQ and VSSQ buses, first to second decap     Metal3     10.0        5.48       0.55      2
Decap VDDQ trunk                               Metal4     6.0         5.48       0.91      2
Decap VSSQ trunk                               Metal4     5.4         5.48       1.02      2
Decap output trunk                             Metal4     6.5         5.44       0.84      2
MN source and drain bars                       Metal3     8.4         5.44       0.65      2
MPA and MPB source and drain bars, each        Metal3     6.0         2.72       0.45      2
VDD pin                                        TopMetal2  20.0        10.33      0.52      16
VDD and VSS straps beside the decaps           TopMetal2  5.1         10.33      2.03      16
VDD band under the gain stages                 TopMetal1  5.5         10.33      1.88      15
=============================================  =========  ==========  =========  ========  =====

Before 2edc87c both quiet buses were 4 um of Metal3, which gave 2.74 mA/um
on the first stretch.

3. Gain stages
==============

The gain stages' supply rails are 6 um of Metal3 and 6 um of Metal5 and are
fed along their length from the TopMetal bands, so even the whole 10.33
mA on the Metal3 alone stays at 1.72 mA/um. The stage currents also run on
signal nets (Y, OUTN, OUTP and SRC), which are listed with the rails in the
table below. Stubs are counted for one half of a device.

=============================================  =========  ==========  =========  ========  =====
Path                                           Layer      Width (um)  I (mA)     mA/um     Limit
=============================================  =========  ==========  =========  ========  =====
Load trunk VDD.5                               Metal4     4.0         7.18       1.80      2
RL2 head and foot bars                         Metal3     3.0         4.93       1.64      2
OUTN trunk and track                           Metal4/3   3.0         4.93       1.64      2
M2 drain stubs, two of 1 um                    Metal4     2.0         2.46       1.23      2
M2 source stubs, three of 1 um                 Metal4     3.0         2.46       0.82      2
MP1 drain and source bars                      Metal3     1.365       2.14       1.57      2
VDD.3 trunk                                    Metal4     2.0         2.14       1.07      2
Y trunk                                        Metal4     2.0         2.14       1.07      2
Y track                                        Metal3     1.6         2.14       1.34      2
M1 drain stubs, two of 1 um                    Metal4     2.0         1.07       0.54      2
OUTP trunk and track                           Metal4/3   1.4         2.25       1.61      2
SRC trunk                                      Metal4     1.2         1.91       1.59      2
SRC track                                      Metal3     1.0         1.91       1.91      2
RL3 and RDEG head and foot bars                Metal3     3.0         2.25       0.75      2
VSS.5 trunk                                    Metal4     3.0         1.91       0.64      2
Reference trunks VDD.1 and VSS.1               Metal4     2.0         0.86       0.43      2
OUTP.6 trunk to the trim units                 Metal4     1.4         0.34       0.24      2
MPA3 and MPB3 bars, trunks VDD.b and VSS.b     Metal3/4   1.0         0.09       0.09      2
=============================================  =========  ==========  =========  ========  =====

Before 5ffa78c the OUTN trunk and track were 1.4 um (3.52 mA/um), the RL2
bars 0.9 um (5.47 mA/um), the Y trunk 1.0 um (2.14 mA/um) and VDD.5 3.0 um
(2.18 mA/um).

4. Resistors
============

The table below gives every rppd resistor that carries DC. RF, RB, RZ, RB3
and the decaps' RFB and RB lie between gates or capacitor plates and carry
none. RDR3 carries the 0.043 mA of MR3 (M1/50) through the mirror. RTB0 is
the narrowest of the trim resistors and is given the whole 0.34 mA of the
trim units as a bound.

==========  ==========  =========  ========  =====
Resistor    Width (um)  I (mA)     mA/um     Limit
==========  ==========  =========  ========  =====
RL2         10          4.93       0.49      1.2
RL3         8           2.25       0.28      1.2
RDEG        10          1.91       0.19      1.2
RDR3        1           0.043      0.043     1.2
RTB0        0.5         0.34       0.68      1.2
RS          8           0.43       0.05      1.2
RREF        1           0.028      0.028     1.2
==========  ==========  =========  ========  =====

5. IR drop to the far decap
===========================

The drop along each quiet bus is worked from the sheet resistance of
Metal3 to Metal5 (88 mohm per square, typical, in the kit's Magic extraction
rules) and the drawn geometry of 5ffa78c. The VSSQ pin sits at the core's
left edge and the bus meets the first decap's VSSQ trunk 80.0 um away and
the second's 199.3 um further on. For VDDQ the two distances are 102.7 um
and 199.3 um. The table below gives the drop at ff_cold.

=======================================  =========  =========  =========
Stretch                                  R (ohm)    I (mA)     Drop (mV)
=======================================  =========  =========  =========
VSSQ, pin to first decap                 0.704      10.97      7.7
VSSQ, first to second decap              1.754      5.48       9.6
VDDQ, pin to first decap                 0.904      10.97      9.9
VDDQ, first to second decap              1.754      5.48       9.6
=======================================  =========  =========  =========

The far decap therefore sees 17.3 mV on VSSQ and 19.5 mV on VDDQ, 36.9 mV
of its supply in all, against 92.2 mV with the 4 um buses. Its own trunks
add 1.6 mV on VSSQ (18.5 um of 5.4 um Metal4 up to MN) and 7.1 mV on VDDQ
(79 um of 6 um Metal4 down to MPB and 19 um more to MPA), and the Via3
arrays of the drops under 0.2 mV. The drop is within the supply range that every corner
already covers (1.08 V to 1.32 V).
