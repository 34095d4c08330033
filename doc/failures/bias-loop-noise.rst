Noise of the bias loop at 450 MHz
=================================

All runs below were made on the schematic with estimated wire loads,
before the core was drawn.

1. Failure
----------

With the OTA of the replica reference in place, the noise figure at tt rose
from 3.7 dB to 4.6 dB in a narrow peak near 450 MHz, while it kept 3.7 to
4.0 dB over the rest of the band (``signoff sim signoff/hokdec.toml noise
--corner tt``).

2. Cause
--------

A noise run at 450 MHz put MPB among the largest sources, next to M3. Its
channel noise reaches the high-impedance node NB, the OTA amplifies it onto
VGP, and VGP reaches the gate of MP1 through RB. The resonance of the supply
loop near 400 MHz lifts the transfer further.

3. Fix
------

CCOMP1 and CCOMP2 (2 pF in all, from VGP to VDD) set the dominant pole of the
bias loop and filter its noise. The peak is gone and NF at tt is 4.02 dB at
2.5 GHz, its highest point. A faster OTA and a zero resistor were added
later (Replica reference settles late after EN), and the peak stayed away.
