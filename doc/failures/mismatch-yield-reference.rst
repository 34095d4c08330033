Mismatch yield with the balance against VSS
===========================================

1. Failure
----------

Once the ac and mismatch benches took OUTP and OUTN against the internal
VSS, with the decap's bias copy and the redrawn layout in place, the
sign-off run (make signoff) on the working tree of 3f0fdbd (2026-12-23) read the locked
mismatch row at 37 of 40 samples at ss_cold and the own row at 1.32 V at
35 of 40. The two faults did not apply to the redrawn layout script, and
were rebased in the same change.

2. Cause
--------

Against VSS the imbalance at 2 GHz at ss_cold reads about 0.05 dB higher
than against the board ground, and the redrawn core added about as much.
The balance was centred with 0.35 dB of room to the 1 dB bound there, so a
few more samples crossed it.

3. Fix
------

RL3 is 2.10 um long in place of 2.14 um, which lowers A3 by about 0.15 dB.
``signoff sim signoff/hokdec.toml mismatch`` then gives 40 of 40 at tt, 40
of 40 at ss_cold and 39 of 40 at ss_cold and 1.32 V, and the sign-off run on
a fresh clone of 87f6dcc gives the same. The band imbalance at
ss_hot_fastpass, already on the pending list, rose from 0.70 to 0.84 dB.
