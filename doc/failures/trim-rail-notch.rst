=================================
Rail bars met from both sides
=================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

1. Failure
==========

The first DRC of the drawn trim units failed M3.b once (0.21 um of Metal3
space): two VSS bars 0.165 um apart on the trunk between column T and
column U. A second draw, with G3 taken to the right of column T, failed
the script's own wiring check: the bulk bar of each isolated 0.34 um unit
MTAi came 0.185 um from its gate bar.

2. Cause
========

Column T reached the trunk from the left and column U from the right. Each
bar covers the whole trunk, so bars of the two columns at nearly the same
height left a notch of one net, which the script's check does not see. The
bulk bar sits at the upper corner of the unit's ring and the gate bar just
above the ring, and once both left towards the same side they ran side by
side.

3. Fix
======

Every column that reaches a rail from the other side has a trunk of its own
(VSS.7 for column T, VSS.b and VDD.b for column B, VSS.u for column U). The
bulk bar of an isolated single finger sits 0.03 um lower, 0.215 um from the
gate bar. DRC passes on the core.
