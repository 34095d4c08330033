===================================
HOKDEC wideband balun LNA datasheet
===================================

1. Description
==============

HOKDEC is a single-ended-to-differential noise-cancelling LNA for 0.1 to
2.5 GHz in IHP SG13G2, built from sg13_lv devices at 1.2 V. A common-source
input stage with resistive feedback matches the 50 ohm source and drives,
through a coupling capacitor, a third stage with RC degeneration biased
from a replica, which gives OUTP. A second common-source
stage takes the RF pad directly and gives OUTN. The channel noise of the input
device appears with the same sign at both outputs, so part of it cancels in
the differential output.

Every rail reaches the core through a bond wire. With the 200 pF of on-chip
bypass the supply loop resonates near 400 MHz, and two active decaps, one on
the internal VDD and one on the internal VSS, damp it. Each decap is an
inverter amplifier with resistive feedback that senses its rail through 10 pF
on each gate and drives it back through 20 pF of Miller capacitance. The
decaps run from a quiet supply pair (VDDQ and VSSQ) with bond wires of its
own. One EN receiver switches every block.

Each figure below says whether it comes from the extracted core, the
schematic or the model, and names its run. The runs are listed in Section 11.
Unless a figure says otherwise, the core sits in the package of the
specification (0.4 nH and 0.2 ohm on each of VDD, VSS, VDDQ and VSSQ), with a
50 ohm source through a 1 nF DC block and 150 fF on each output. Gain is the
differential output voltage over the RF pad voltage.

2. Block diagram
================

The three gain stages invert, so OUTP = A1 A3 X and OUTN = -A2 X. The outputs
are balanced when A1 A3 equals A2.

::

                  +-------------------+   Y   +----------------------+
  RFIN (X) --+--->| lna_input         |------>| lna_stage3           |---> OUTP
             |    | CS, RF feedback   |       | CS, RDEG || CDEG     |
             |    +-------------------+       +----------------------+
             |    +--------------------------------------------------+
             +--->| lna_stage2   CS, CLAG at OUTN                     |---> OUTN
                  +--------------------------------------------------+

  VDD --bond--+--[ 200 pF cap_cmim ]--+--bond-- VSS
              |                       |
        decap (RAIL = VDD)      decap (RAIL = VSS)      amplifiers on VDDQ, VSSQ

  EN --> en_receiver --> ENV (VDD domain) to the gain stages
                     --> ENQ (VDDQ domain) to the decaps

The input stage takes its bias from a one-fifth replica of itself, whose
second branch an OTA holds at the same drain voltage, so that its gm follows
the rppd resistors rather than the supply.

3. Pins
=======

The pins are listed in the table below. The DC levels are those at tt from
the op bench on the extracted core (``make op-table`` on the tree of
0eec352, 2026-12-23).

======  =========  ============================================================
Pin     Type       Function
======  =========  ============================================================
RFIN    input      RF input, 50 ohm, at about 0.53 V, to be AC-coupled
OUTP    output     non-inverting output, about 0.95 V
OUTN    output     inverting output, about 0.72 V
VDD     supply     supply of the gain stages and the EN receiver
VSS     ground     ground of the gain stages and the EN receiver
VDDQ    supply     quiet supply of the decap amplifiers
VSSQ    ground     quiet ground of the decap amplifiers
EN      input      enable, referred to VDD and VSS, high to operate
======  =========  ============================================================

4. Operating conditions
=======================

The supply and temperature ranges of the specification are given in the
table below. VDD and VDDQ can sit anywhere in the range independently of
each other, as the crossings with one supply at each end show (Corner
crossings, Section 2).

=================================  =====  =====  =====  =====
Parameter                          Min    Typ    Max    Unit
=================================  =====  =====  =====  =====
Supply, VDD and VDDQ               1.08   1.20   1.32   V
Ambient temperature                -40    27     85     C
=================================  =====  =====  =====  =====

EN is received by a Schmitt trigger on VDD. Its thresholds follow VDD and
the process corner, and they were taken from the enable bench on the
extracted core at each sign-off corner.

.. include:: enable_levels.rst

5. Electrical characteristics
=============================

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 85 C), ss_hot_fastpass (slow devices with fast passives, 1.08 V,
85 C) and ff_cold (1.32 V, -40 C). Each band figure is the worst over its
band at that corner.

.. include:: characteristics.rst

The specification states the supply-to-rail row and the mismatch row on the
schematic. The run above holds them on the extracted core, and on the
schematic at tt the rail peak is 8.35 dB (``make rail-transfer`` on the
tree of 0eec352, 2026-12-23).

6. Linearity
============

Linearity is measured by transient tones on the merged extraction, outside
the sign-off. The two tones sit at 960 and 1040 MHz, at -35 and -30 dBm
each, and the single tone at 1 GHz is raised from -30 to 0 dBm. Input
levels are the available power of the 50 ohm source. The figures in the
table below come from ``make linearity-corners`` on the tree of 0eec352,
2026-12-23. The core has no IIP2 trim, so every IIP2 figure is untrimmed.

================  ===========  ===========  ===========  ==========  =============
Corner            IIP2         IIP3         P1dB         Gain        IM2 P/N
================  ===========  ===========  ===========  ==========  =============
tt                +25.4 dBm    -0.70 dBm    -7.28 dBm    10.18 dB    -2.4 dB
ss_cold           +26.6 dBm    -2.38 dBm    -8.85 dBm    10.57 dB    -1.7 dB
ss_hot            +24.9 dBm    -0.98 dBm    -8.85 dBm    9.97 dB     -3.6 dB
ss_hot_fastpass   +20.4 dBm    -0.32 dBm    -8.27 dBm    8.87 dB     -9.4 dB
ff_cold           +21.7 dBm    -1.07 dBm    -5.75 dBm    10.26 dB    -4.0 dB
================  ===========  ===========  ===========  ==========  =============

Gain is from the source EMF at 1 GHz, and IM2 P/N is the f1+f2 product at
OUTP over that at OUTN.

The small-signal model gives IIP2 from the second-order coefficients of M1,
MP1, M2 and M3 and the first-order voltages of the same network. Its figures
are in the table below, for tones at 960 and 1040 MHz, from the model and
iip2 benches (``signoff sim signoff/hokdec.toml model`` at the five
corners, and ``iip2 --corner ss_cold --samples 40``) on the tree of
7a42042, 2026-12-23, whose circuit is that of 0eec352; from 7a42042 on the
model holds each device's body terms.

================  ============  ============  ==============
Corner            Model IIP2    IM2 P/N       Two-tone IIP2
================  ============  ============  ==============
tt                +27.1 dBm     -1.8 dB       +25.4 dBm
ss_cold           +31.6 dBm     -0.9 dB       +26.6 dBm
ss_hot            +29.3 dBm     -1.7 dB       +24.9 dBm
ss_hot_fastpass   +22.2 dBm     -7.2 dB       +20.4 dBm
ff_cold           +22.1 dBm     -3.5 dB       +21.7 dBm
================  ============  ============  ==============

Over 40 mismatch samples at ss_cold the model's IIP2 has a median of
+29.3 dBm, lowest +21.7 dBm and highest +42.1 dBm; 18 of the 40 reach
+30 dBm.

The model reads up to 5.0 dB above the transient tones (ss_cold). It
leaves out the nonlinear capacitances, and the third circuit sets IIP2 by
making the products of the two outputs nearly equal, so a small error in
either moves the difference much (model notes, Section 6). The
specification's stretch row, a median of +30 dBm over 40 mismatch samples
by the model, reads 18 of 40 samples, untrimmed.

7. Curves
=========

Gain, S11 and noise figure are drawn at tt and at the corner where the run
puts the row nearest its limit. The balance is drawn at every corner. The
dotted lines are the limits of Section 5.

.. figure:: gain.png

   Gain with the package at tt and ss_hot. Extracted core, 
   make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

.. figure:: s11.png

   S11 with the package at tt and ss_hot. Extracted core, 
   make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

.. figure:: noise_figure.png

   Noise figure at tt and ss_hot, from .noise. Extracted core, make signoff
   JOBS=8 on the tree of 0eec352, 2026-12-23.

.. figure:: imbalance.png

   Amplitude imbalance between OUTP and OUTN at every corner. Extracted core,
   make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

.. figure:: phase_error.png

   Deviation of OUTP from the inverse of OUTN at every corner. Extracted
   core, make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

.. figure:: rail_transfer.png

   Transfer from the outer supply to the inner rail voltage (VDD less VSS
   inside the package) at tt, with both decaps and with both decap instances
   taken out of the core. The curves with outer VSS driven lie on those with
   outer VDD driven. The peak is 8.35 dB with the decaps and 11.97 dB
   without them. Schematic, ``make rail-transfer`` on the tree of 0eec352,
   2026-12-23.

.. figure:: model.png

   Gain, S11 and noise figure at tt from the small-signal model, against
   the transistors of the ac and noise benches. Model of the extracted core
   and extracted core, make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

The model's gain at 1 GHz lies within 0.05 dB of the transistors at every
corner. The S-parameters of the extracted core in its package at tt are
written as Touchstone files by ``make touchstone`` (README, Section 4).

8. Enable and start-up
======================

EN low switches off every bias current and holds X and the decap outputs at
their grounds. The current drawn from VDD and VDDQ is then 1.45 uA at tt
(power bench, extracted core, make signoff JOBS=8 on the tree of 0eec352,
2026-12-23). After EN rises, or after the supplies ramp from 0 V in either
order over 10 us or 1 ms, every stage is within 5 % of its bias 1 us later
at every corner (the start-up row of Section 5). The start-up circuit of
each constant-gm reference senses the reference's own current, so it also
acts when EN rises with the supplies already up.

The EN receiver drives a buffered full-swing enable to the gain stages and a
level-shifted copy on VDDQ to the decaps, so no EN level leaves one block on
and another off. With EN held inside the hysteresis band either every block
is on or every block is off.

With EN high, a dip of VDD to 0.5 V for 1 us with 10 ns edges leaves every
stage within 20 % of its bias 1 us after VDD is back, and no reference falls
below a tenth of its settled current at any corner (start-up bench on the
extracted core, make signoff JOBS=8 on the tree of 0eec352, 2026-12-23).
Each decap feeds the gate of its PMOS from
a copy of its reference's PMOS branch, so that the charge that a rail edge
couples into that gate never reaches the reference.

9. Layout
=========

The core is drawn in Magic and measures 392.6 um by 348.4 um (136,760 um2).
It passes DRC and LVS in ``signoff run signoff/hokdec_core.toml -j 8``
within make signoff JOBS=8 on the tree of 0eec352, 2026-12-23. The decap
on VDD is placed at the lower left,
the decap on VSS at the lower right, the gain stages at the upper right and
the EN receiver at the upper left. VDDQ and VSSQ reach the decaps on 10 um
of Metal3. M1, M2 and M3 are split into halves placed A B C C B A in one
substrate ring, each half between two dummy fingers. The 200 pF bypass is
not part of the core.

.. figure:: layout.png

   The core, drawn from its GDS by ``make layout-png`` on the tree of
   0eec352, 2026-12-23.

10. Known limitations
=====================

The amplitude imbalance over the band, taken against the internal VSS,
reaches 1.46 dB at ss_hot_fastpass and 0.38 to 0.95 dB at the other corners
on the merged extraction, and 2.13 dB at ss_hot_fastpass on the per-finger
extraction, above the 0.5 dB that the project holds itself to. At
ss_hot_fastpass MP1 has little headroom, so OUTP sits low at the bottom of
the band. OUTP lags the inverse of OUTN by 17.7 to 18.7 degrees (merged)
and 24.2 to 25.8 degrees (per finger) at the top of the band, against a
design target of 5 degrees. These figures come from the ac bench at the
five corners (make signoff JOBS=8 on the tree of 0eec352, 2026-12-23,
and HOKDEC extraction of the drawn core, Section 3). Both imbalance rows
stand on the sign-off's pending list.

IIP2 by transient tones is +20 dBm or more at every corner (Section 6),
because the third stage's degeneration brings its product near that of the
second stage. The model reads up to 5.0 dB higher (ss_cold), and its
median over 40 mismatch samples at ss_cold, +29.3 dBm, misses the
specification's stretch row of +30 dBm. The core has no IIP2 trim, so every IIP2 figure is
untrimmed: a trim on the second stage's input moved the product by a
twentieth of what the row needs (failure note IIP2 trim on X moving the
product too little).

The third circuit spends part of the margin that the first circuit held on
signoff's per-finger extraction: the lowest gain there is 12.58 dB at
ss_hot against the 12 dB row, and the highest noise figure 5.31 dB against
5.5 dB.

The rail peak relies on the resistance of the bond wires. With 0.1 ohm per
wire instead of 0.2 ohm it reaches 11.79 dB at ss_cold and at least 10.26 dB
at every corner (make signoff JOBS=8 on the tree of 0eec352, 2026-12-23),
so the stretch row of 10 dB with low-loss bonds is printed and missed. Twice the decap current would still leave 10.5 dB at ss_cold and
would raise the power at tt to about 34.6 mW, so the decaps keep the current
that the 25 mW power row allows. The trade is given in the failure note Rail
peak with low-loss bond wires.

The differential output follows the outer VDD with up to +13.16 dB (ss_cold)
between 10 MHz and 2.5 GHz, against a design target of -20 dB. Its highest
value lies at the supply resonance, where the internal VSS moves against the
board ground to which the source returns (failure note Differential output
follows the outer supply). The figure comes from the supply bench on the
extracted core, make signoff JOBS=8 on the tree of 0eec352, 2026-12-23.

11. Runs
========

The figures of this datasheet come from the runs in the table below, all of
2026-12-23 and outside CI, on the tree of commit 0eec352 or, for the
model's IIP2, on that of 7a42042, which changes the model and not the
circuit.

=========================================================  ===================================================  ==========
Run                                                        Command                                              Netlist
=========================================================  ===================================================  ==========
make signoff JOBS=8 on the tree of 0eec352                 ``signoff run signoff/hokdec.toml -j 8``             extracted
core sign-off within the same run                          ``signoff run signoff/hokdec_core.toml -j 8``        layout
make enable-levels on the tree of 0eec352                  ``signoff sim signoff/hokdec.toml enable``, five     extracted
                                                           corners
make op-table on the tree of 0eec352                       ``signoff sim signoff/hokdec.toml op``, five         extracted
                                                           corners
make rail-transfer on the tree of 0eec352                  ``signoff sim benches/rail_transfer.toml             schematic
                                                           rail_transfer --corner tt --schematic``
make linearity-corners on the tree of 0eec352              ``signoff sim benches/linearity.toml linearity``,    extracted
                                                           five corners
make layout-png on the tree of 0eec352                     ``doc/layout_plot.py`` on the core's GDS             layout
model and iip2 benches on the tree of 7a42042              ``signoff sim signoff/hokdec.toml model``, five      extracted
                                                           corners; ``iip2``, ss_cold, 40 samples
=========================================================  ===================================================  ==========

The table of Section 5 and the EN table of Section 4 are written by
``make characteristics``, and the curves of Section 7 by ``make plots``, from
the run folders named above.
