Model gain low by reading the wrong rppd resistance
===================================================

1. Failure
----------

The first model of the extracted core at tt gave 15.60 dB of gain at 1 GHz
against 16.35 dB from the transistors, an error of 0.75 dB within the 1 dB
of the specification's model row but with little margin. OUTN over the pad
read 3.08 in the model and 3.27 in the transistors, and OUTP 2.96 against
3.30 (``signoff sim signoff/hokdec.toml model --corner tt`` on the working
tree of 671b078, 2026-12-23).

2. Cause
--------

The model took each rppd's resistance from the r3_cmc output ``r_ac``.
An AC run of one rppd alone (10 um by 3.3 um, 0.44 V across it) gave
92.70 ohm at 1 kHz and at 1 GHz, equal to ``r_dc``, while ``r_ac`` read
85.93 ohm. At 0 V across an rppd of 4 um by 3.19 um the AC run and ``r_dc``
both gave 224.23 ohm and ``r_ac`` 206.73 ohm. The difference is about the
two head resistances (rzspec over the width, twice), which ``r_ac`` leaves
out. The load resistors therefore entered the model 7 to 8 % low.

3. Fix
------

``hokdec/smallsignal.py`` reads ``r_dc``. The model gain at 1 GHz now lies
within 0.02 dB of the transistors at all five corners (model bench, same
working tree).
