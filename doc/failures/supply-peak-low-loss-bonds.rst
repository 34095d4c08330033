==================================
Rail peak with low-loss bond wires
==================================

The figures below come from ``signoff sim signoff/hokdec.toml supply --corner
tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold --schematic -j 2`` on 091def1,
2026-12-23, and from copies of its tt and ss_cold decks rerun by hand with
RREF and RREFB shortened.

1. Failure
==========

With 0.4 nH and 0.1 ohm in each bond wire the rail transfer peak exceeds the
10 dB of the supply row at every corner. The supply bench prints it as
peak_lowloss_db, and the stretch row supply_peak_low_loss holds it to 10 dB.
The peaks are listed in the table below.

===================  ==================  ====================
Corner               Peak, 0.2 ohm (dB)  Peak, 0.1 ohm (dB)
===================  ==================  ====================
tt                   8.31                11.00
ss_cold              8.73                11.73
ss_hot               8.69                11.69
ss_hot_fastpass      8.52                11.15
ff_cold              7.92                10.38
===================  ==================  ====================

2. Cause
========

The resistance of the wires does about half of the damping of the supply
loop. With 0.1 ohm per wire the undamped loop has a Q near 10, and the
decaps alone cannot bring it to the Q of 3.2 that 10 dB needs.

3. Trade
========

The decap current was raised by shortening RREF and RREFB, with every device
unchanged. The supply current and the peaks are given in the table below. The
power is the supply current at 1.2 V.

==============  ==============  ==========  ===============  ===============
Decap current   Supply at tt    Power at    Peak, 0.1 ohm,   Peak, 0.1 ohm,
                (mA)            tt (mW)     tt (dB)          ss_cold (dB)
==============  ==============  ==========  ===============  ===============
1.0 x           19.78           23.7        11.00            11.73
1.5 x           24.40           29.3        10.37            10.97
2.0 x           28.87           34.6        10.01            10.50
==============  ==============  ==========  ===============  ===============

Twice the current costs 11 mW against the 1.3 mW left under the 25 mW power
row, and still leaves 10.5 dB at ss_cold. The damping grows far more slowly
than the current, because the 10 pF on each gate divides against the gate
capacitance of MN and MP, and because MN and MP at their present widths leave
weak inversion. The row therefore stays a printed target, and the decaps keep
the current that the power row allows.
