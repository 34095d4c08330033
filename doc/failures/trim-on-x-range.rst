IIP2 trim on X moving the product too little
=============================================

The figures below come from a scratch copy of the two-tone part of
``benches/linearity.py`` (tones at 960 and 1040 MHz, -30 dBm each), run at
tt with ``--schematic`` and ``--at trim=0,4,8,12,15``, on a netlist of the
third circuit in which the trim units of the second circuit were moved by
hand from G3 and OUTP onto X and OUTN, on 2026-12-23. The copy and the
netlist are not in the tree.

1. Failure
----------

Over the whole code the product at OUTP over that at OUTN moved from
-3.04 dB to -3.29 dB, and the two-tone IIP2 from +24.9 dBm to +24.1 dBm.
The gain at OUTN moved by 0.03 dB, so the steps were gm-neutral, but the
code's range was about a twentieth of what a trim needs: the stretch row
asks for the residue of a mismatch sample to be cancelled, and that residue
is of the order of a fifth of the product at each output.

2. Cause
--------

On X the units see a third of the swing that they saw on G3, and they
carry about 6 % of M2's gm. A plain unit at X's level has a k/gm of about
2.9 /V (PSP at tt, L 0.2 um, vgs 0.531 V), and a degenerated unit of equal
gm a few times less, so swapping all of them moves M2's product by a few
per cent. Moving it by a fifth would take about 30 % of M2's gm in trim
units, which would load X and add their noise to the path that cancels
M1's.

3. Status
---------

Not fixed on X. The units on X were dropped for a trim that works on the
outputs' swing: two small devices with their gates on OUTP and OUTN and
one drain, whose fundamental currents cancel while their square-law
currents add, steered bit by bit between OUTP and OUTN. That trim is in
the tree, drawn beside the outputs (failure note "IIP2 trim loading the
outputs once drawn").

One scratch run shows the range. Into a hand-edited netlist of the third
circuit's schematic (before its final centring) went one such pair, each
device 8 um wide and 0.5 um long in two fingers, its gates coupled to OUTP
and OUTN through ideal 0.5 pF capacitors and biased at an ideal 0.45 V
through 20 kohm, its drain tied to one output. The same two-tone copy at
tt read the product at OUTP over that at OUTN as -1.38 dB without the
pair, +5.13 dB with its drain on OUTP and -4.15 dB with it on OUTN. The
gain at 1 GHz moved by 0.16 dB or less, and the supply current rose by
0.19 mA. A pair of about half that width, split into binary-weighted bits,
would span the residue.

A second scratch run put that trim into stage 3 of the schematic of
0eec352 with kit devices only: CQP and CQN as cap_cmim of 18 um, RQP and
RQN as rppd of 0.5 um by 20 um to a bias node VQB, VQB from a diode of
2 um by 0.5 um fed by a 10 um PMOS from MPA3's gate, and for each bit i a
pair of 0.27 um times 2^i by 0.5 um with its drain switched to OUTP (bit
high) or OUTN (bit low) by two 0.13 um switches. The same two-tone copy
gave the IIP2 in the table below, code by code.

======  ==========  ==========  ===============  ==========
Code    tt          ss_cold     ss_hot_fastpass  ff_cold
======  ==========  ==========  ===============  ==========
0       +25.3 dBm   +24.6 dBm   +23.1 dBm        +18.7 dBm
4       +33.1 dBm   +40.8 dBm   +22.7 dBm        +23.6 dBm
5       +33.9 dBm   +43.2 dBm   +22.4 dBm        +25.0 dBm
6       +33.1 dBm   +34.5 dBm   +22.2 dBm        +26.4 dBm
8       +29.1 dBm   +26.9 dBm   +21.6 dBm        +28.1 dBm
12      +22.9 dBm   +20.4 dBm   +20.1 dBm        +23.2 dBm
======  ==========  ==========  ===============  ==========

Without the trim the same copy reads +29.2 dBm at tt. Over codes 0 to 15
the gain at 1 GHz moved by 0.03 dB at tt, the imbalance by 0.04 dB and the
phase error by 0.01 deg, and the supply current rose by 0.1 mA. The code
that is best at tt (5) is also best at ss_cold, so a code chosen warm
holds cold on this sample without mismatch. At ss_hot_fastpass the product
at OUTP is 10 to 15 dB below that at OUTN, and no code helps. This trim is
the design to draw next. The model's IIP2 disagreed with the two-tone by
up to 7.7 dB; with the body terms that commit 7a42042 adds it agrees
within 5.0 dB in IIP2 and 2.2 dB in the ratio of the two outputs' products
(model notes, Section 6), so a code search through the model, as the
stretch row's bench makes it, also needs the model's terms for the pairs.

Drawn in two columns at the right end of the gain stages' cell (commit
e9501c2 on the branch trim, DRC and LVS clean on the core), the trim cost
the merged extraction 1.4 dB of gain at the top of the band at ss_hot
(12.08 dB against 13.45 dB) and 7 deg of phase error (25 to 26 deg
against 18 to 19 deg), from the wiring that joins OUTP and OUTN to the
coupling capacitors and switches there. The locked gain row of the
per-finger extraction would fail, so that layout is not merged. The trim
needs to sit beside the output tracks, with its coupling capacitors on
them, and that is where it was drawn next.
