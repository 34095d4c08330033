Balance centred at typical
==========================

All runs below were made on the schematic with estimated wire loads,
before the core was drawn.

1. Failure
----------

With the balance centred at tt (imbalance within 0.28 dB there), the mismatch
bench at ss_cold passed 37 of 40 samples, with a mean imbalance of +0.7 dB at
2 GHz, and the imbalance over the band reached 0.94 dB at ss_hot_fastpass.

2. Cause
--------

The imbalance rises by 0.3 to 0.45 dB from 0.1 to 2 GHz, because the lag
capacitor CLAG at OUTN, added against the phase error, takes more from OUTN at
high frequency than the Y pole takes from OUTP. At ss_hot_fastpass the current
is highest (RS is low), and MP1 keeps only 0.49 V across it at 1.08 V, so its
output conductance doubles and A1 falls.

3. Fix
------

CLAG is 10.5 um a side and RL3 2.14 um long. The runs
``signoff sim signoff/hokdec.toml mismatch`` give 40 of 40 at ss_cold, 40 of
40 at tt and 39 of 40 at ss_cold and 1.32 V. The imbalance over the band is
0.28 dB at tt and 0.48 dB or less at tt, ss_cold, ss_hot and ff_cold, but
0.94 dB at ss_hot_fastpass, so the own imbalance row (0.5 dB) stays on the
pending list there. On scratch copies of the schematic, MP1 widened from
96 um to 128 um cut that case from 0.96 dB to 0.54 dB, and the larger
reference and the centring at tt brought it back to 0.94 dB. A wider MP1
loads X further and costs S11 and phase error.

4. On the extracted core
------------------------

On the extracted core the imbalance reads 0.16 dB at tt, 0.60 dB at
ss_cold, 0.39 dB at ss_hot, 0.68 dB at ss_hot_fastpass and 0.26 dB at
ff_cold (sign-off run ``signoff run signoff/hokdec.toml``). The drawn Y
carries less load relative to OUTN than the estimated wire loads, which
lifts the imbalance at 2 GHz at ss_cold. A CLAG of 12.5 um was tried on the
extracted core: it brought ss_hot_fastpass to 0.69 dB but lifted ss_cold and
cut the mismatch yield at ss_cold and 1.32 V to 36 of 40, so CLAG stays at
10.5 um and the row stays on the pending list.

5. Attempts on record
---------------------

The own row of 0.5 dB over the band at every corner was tried three times:

1. RL2 and RL3 recentred at tt, with CLAG at 10.5 um and RL3 at 2.14 um
   (schematic): 0.28 dB at tt, 0.94 dB at ss_hot_fastpass.
2. MP1 widened from 96 um to 128 um (scratch copy of the schematic):
   0.54 dB at ss_hot_fastpass before the reference was enlarged and the
   balance centred at tt, 0.94 dB after; the wider MP1 costs S11 and phase
   error. MP1 was kept at 120 um.
3. CLAG of 12.5 um (extracted core): 0.69 dB at ss_hot_fastpass, a higher
   imbalance at ss_cold and 36 of 40 mismatch samples at ss_cold and 1.32 V.

The best figure is 0.68 dB at ss_hot_fastpass on the extracted core, with
CLAG at 10.5 um. The analysis of Section 2 sets it: at 1.08 V with slow
devices, hot, and low resistors, MP1 keeps 0.49 V, so its output conductance
takes A1 down against A2 and A3. A larger headroom for MP1 would need a
smaller drop across RF or a lower X, which the gain and S11 rows pay for.
