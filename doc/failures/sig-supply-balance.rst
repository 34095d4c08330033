Balance moves with the supply voltage
=====================================

The figures below come from the block decks run while the gain stages were
designed, with the package but without the decaps, before the blocks were
joined in hokdec_core.

1. Failure
----------

At tt, the amplitude imbalance at 100 MHz is -0.07 dB at 1.08 V, +0.53 dB at
1.2 V and +0.97 dB at 1.32 V. The supply current of the signal path rises from
6.96 mA to 9.96 mA over the same range.

2. Cause
--------

The reference and its mirrors are not independent of the supply. MBETA, MNM
and MP1 see drain voltages that follow VDD, and at 0.13 um to 0.2 um their
currents follow it. A1 moves with the current of M1 and MP1 more than A3 and A2
do. Running M1, M2 and M3 at 0.2 um, chosen against the drift of the drain of
M2, does not remove this.

3. Status
---------

Fixed in the second circuit by a replica reference whose drain voltages are
held equal (Bias follows the supply). What follows records the first cut.
Not fixed in that cut. A cascode or a longer channel on MBETA and MNM, and a
replica that holds the drain of MPD at the level of Y, are the next steps. The
balance is centred between tt at 1.2 V and ss_cold at 1.08 V, where the
mismatch row is judged.
