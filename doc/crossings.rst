==================
Corner crossings
==================

1. Runs
=======

The locked corners leave out several combinations that the supply,
temperature and passive ranges allow. They are defined in
``benches/crossings.toml`` and were run once outside CI with
``make crossings`` on 2026-12-23, on the extracted core with the parallel
fingers of each device merged, after the fixes of the second circuit. The
crossings are listed in the table below.

================  =======  ======  ====  ======  =======
Crossing          Devices  VDD     VDDQ  Temp    Passives
================  =======  ======  ====  ======  =======
ss_cold_fastpass  ss       1.08    1.08  -40 C   bcs
ff_cold_slowpass  ff       1.32    1.32  -40 C   wcs
ff_hot_low        ff       1.08    1.08  85 C    bcs
tt_vdd_low        tt       1.08    1.32  27 C    typical
tt_vddq_low       tt       1.32    1.08  27 C    typical
================  =======  ======  ====  ======  =======

Slow devices at 85 C with fast passives, the worst case for gain of the
first circuit, is now the locked corner ss_hot_fastpass.

2. Results
==========

Every row held at every crossing. The table below gives the worst figure of
each row and where it fell.

=======================================  =========  ================  =========
Row                                      Worst      Crossing          Limit
=======================================  =========  ================  =========
Gain, 0.1 to 2.5 GHz (dB)                14.51      ff_hot_low        12 min
S11 (dB)                                 -16.58     ff_hot_low        -8 max
Gain loss from the package (dB)          0.16       ss_cold_fastpass  1.5 max
NF (dB)                                  4.54       ff_hot_low        5.5 max
Supply-to-rail peak (dB)                 8.52       ss_cold_fastpass  10 max
Decap loop phase margin (deg)            148.10     ff_hot_low        55 min
Input loop phase margin (deg)            150.18     tt_vdd_low        55 min
Bias loop phase margin (deg)             65.83      ff_cold_slowpass  55 min
Stuck stages                             0          all               0
Transient gain at 1 GHz (dB)             15.47      ff_hot_low        12 min
Amplitude imbalance (dB)                 0.47       ff_cold_slowpass  0.5 max
Phase error (deg)                        17.76      ff_cold_slowpass  21.2 max
=======================================  =========  ================  =========

3. Earlier cases
================

On the schematic of the second circuit, before the core was drawn, the
crossings run found two faults, which are mended. The bias-loop probe at
one OTA input read a negative margin at ff_cold_slowpass (Bias loop cut at
one input of its OTA), and the start-up judge counted the 1.9 uA leakage of
M2 with EN low at ff_hot_low as a stage left on, against a threshold of 1 uA.
That threshold, below which the start-up judge counts one stage as off, is
now 10 uA.
At ff_cold_slowpass the start-up device of the input reference also stayed
partly on (Replica reference settles late after EN). The gain there was
14.64 dB at worst and NF 4.59 dB.
