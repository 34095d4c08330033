Phase error moved by the wiring at Y
====================================

1. Failure
----------

On the first extraction of the drawn core the phase error between OUTP and
OUTN rose by 3.0 to 3.2 deg at every corner against the schematic with
estimated wire loads (21.30 deg against 18.16 deg at ss_cold), and the own
row ``phase_error`` (schematic figure plus 3 deg) failed.

2. Cause
--------

Y carried 137 fF of extracted wiring capacitance against the 20 fF
estimate, mostly coupling between the drain and source Metal2 of M1, M3 and
MP1, whose straps ran side by side along each finger, and OUTP 60 fF. A run
with the wiring capacitors of a copy of the netlist scaled showed that
27 fF less on Y takes 2.4 deg off at ss_cold.

3. Fix
------

M1, M3, MP1 and MBOOST are drawn with their drain Metal2 on the upper half
of each finger and their source Metal2 on the lower half, so the two no
longer run side by side. Y now carries 109 fF and OUTP 48 fF, and the
extracted phase error lies within 0.35 deg of the schematic at all five
corners (18.15 deg at ss_cold). M2 is left as it was, because splitting it
too took OUTN's load down and raised the phase error by 1.2 deg.
