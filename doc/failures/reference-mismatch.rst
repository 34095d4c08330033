Mismatch of a small replica reference
=====================================

All runs below were made on the schematic with estimated wire loads,
before the core was drawn.

1. Failure
----------

The first replica reference used MREF = M1 / 20 (5 um by 0.2 um) and MPA =
MP1 / 20. The mismatch bench at ss_cold passed 33 of 40 samples (0.825), with
a gain spread of 0.58 dB (sigma) against 0.23 dB before
(``signoff sim signoff/hokdec.toml mismatch --corner ss_cold``).

2. Cause
--------

The constant-gm current rests on the drop I RS across RS, about 0.11 V. A
threshold mismatch of a few millivolts between MREF and MBETA, each of
about 1 um2 of gate, moves that drop by several percent, and every stage's
gm with it.

3. Fix
------

MREF, MBETA, MPA and MPB are four times larger (MREF = M1 / 5), with RS four
times wider. The reference draws 0.33 mA more in all, and the same run passes
40 of 40 samples.
