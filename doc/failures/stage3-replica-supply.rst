Third-stage current following the supply
========================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from the op bench on the schematic of the second
circuit (``signoff sim signoff/hokdec.toml op --corner
tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold --schematic``).

1. Failure
----------

With MR3 and the PMOS mirror at 0.2 um length, the ratio of M3's current to
M1's was 0.80 at ss_cold, 0.77 at ss_hot_fastpass and 1.08 at ff_cold,
against 0.95 at tt.

2. Cause
--------

MR3 copies M1's gate voltage but not its drain voltage. Its drain sits one
PMOS gate voltage below VDD, so its channel-length modulation and that of
MPB3 (whose drain is G3's bias) move its current with VDD. M3's own drain
voltage also follows VDD, while MRD3 is a diode.

3. Fix
------

The mirror is 1 um long, which narrowed the ratio to 0.83 to 1.09. An MR3 of
0.5 um followed temperature instead (1.19 to 2.54), and a resistor from VDD
in place of MR3 followed both supply and resistor corner, so both were
dropped. M2's gm follows VDD in the same direction (gm2/gm1 from 1.95 to
2.17), which keeps A2 and A3 together at ss_cold and ff_cold.
