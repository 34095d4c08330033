==================================
Trim units with open drains
==================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

1. Failure
==========

The first draw of the second circuit failed LVS. The four degenerated trim
units MTB0 to MTB3 were extracted with neither drain on OUTP nor source on
their resistors RTB0 to RTB3.

2. Cause
========

The rows of the gain stages place their drain and source bars from 0.3 um
off the centre of the fingers to 0.2 um inside the finger's Metal2. A
finger of 1.6 um leaves 0.67 um of Metal2 on each side, so the bars came
out 0.17 um high and the Via2 under them had no height. No via was drawn,
and the bars lay on the fingers unjoined.

3. Fix
======

Rows with fingers under 2 um start their bars 0.11 um off the centre and
end them 0.55 um off it, which leaves a Via2 of 0.24 um and 0.22 um to the
gate bar. The trim units match the schematic in the netgen comparison of
the gain stages' cell.
