Simulator stalls when the whole IP switches on
==============================================

1. Failure
----------

Transient runs in which EN switches the whole IP on with the supplies up
stopped now and then with "timestep too small" at the bond-wire node of VDD,
and appeared or vanished with the step size: the enable bench at
ff_cold_slowpass with 50 ns steps, and copy a of the start-up bench at
ss_cold.

2. Cause
--------

Some 20 mA of bias and decap current start within a few nanoseconds
through 0.4 nH bond wires, and the solver's step collapses at that edge.

3. Fix
------

A 5 um by 5 um cap_cmim on the Schmitt trigger's output of en_receiver
slows the edge that starts everything. The enable bench runs with a step of
20 ns at most and passed at all ten corners. The start-up bench reruns a
copy that stalls with steps of 1, 0.7, 0.5, 0.3 and 0.2 us, and fails only
if every one stalls; the bench log says when a rerun was needed.
