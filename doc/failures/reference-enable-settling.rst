Replica reference settles late after EN
=======================================

The runs below were made on the schematic with estimated wire loads, except
the last, which ran on the extracted core.

1. Failure
----------

With the first OTA (tail MOT of 1 um, 2 pF on VGP), M1 carried 0.69 mA 1 us
after EN rose with the supplies up, against 2.14 mA settled, and the start-up
bench counted 19 stuck stages at tt (``signoff sim signoff/hokdec.toml
startup --corner tt``). A tail four times wider settled in time, but cut the
phase margin of the bias loop to 46.6 deg at ff_cold.

2. Cause
--------

VGP starts at VDD, where EN low holds it, and the OTA slews it down to about
0.5 V with a tail current of about 10 uA into 2 pF. The start-up also let go
too early: MSENSE, a 1 um device, pulled SU high once the PMOS current
reached a few percent of its bias, so MSU stopped lifting VGN while the OTA
was still slewing.

3. Fix
------

MOT is MREF / 5, so the OTA slews four times faster. RZ (about 1 kohm) in
series with CCOMP places a zero near the crossover of the bias loop, which
brings the phase margin back above 60 deg at ff_cold. MSENSE was first made
0.15 um by 1 um, so that the start-up let go near one fifth of the bias, but
at ff_cold_slowpass it then balanced the weak sink MPULL, SU sat between the
rails, and MSU went on carrying 6.4 uA of a 334 uA branch (1.9 %). MSENSE is
now 0.3 um by 0.5 um, which lets go near one twentieth of the bias. On the
extracted core the start-up bench counts no stuck stage at the five corners
and the five crossings, and the noise figure keeps no peak near 450 MHz.
