Third stage slow after EN with a long gate resistor
===================================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from the start-up bench on the schematic of the
second circuit (``signoff sim signoff/hokdec.toml startup --corner ss_cold
--schematic``).

1. Failure
----------

With RB3 drawn 53.3 um long (27 kohm), the current of M3 was 1.195 mA 1 us
after each EN rise at ss_cold, against 1.136 mA settled, so three events
counted as stuck.

2. Cause
--------

While EN is low, MENG holds G3 at VSS. When EN rises, Y steps up by its
DC level and CC3 carries the step onto G3 on top of the bias, so M3 first
runs at about twice its current. The excess leaves G3 through RB3 into the
diode MRD3, and with 27 kohm and 2 pF it had not settled within 1 us.

3. Fix
------

RB3 is 26.65 um long (13.7 kohm), as RB in the input stage. M3 is then
within 3.3 % at 1 us at ss_cold, and no stage is stuck at any of the five
corners. The coupling corner rises to 5.8 MHz, which adds under 0.5 deg of
phase error at 100 MHz.
