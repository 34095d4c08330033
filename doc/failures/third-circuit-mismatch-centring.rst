Mismatch yield of the third gain-stage circuit once drawn
=========================================================

The figures below come from ``signoff run signoff/hokdec.toml`` and
``signoff sim signoff/hokdec.toml ac mismatch`` on the merged extraction of
the third circuit, on 2026-12-23.

1. Failure
----------

The third circuit was centred on the schematic with 50 fF added by hand on
G3 for its wiring. There the mean imbalance of 40 samples at 2 GHz at
ss_cold was 0.32 dB (standard deviation 0.20 dB), and both mismatch rows
held 40 of 40 and 39 of 40. Drawn, the mean rose to 0.74 dB (0.18 dB), and
the rows fell to 37 of 40 at ss_cold and 27 of 40 at ss_cold and 1.32 V,
against 38 of 40.

2. Cause
--------

The drawn core lifts OUTP against OUTN at 2 GHz by about 0.4 dB more than
the schematic with its estimate. The extraction puts 67 fF on G3 (32 fF to
VSS, 6.4 fF to OUTP), against the 50 fF of the estimate; the rest of the
difference was not traced.

3. Fix
------

RL2 went from 3.6 um to 3.85 um long (OUTN up by about 0.5 dB at low
frequency) and CDEG from 19.5 um to 18.0 um square (less lift of OUTP at
the top of the band). The mean at ss_cold is now 0.26 dB (0.19 dB), with
every sample within 0.68 dB at ss_cold and within 0.86 dB at 1.32 V.

The cost is the low-frequency imbalance at ss_hot_fastpass, where MP1's
headroom lowers A1: it rose from 1.12 dB to 1.46 dB on the merged
extraction. That row was already missed and stays on the pending list.

With the IIP2 trim drawn beside the outputs, CDEG went to 19 um and RL2 to
4.0 um, and the rows hold again (failure note "IIP2 trim loading the
outputs once drawn").
