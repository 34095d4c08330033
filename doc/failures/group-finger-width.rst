=====================================
Wider input fingers broke the replica
=====================================

1. Failure
==========

The common-centroid group was first redrawn with fewer, wider fingers (M1
16 of 6.25 um, M2 16 of 12.25 um in place of 20 of 5 um and 40 of 4.9 um),
to cut the gap between the merged and the per-finger extraction. At tt the
merged extraction's amplitude imbalance rose from 0.16 dB to 0.91 dB, with
OUTN 0.91 dB above OUTP already at 100 MHz.

2. Cause
========

M2 takes its bias from the DC level of X as a replica of M1, and M1 copies
MREF of the input stage's reference. The model's narrow-width terms depend
on the finger width, so the replicas hold only at like finger widths. M2's
current rose from 4.68 mA to 5.41 mA at tt (gm from 43.0 to 48.0 mS).

3. Fix
======

The group keeps the finger widths and counts of the schematic (M1 5 um,
M2 4.9 um, M3 6 um), and the imbalance at tt is 0.20 dB. Fewer fingers must
come with the circuit, with MREF, MBETA, M1 and M2 widened together.
