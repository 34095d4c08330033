IIP2 trim loading the outputs once drawn
========================================

The figures below come from ``signoff sim signoff/hokdec.toml ac`` and
``signoff sim signoff/hokdec_core.toml ac`` on the merged and the per-finger
extractions, and from by-hand reruns of the ac deck's folder with the
extracted netlist edited, on 2026-12-24. The third circuit without the trim
(commit 828d0ff) is the reference.

1. Failure
----------

On the schematic the trim of square-law pairs cost 0.3 dB of the lowest
gain at tt and 0.75 deg of phase error. Drawn, it cost far more.

==========================================  ==========  ==============  ===============
Layout                                      gain, tt    gain, ss_hot    phase, ss_hot
==========================================  ==========  ==============  ===============
no trim (828d0ff)                           14.53 dB    13.45 dB        18.7 deg
trim at the right end of the cell           13.30 dB    12.08 dB        25 to 26 deg
beside the outputs, 2^i fingers of 0.29 um  13.90 dB    12.79 dB        21.9 deg
beside the outputs, one finger a bit        14.00 dB    12.89 dB        21.3 deg
==========================================  ==========  ==============  ===============

The figures are the lowest gain over the band and the largest phase error
on the merged extraction. The last layout read 12.03 dB and 28.58 deg at
ss_hot on the per-finger extraction, against the locked 12 dB and the own
row's 28.5 deg.

2. Cause
--------

Three loads come on top of the schematic's. At the right end of the cell
OUTP and OUTN ran 100 um on two Metal5 links 1 um apart (17 fF between the
outputs). Beside the outputs the links are 36 um long and at different
heights, and OUTP and OUTN each carry about 20 fF of wiring more than
without the trim. The larger load is the path through CQP and CQN. The
output sees CQ in series with the gate node GQ, and with CQ at 0.49 pF
that is nearly all of GQ. Drawn as 15 fingers on each side, GQ carried
37 fF of wiring besides the gates. Edited out of the
netlist of the second layout, CQP and CQN gave back 0.36 dB and 1.6 deg at
ss_hot, and the switches 0.1 dB and 0.5 deg.

3. Fix
------

The trim sits right of column S, beside the outputs' trunks: CQP, CQN and
the switches in column T2, the pairs, their bias resistors and the
inverters in column T1, and MPQ and MQB between RL3 and the loads of
column S. Each bit's device is one finger 0.16 um times 2^i wide and
0.29 um long, with MQB at 1.28 um by 0.29 um. That keeps the W/L of the
earlier 0.3 um by 0.55 um fingers with under a third of their gate area,
and puts GQP and GQN on trunks of 27 um. GQ now carries 20 fF of wiring.

The rest was won back on the stages. CDEG went from 18 um to 19 um
square, which lifts OUTP at the top of the band, and RL2 from 3.85 um to
4.0 um long, which lifts OUTN at 2 GHz, so that the mismatch rows at
2 GHz hold (CDEG at 20 um, with CLAG at 15 um, left 34 of 40 samples at
ss_cold and 1.32 V). CLAG stays at 14.5 um.

4. Status
---------

Fixed, with less margin than before. In the sign-off run on the tree of
51123ee (``make signoff JOBS=8``, 2026-12-24) the lowest gain is 13.04 dB
at ss_hot on the merged extraction and 12.17 dB on the per-finger one
(12.12 dB at trim code 0), against 13.45 dB and 12.58 dB without the trim,
and the phase error is 18.2 to 19.6 deg (merged) and 24.6 to 26.9 deg (per
finger). The mismatch rows hold 40 of 40 samples at tt, ss_cold and
ss_cold at 1.32 V. The amplitude imbalance over the band, whose rows were
already missed, rose to 1.84 dB (merged) and 2.27 dB (per finger) at
ss_hot_fastpass, from 1.46 dB and 2.13 dB.
