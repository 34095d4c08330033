===========================================
G3 wiring against balance on the drawn core
===========================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from ``signoff sim signoff/hokdec.toml ac --corner
tt`` on the merged extraction of the drawn second circuit, 2026-12-23,
built with the decap script of commit fe1c139, and from the same bench with
single coupling capacitors taken out of the extracted netlist by hand.

1. Failure
==========

On the first draw of the second circuit the amplitude imbalance at tt rose
from 0.43 dB on the schematic to 1.46 dB and the phase error from 19.2 deg
to 31.2 deg. OUTP stood 0.23 dB lower than on the schematic at 100 MHz and
1.7 dB lower at 2.5 GHz.

2. Cause
========

CC3 (2 pF) puts almost all of G3's load onto Y, so every femtofarad on G3
lowers the Y pole as one on Y does, and the schematic carries no wire load
on G3. The extraction gave G3 29.3 fF to OUTP and 62 fF to VSS. The G3
track ran over the whole group beside the OUTP track, 0.6 um away, and the
G3 and OUTP trunks of the trim units lay side by side with every trim
unit's gate bar beside its drain bar. The table below gives the figures at
tt with one coupling taken out.

======================  ==============  ===========
Taken out               Imbalance (dB)  Phase (deg)
======================  ==============  ===========
nothing                 1.46            31.2
G3 to OUTP, 29.3 fF     0.44            24.0
G3 to VSS, 62 fF        0.74            27.9
every capacitor on G3   0.56            19.2
======================  ==============  ===========

3. Fix
======

The G3 track is the lowest of the tracks, under X, and the G3 and OUTP
tracks start at the C halves. Both CC3 units sit on the right of the group,
so no G3 trunk lies left of it, and column T takes OUTP on its left and G3
on its right. G3 to OUTP fell to 11.2 fF, while G3 to VSS rose to 78 fF
with the longer G3 track under the trim units. At tt the imbalance is
1.08 dB and the phase error 27.96 deg.

4. Status
=========

The phase error row (21.2 deg) is missed at every corner, 27.6 to 28.7 deg,
and the imbalance row stays on the pending list. With G3's 78 fF to VSS
taken out the phase error at tt is 23.6 deg, so wiring alone does not bring
it back. Of G3's load, the bars of the 19 trim units add about 17 fF (a
draw without column T gave G3 44 fF to the substrate against 61 fF in the
first draw), and the Metal5 bottom plates of CC3 about 17 fF by the
extraction rules' area and fringe coefficients. Closing the row
needs a wire load on G3 in the schematic with the balance recentred for it
(CLAG), or fewer trim gates on G3.
