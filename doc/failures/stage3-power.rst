Power over budget with a degenerated third stage
================================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from the power bench on the schematic of the second
circuit (``signoff sim signoff/hokdec.toml power --corner tt --schematic``).

1. Failure
----------

With M3 at 2.1 mA, the replica chain at 87 uA a branch and the trim units,
the total power at tt was 25.07 mW, against the specification's 25 mW.

2. Cause
--------

gm3 RDEG near 2 was first reached with more current in M3, on top of the
23.7 mW of the first circuit. The decaps take 12.4 mW of it from VDDQ, and
stage 2 carries 4.7 mA for the noise figure, so stage 3 alone had to give
the current back.

3. Fix
------

MRD3 is M3/40 (3 um) and MR3 is M1/50 (2 um), so the replica takes 43 uA a
branch and M3 runs at 1.75 mA. RDEG is raised to 105 ohm to keep
gm3 RDEG at 2.0, with RL3 and CDEG scaled to it. The total at tt is
24.35 mW.
