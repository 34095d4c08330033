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
current. The currents below are branch currents from ``make op-table``
(``signoff sim signoff/hokdec.toml op`` at the five corners) on the
extracted core of the third gain-stage circuit (tree of commit 0eec352,
2026-12-23). The tables give them at ff_cold, which the design review
names, and Section 3 adds ss_hot_fastpass, where the gain stages and the
decaps draw the most. At ff_cold that run gives 11.01 mA from VDDQ,
10.06 mA from VDD, 5.44 mA in each decap amplifier, 2.14 mA in M1 and MP1,
4.68 mA in M2, 2.13 mA in M3 and 0.43 mA in each branch of the input
stage's reference; at ss_hot_fastpass 11.34 mA, 12.03 mA, 5.59 mA,
2.93 mA, 5.40 mA, 2.24 mA and 0.59 mA. The decap rows of Section 2 were
worked at ff_cold on the core of commit 5ffa78c, whose decap currents are
within 0.4 % of these. A bar's width is its height across the current.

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
MP1 and MP2 source and drain bars, each        Metal3     6.0         2.72       0.45      2
Bias copy PM, NSB and NB trunks                Metal4     0.6         0.028      0.05      2
RREFB head and foot bars                       Metal3     0.5         0.028      0.06      2
MNB drain and source bars, each row            Metal3     1.9         0.028      0.01      2
VDD pin                                        TopMetal2  20.0        9.58       0.48      16
VDD and VSS straps beside the decaps           TopMetal2  5.1         9.58       1.88      16
VDD band under the gain stages                 TopMetal1  5.5         9.58       1.74      15
=============================================  =========  ==========  =========  ========  =====

The rows of the decap's bias copy (MPB, MNB, RREFB and MENPB) come from
``signoff sim signoff/hokdec.toml op --corner ff_cold`` on the extracted core
of commit 82c249c, 2026-12-23. The copy carries the reference current, which
that run gives as 0.028 mA in MREF, with 5.44 mA in each decap amplifier and
11.01 mA from VDDQ. MENPB carries no current with EN high.

Before 2edc87c both quiet buses were 4 um of Metal3, which gave 2.74 mA/um
on the first stretch.

3. Gain stages
==============

The gain stages' supply rails are 6 um of Metal3 and 6 um of Metal5 and are
fed along their length from the TopMetal bands, so even the whole 12.03 mA
from VDD at ss_hot_fastpass on the two layers stays at 1.00 mA/um. The stage currents also run on
signal nets (Y, OUTN, OUTP and SRC), which are listed with the rails in the
table below. Stubs are counted for one half of a device.

=============================================  =========  ==========  =========  ========  =====
Path                                           Layer      Width (um)  I (mA)     mA/um     Limit
=============================================  =========  ==========  =========  ========  =====
Load trunk VDD.5                               Metal4     4           6.81       1.70      2
RL2 head and foot bars                         Metal3     3           4.68       1.56      2
OUTN trunk and track                           Metal4/3   3           4.68       1.56      2
M2 drain stubs, two of 1 um                    Metal4     2           2.34       1.17      2
M2 source stubs, three of 1 um                 Metal4     3           2.34       0.78      2
MP1 drain and source bars                      Metal3     1.515       2.14       1.41      2
VDD.3 trunk                                    Metal4     2           2.14       1.07      2
Y trunk                                        Metal4     2           2.14       1.07      2
Y track                                        Metal3     1.6         2.14       1.34      2
M1 drain stubs, two of 1 um                    Metal4     2           1.07       0.54      2
OUTP trunk and track                           Metal4/3   1.4         2.13       1.52      2
SRC trunk                                      Metal4     1.2         2.13       1.77      2
SRC track                                      Metal3     1.4         2.13       1.52      2
RL3 and RDEG head and foot bars                Metal3     3           2.13       0.71      2
VSS.5 trunk                                    Metal4     3           2.13       0.71      2
Reference trunks VDD.1 and VSS.1               Metal4     2           0.86       0.43      2
=============================================  =========  ==========  =========  ========  =====

At ss_hot_fastpass the same paths carry up to 38 % more. The densest are
then VDD.5 (7.63 mA, 1.91 mA/um), MP1's bars (2.93 mA, 1.93 mA/um), SRC's
trunk (2.24 mA, 1.86 mA/um), RL2's bars and OUTN (5.40 mA, 1.80 mA/um) and
the Y track (2.93 mA, 1.83 mA/um), all within 2 mA/um.

The IIP2 trim (commit 51123ee) adds its bias and its pairs' currents, which
``make op-table`` on that tree (2026-12-24) puts at 0.09 mA more from VDD at
ff_cold (10.15 mA) and 0.06 mA more at ss_hot_fastpass (12.09 mA), against
the run above. The pairs draw theirs through RL2 and RL3 and the switches,
so VDD.5 carries at most the run's 7.63 mA plus that whole increase at
ss_hot_fastpass, 7.69 mA or 1.92 mA/um. The
stage currents of that run lie within 1 % of those above (M2 4.65 mA and
M3 2.13 mA at ff_cold). The trim's own trunks, its resistors RQP and RQN
and its switches carry well under 0.1 mA, and RQP and RQN no DC at all.

In the first layout of the third circuit (commit f446eaa) the SRC track
was 1.0 um (2.13 mA/um at ff_cold) and MP1's bars 1.365 um (2.15 mA/um at
ss_hot_fastpass, a corner that this table did not cover before); commit
0eec352 widened both. Before 5ffa78c the OUTN trunk and track were 1.4 um
(3.52 mA/um), the RL2 bars 0.9 um (5.47 mA/um), the Y trunk 1.0 um
(2.14 mA/um) and VDD.5 3.0 um (2.18 mA/um).

4. Resistors
============

The table below gives every rppd resistor that carries DC. RF, RB, RZ and
the decaps' RFB and RB lie between gates or capacitor plates and carry
none.

==========  ==========  =========  ========  =====
Resistor    Width (um)  I (mA)     mA/um     Limit
==========  ==========  =========  ========  =====
RL2         10          4.68       0.47      1.2
RL3         8           2.13       0.27      1.2
RDEG        10          2.13       0.21      1.2
RDR3        2           0.11       0.05      1.2
RS          8           0.43       0.05      1.2
RREF        1           0.028      0.028     1.2
RREFB       1           0.028      0.028     1.2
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
(79 um of 6 um Metal4 down to MP2 and 19 um more to MP1), and the Via3
arrays of the drops under 0.2 mV. The drop is within the supply range that every corner
already covers (1.08 V to 1.32 V).
