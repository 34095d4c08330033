Bias follows the supply
=======================

All runs below were made on the schematic with estimated wire loads,
before the core was drawn.

1. Failure
----------

On the first circuit the gain at 1 GHz at tt moved from 13.6 dB at 1.08 V to
16.2 dB at 1.32 V, and over the corners and crossings it spread from 11.6 to
17.7 dB. M1 carried 1.66 mA at 1.08 V and 2.41 mA at 1.32 V. Because the
OUTP path holds one more gain stage than the OUTN path, the balance moved with
the current too (Balance moves with the supply voltage).

2. Cause
--------

Three devices copied a diode-connected device at a drain voltage that follows
VDD. MBETA of the constant-gm reference sat at the PMOS diode voltage, only
0.28 V above its source at 1.08 V and 0.49 V at 1.32 V, and its output
conductance moved the reference current by 12 %. MNM, which copied MREF into
the PMOS diode MPD, added 10 %, and MP1 against MPD added 4 %.

Three attempts on scratch copies of the schematic, each an ac run at every
corner and crossing, cut the drift only in part:

=====================================================  ====================
Attempt                                                Gain at 1 GHz, tt,
                                                       1.08 V to 1.32 V
=====================================================  ====================
Reference at 0.5 um, PMOS mirror at 1 um, MP1 0.2 um   2.0 dB
As above, with K = 8                                   1.8 dB
Reference at 1 um, PMOS mirror wide, weak inversion    1.6 dB
=====================================================  ====================

Longer channels do not help much, because each of these devices sits near
the edge of saturation at 1.08 V. No cascode fits there, since MBETA's drain
at 1.08 V lies below the gate voltage of MREF.

3. Fix
------

The reference is now a one-fifth replica of the input stage. MREF is M1 / 5
and MPA is MP1 / 5, so with MP1's gate on VGP every terminal of the replica
sits at the voltage of its copy, and I1 is 5 I(MPA) at any supply. A small OTA
(MOA to MOD, with its tail MOT from VGN) holds the drain of MPB and MBETA at
VGN, so that both PMOS devices and both NMOS devices of the reference see
equal drain voltages. The OTA input pair runs in weak inversion, so its
sources stay 0.17 V above VSS at ss_cold and 1.08 V.

The run ``signoff sim signoff/hokdec.toml ac --corner tt --at vdd=V --at
vddq=V`` gives 15.94 dB at 1.08 V and 16.54 dB at 1.32 V, and the mismatch
bench at ss_cold and 1.32 V passes 39 of 40 samples.
