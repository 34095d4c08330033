======================================
Wider fingers in the decap's bias copy
======================================

The failure was found on the extracted core of 9c4c1a9 with ``signoff sim
signoff/hokdec.toml power --corner tt`` and ``signoff sim signoff/hokdec.toml
op --corner ff_cold``, and on its schematic with ``signoff sim
signoff/hokdec.toml op --corner tt --schematic``, and the fix was checked with
the same extracted runs on 82c249c, on 2026-12-23.

1. Failure
==========

MNB, the copy of MREFK in each decap, was first drawn and entered in the
schematic as 50 fingers of 16 um in place of 160 of 5 um, so that it fit one
row. The total width stayed at 800 um. The power at tt rose to 26.13 mW,
above the 25 mW allowed. The figures of both drawings on the extracted core
are given in the table below.

==============================  ===============  ===============
Figure                          50 of 16 um      160 of 5 um
==============================  ===============  ===============
Power at tt                     26.13 mW         23.74 mW
Decap current at tt             6.13 mA          5.14 mA
MP current at ff_cold           6.56 mA          5.44 mA
Reference current at ff_cold    28.2 uA          28.2 uA
==============================  ===============  ===============

On the schematic with 50 fingers the VDDQ current at tt was 12.41 mA, so the
rise is in the circuit and not in the extraction.

2. Cause
========

PM sits at the level of PB only if MNB carries the current of MREFK at the
same gate voltage. The model's narrow-width terms depend on the finger width,
so the 16 um fingers sank more current than MREFK's 5 um fingers at equal
bias. PM fell below PB, and MP, at 200 times MPB in weak inversion, carried
about a fifth more current than with PB on its gate.

3. Fix
======

MNB keeps the 160 fingers of 5 um of MREFK, drawn like MREFK in four rows
of 40 fingers beside RFB. A copy in the bias must keep the finger width of
its original, as the input stage's replicas do.
