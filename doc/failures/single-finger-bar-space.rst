=====================================
Single-finger bars beside a gate bar
=====================================

1. Failure
==========

The drawn core broke Mn.e on Metal3 in 13 places (0.24 um of space beside
a line wider than 0.39 um, over a parallel run of more than 1 um): the
drain and source bars of single fingers of 1.5 um and more, in both
decaps, the EN receiver and the gain stages, ran 0.22 um below their
0.5 um gate bar over 6 to 60 um. Signoff's DRC of the core passed all the
same.

2. Cause
========

``draw::single`` ended those bars 0.47 um below the centre of the gate
contacts, which leaves 0.22 um to the gate bar: more than the 0.21 um of
M3.b, less than the 0.24 um of Mn.e. The kit's KLayout deck, as
installed, checks Mn.e as a separation between Metal3 and its own wide
part, and drops the pairs in which both lines are wide. Run here on the
core's GDS in deep and in flat mode, it reported none of the 13.

3. Fix
======

The bars end 0.59 um below the centre of the gate contacts, 0.24 um from
the gate bar, 0.02 um shorter at each end. The limit binds on fingers of
1.5 um to 2 um with short channels, the enable switches and the inverters
of the enable path, which carry no bias current. A KLayout space check
with projection (Mn.e and M1.e, run outside the project on the GDS of
b6d1072 and not committed) finds no pair on Metal1 to Metal5. Signoff's
DRC and LVS of the core pass in ``.ci/run`` on b6d1072. Signoff's DRC
still cannot show this rule between two wide lines.
