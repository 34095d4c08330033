==================================
No room for the wide RL3 fault
==================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

1. Failure
==========

With the trim units drawn right of the load column, the planted fault that
enters RL3 three times too wide (24 um) no longer built: its bars reached
into column T, and the script stopped on seven wiring conflicts.

2. Cause
========

RL3 sat in column S at the height of the trim units, and a resistor three
times as wide spans 26 um, twice the column.

3. Fix
======

RL3 sits alone at the foot of column S, under the tracks, where column T
and the fields beside it hold only trunks. Both the drawn RL3 and the
fault's build fit there.
