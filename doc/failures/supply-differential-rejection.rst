============================================
Differential output follows the outer supply
============================================

The figures below come from ``signoff sim signoff/hokdec.toml supply --corner
tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold --schematic -j 2`` on 091def1,
2026-12-23. The node voltages at tt come from a copy of its tt deck rerun by
hand with more measures.

1. Failure
==========

The differential output (OUTP less OUTN) over the outer VDD should stay at
-20 dB or less from 10 MHz to 2.5 GHz at every corner. The supply bench prints
its highest value as output_vdd_db, and the design target is missed by more
than 30 dB at every corner, as the table below gives.

===================  ========================
Corner               Highest, 10 MHz to
                     2.5 GHz (dB)
===================  ========================
tt                   +11.89
ss_cold              +12.56
ss_hot               +11.90
ss_hot_fastpass      +11.03
ff_cold              +11.78
===================  ========================

At tt the figure is -12.9 dB at 10 MHz, -17.3 dB at 100 MHz, +3.9 dB at
1 GHz and -1.5 dB at 2.5 GHz, with its highest value at the supply resonance
(412 MHz).

2. Cause
========

The 50 ohm source returns to the board ground, while the gain stages return
to the internal VSS. At the supply resonance the internal VSS moves by
+2.3 dB of the outer VDD, so the input stage sees +0.5 dB of it between X and
VSS as a signal, and the gain of the LNA carries it to the output. At 10 MHz
VSS moves by only -44.8 dB, and the -12.9 dB left there is the direct
sensitivity of the gain stages to VDD.

3. Fix
======

None in this design. The decaps take the rail peak from 11.9 dB to 8.3 dB
at tt (datasheet, Section 7), which is far from the
32 dB needed at the resonance. A figure near the target would need the source
and the input stage to share one ground across the resonance, which is a
matter of the package and the board, and the low-frequency part belongs to
the gain stages. The figure is printed at every corner, and no row holds it.
