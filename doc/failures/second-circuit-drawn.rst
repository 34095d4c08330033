Second gain-stage circuit on the drawn core
===========================================

The second gain-stage circuit and its layout are in the history at commit
dd82d2c and are not in the tree, which keeps the first circuit. The figures
below come from ``signoff sim`` runs on that circuit, on the schematic and
on a build of dd82d2c's scripts with the decap script of fe1c139, on
2026-12-23.

1. Circuit
----------

M3's gate is AC-coupled from Y through CC3 (two 26 um cap_cmim units) and
biased through RB3 from a replica of M1's current, so RDEG can be 105 ohm
with gm3 RDEG near 2. RL3 is 134 ohm, CDEG 17.3 um and CLAG 14.85 um. A
static trim TRIM<3:0> swaps binary-weighted plain units of M3 against
self-degenerated units of nearly equal gm, so that a step moves the
f1+f2 product at OUTP with little change to the gain.

2. Figures on the schematic
---------------------------

The table below gives the figures of ``signoff sim signoff/hokdec.toml ac
noise model --schematic`` at the five corners, at code 8.

========================================  ====================  ====================
Figure                                    Worst                 Target or limit
========================================  ====================  ====================
Model IIP2, no mismatch                   +23.6 dBm             +20 dBm min (target)
                                          (ss_hot_fastpass)
Lowest gain over the band                 13.42 dB              12 dB min
Imbalance over the band                   1.51 dB               0.5 dB max (own row)
Phase error over the band                 18.7 deg              5 deg max (target)
NF                                        5.13 dB               5.5 dB max
Power at tt                               24.35 mW              25 mW max
========================================  ====================  ====================

Over 40 mismatch samples at ss_cold the model's untrimmed IIP2 has a median
of +24.2 dBm. With the code chosen on each sample at 27 C and 1.2 V by a
search of four or five codes and held at ss_cold, the median is +29.7 dBm
(19 of 40 samples at +30 dBm or more). The search ends at code 0 for 21
samples, because the trim moves the product at about 107 deg while the
residue lies near 150 deg, and the ss process moves the best code below
the trim's range. ``make linearity`` at tt gives IIP2 +18.3 dBm, IIP3
-0.83 dBm and P1dB -7.3 dBm by transient tones, against the model's
+33.4 dBm. The gap is not explained (failure note "Two-tone IIP2 below the
model" in that history).

3. Failure on the drawn core
----------------------------

Drawn and extracted, the circuit missed its rows. The table below gives the
worst corner of each.

========================================  ==================  ==================  ============
Figure                                    Merged              Per finger          Limit
========================================  ==================  ==================  ============
Lowest gain over the band                 12.56 dB (ss_hot)   11.63 dB (ss_hot)   12 dB min
Phase error over the band                 28.70 deg           36.14 deg           21.2 and
                                                                                  28.5 deg max
Imbalance over the band                   2.04 dB             3.17 dB             0.5 dB max
Stuck stages after start-up               3 (ss_cold)                             0
========================================  ==================  ==================  ============

4. Cause
--------

CC3 (2 pF) passes nearly all of G3's load onto Y, so every femtofarad on G3
lowers the Y pole as one on Y does, and the schematic carried no wire load
on G3. The extraction put about 120 fF on G3, from the gate track across
the common-centroid group, the gates and bars of the trim units and the
bottom plates of CC3. Removing every capacitor on G3 from the merged
netlist brought the phase error at tt from 31.2 deg back to the
schematic's 19.2 deg. Rerouting cut G3's coupling to OUTP from 29 fF to
11 fF, which left 28.0 deg.

Recentring on the drawn core was tried by changing CDEG and CLAG in the
merged netlist and the schematic together. CDEG of 24 um brought the
lowest merged gain to 13.41 dB but left 25.7 deg at ss_cold, CDEG of 22 um
with CLAG of 17 um brought the phase error to 21.6 deg at ss_cold with
1.05 dB of imbalance at 2 GHz there (the locked mismatch row allows 1 dB
on every sample), and CDEG of 20 um with CLAG of 17.5 um left 12.6 dB of
merged gain at ss_hot, about 11.9 dB per finger.

5. Fix
------

Not fixed. The next circuit needs G3's wire load in the schematic, fewer
trim gates on G3 (or the trim on a node that Y does not see), and the
balance recentred on it, before it is drawn again. The start-up case at
ss_cold (stage 3 at 1.198 mA 1 us after EN rises, against 1.136 mA settled)
was not diagnosed.

6. Third circuit
----------------

The third circuit, in the tree, takes the trim units off G3 and draws no
trim (failure note "IIP2 trim on X moving the product too little"), leaves
G3's track to the C halves and field F4 only, and was centred on the
schematic with 50 fF on G3. Drawn, the extraction puts 67 fF on G3, and the
merged phase error is 17.8 to 18.7 deg at the five corners (figures in
doc/design_review.rst, Section 8).
