===================================
HOKDEC wideband balun LNA datasheet
===================================

1. Description
==============

HOKDEC is a single-ended-to-differential noise-cancelling LNA for 0.1 to
2.5 GHz in IHP SG13G2, built from sg13_lv devices at 1.2 V. A common-source
input stage with resistive feedback matches the 50 ohm source and drives a
third stage with RC degeneration, which gives OUTP. A second common-source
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
the op bench on the extracted core (``signoff sim signoff/hokdec.toml op
--corner tt`` on the circuit of 391b59d, 2026-12-23).

======  =========  ============================================================
Pin     Type       Function
======  =========  ============================================================
RFIN    input      RF input, 50 ohm, at about 0.53 V, to be AC-coupled
OUTP    output     non-inverting output, about 1.07 V
OUTN    output     inverting output, about 0.76 V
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
schematic at tt the rail peak is 8.33 dB (``make rail-transfer`` on the
circuit of 391b59d, 2026-12-23).

6. Linearity
============

Linearity is measured by transient tones at tt on the schematic, outside the
sign-off. The two tones sit at 960 and 1040 MHz, at -35 and -30 dBm each, and
the single tone at 1 GHz is raised from -30 to 0 dBm. Input levels are the
available power of the 50 ohm source. The figures in the table below come
from ``make linearity`` on the circuit of 391b59d, 2026-12-23.

=========================================  ==========  =========
Parameter                                  Value       Source
=========================================  ==========  =========
IIP3                                       -0.76 dBm   schematic
IIP2                                       +4.4 dBm    schematic
Input P1dB at 1 GHz                        -8.6 dBm    schematic
Gain from the source EMF at 1 GHz          9.78 dB     schematic
f1+f2 product, OUTP over OUTN              12.7 dB     schematic
=========================================  ==========  =========

``make linearity`` now runs the same tones on the merged extraction. On the
core of 4b15bdb (2026-12-23, RL3 2 % longer than in the core now drawn) it
gives the figures in the table below. No trimmed figure exists, because
the core has no IIP2 trim.

=========================================  ==========  =========
Parameter                                  Value       Source
=========================================  ==========  =========
IIP3                                       -0.80 dBm   extracted
IIP2, untrimmed                            +4.13 dBm   extracted
Input P1dB at 1 GHz                        -8.64 dBm   extracted
Gain from the source EMF at 1 GHz          9.80 dB     extracted
f1+f2 product, OUTP over OUTN              12.7 dB     extracted
=========================================  ==========  =========

The small-signal model gives IIP2 from the second-order coefficients of M1,
MP1, M2 and M3 and the first-order voltages of the same network. Its figures
are in the table below, for the same tones.

=========================================  ==========  ==========================
Parameter                                  Value       Source
=========================================  ==========  ==========================
IIP2 at tt                                 +2.8 dBm    model of extracted
IIP2 at tt                                 +3.0 dBm    model of schematic
f1+f2 product at tt, OUTP over OUTN        12.9 dB     model of extracted
IIP2, median of 40 mismatch samples        +0.19 dBm   model of extracted
at ss_cold (lowest, highest)               (-0.25,
                                           +1.06 dBm)
=========================================  ==========  ==========================

The extracted figures come from the sign-off run on a fresh clone of
1353c99, 2026-12-23, and the schematic figure from ``signoff sim
signoff/hokdec.toml model --corner tt --schematic`` on the working tree of
671b078, 2026-12-23. The second-order products of the two paths do not
match, and their difference sets IIP2 with no mismatch at all, so the
stretch row of the specification (a median of +30 dBm) reads 0 of 40
samples.

7. Curves
=========

Gain, S11 and noise figure are drawn at tt and at the corner where the run
puts the row nearest its limit. The balance is drawn at every corner. The
dotted lines are the limits of Section 5.

.. figure:: gain.png

   Gain with the package at tt and ss_hot_fastpass. Extracted core, signoff
   run on a fresh clone of 1353c99, 2026-12-23.

.. figure:: s11.png

   S11 with the package at tt and ss_hot. Extracted core, signoff run on a
   fresh clone of 1353c99, 2026-12-23.

.. figure:: noise_figure.png

   Noise figure at tt and ss_hot_fastpass, from .noise. The highest figure at
   ss_hot is within 0.001 dB of it. Extracted core, signoff run on a fresh
   clone of 1353c99, 2026-12-23.

.. figure:: imbalance.png

   Amplitude imbalance between OUTP and OUTN at every corner. Extracted core,
   signoff run on a fresh clone of 1353c99, 2026-12-23.

.. figure:: phase_error.png

   Deviation of OUTP from the inverse of OUTN at every corner. Extracted
   core, signoff run on a fresh clone of 1353c99, 2026-12-23.

.. figure:: rail_transfer.png

   Transfer from the outer supply to the inner rail voltage (VDD less VSS
   inside the package) at tt, with both decaps and with both decap instances
   taken out of the core. The curves with outer VSS driven lie on those with
   outer VDD driven. The peak is 8.33 dB near 376 MHz with the decaps and
   11.90 dB near 394 MHz without them. Schematic, ``make rail-transfer`` on
   the circuit of 391b59d, 2026-12-23.

.. figure:: model.png

   Gain, S11 and noise figure at tt from the small-signal model, against
   the transistors of the ac and noise benches. Model of the extracted core
   and extracted core, signoff run on a fresh clone of 1353c99, 2026-12-23.

The model's gain at 1 GHz lies within 0.02 dB of the transistors at every
corner. The S-parameters of the extracted core in its package at tt are
written as Touchstone files by ``make touchstone`` (README, Section 4).

8. Enable and start-up
======================

EN low switches off every bias current and holds X and the decap outputs at
their grounds. The current drawn from VDD and VDDQ is then 0.78 uA at tt
(power bench, extracted core, signoff run on a fresh clone of 1353c99,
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
schematic of 091def1, 2026-12-23). Each decap feeds the gate of its PMOS from
a copy of its reference's PMOS branch, so that the charge that a rail edge
couples into that gate never reaches the reference.

9. Layout
=========

The core is drawn in Magic and measures 392.6 um by 339.0 um (133,070 um2).
It passes DRC and LVS in ``signoff run signoff/hokdec_core.toml -j 2`` at
commit 5ffa78c, 2026-12-23. The decap on VDD is placed at the lower left,
the decap on VSS at the lower right, the gain stages at the upper right and
the EN receiver at the upper left. VDDQ and VSSQ reach the decaps on 10 um
of Metal3. M1, M2 and M3 are split into halves placed A B C C B A in one
substrate ring, each half between two dummy fingers. The 200 pF bypass is
not part of the core.

.. figure:: layout.png

   The core, drawn from its GDS by ``make layout-png`` on commit 5ffa78c,
   2026-12-23.

10. Known limitations
=====================

The amplitude imbalance over the band, taken against the internal VSS,
reaches 0.84 dB at ss_hot_fastpass and 0.57 dB at ss_cold on the merged
extraction, and 1.35 dB at ss_hot_fastpass on the per-finger extraction,
above the 0.5 dB that the project holds itself to. OUTP lags the inverse of
OUTN by 16.8 to 19.3 degrees (merged) and 22.6 to 25.5 degrees (per finger)
at the top of the band, against a design target of 5 degrees. These figures
come from the ac bench at the five corners on the core of 5a36e26
(HOKDEC extraction of the drawn core, Section 3). Both imbalance rows stand
on the sign-off's pending list.

IIP2 is about +3 dBm at tt with no mismatch (Section 6), because the
second-order products of the two paths do not match: M3's square-law term
at OUTP is three times M2's at OUTN (the model notes, Section 6). The core
has no IIP2 trim, so the untrimmed figure is the only one. The
specification's stretch row of a median IIP2 of +30 dBm over the mismatch
samples is printed by the sign-off and missed. A second gain-stage circuit
with an AC-coupled, degenerated M3 and a 4-bit trim reached a model median
of +24.2 dBm untrimmed and +29.7 dBm trimmed on the schematic, but missed
its balance and gain once drawn (failure note Second gain-stage circuit on
the drawn core).

The rail peak relies on the resistance of the bond wires. With 0.1 ohm per
wire instead of 0.2 ohm it reaches 11.73 dB at ss_cold and at least 10.38 dB
at every corner, so the stretch row of 10 dB with low-loss bonds is printed
and missed. Twice the decap current would still leave 10.5 dB at ss_cold and
would raise the power at tt to about 34.6 mW, so the decaps keep the current
that the 25 mW power row allows. The trade is given in the failure note Rail
peak with low-loss bond wires.

The differential output follows the outer VDD with up to +12.56 dB (ss_cold)
between 10 MHz and 2.5 GHz, against a design target of -20 dB. Its highest
value lies at the supply resonance, where the internal VSS moves against the
board ground to which the source returns (failure note Differential output
follows the outer supply). Both figures come from the supply bench on the
schematic of 091def1, 2026-12-23.

11. Runs
========

The figures of this datasheet come from the runs in the table below, all of
2026-12-23. The sign-off run is the whole ``.ci/run`` on a fresh clone. The
runs named after 391b59d were made outside CI in a working tree whose
circuit, benches and kit settings are those of that commit, with the
rail-transfer bench added. The circuit and the layout are the same in
1353c99, and only the benches, the model and the documents changed between
them. From 091def1 on, the decap schematic holds the copy of the reference's
PMOS branch (Section 8), which the drawn core does not have yet, so the runs
on 091def1 simulate the schematic.

=========================================================  ===================================================  ==========
Run                                                        Command                                              Netlist
=========================================================  ===================================================  ==========
signoff run on a fresh clone of 1353c99, 2026-12-23        ``signoff run signoff/hokdec.toml -j 8``             extracted
core sign-off on the same clone                            ``signoff run signoff/hokdec_core.toml -j 8``        layout
make enable-levels on the circuit of 391b59d, 2026-12-23   ``signoff sim signoff/hokdec.toml enable``, five     extracted
                                                           corners
op bench on the circuit of 391b59d, 2026-12-23             ``signoff sim signoff/hokdec.toml op --corner tt``   extracted
make rail-transfer on the circuit of 391b59d, 2026-12-23   ``signoff sim benches/rail_transfer.toml             schematic
                                                           rail_transfer --corner tt --schematic``
make linearity on the circuit of 391b59d, 2026-12-23       ``signoff sim benches/linearity.toml linearity       schematic
                                                           --corner tt --schematic``
model bench on the working tree of 671b078, 2026-12-23     ``signoff sim signoff/hokdec.toml model --corner     schematic
                                                           tt --schematic``
make layout-png on commit 391b59d, 2026-12-23              ``doc/layout_plot.py`` on the core's GDS             layout
supply bench on the schematic of 091def1, 2026-12-23       ``signoff sim signoff/hokdec.toml supply``, five     schematic
                                                           corners, ``--schematic``
start-up bench on the schematic of 091def1, 2026-12-23     ``signoff sim signoff/hokdec.toml startup``, five    schematic
                                                           corners, ``--schematic``
=========================================================  ===================================================  ==========

The table of Section 5 and the EN table of Section 4 are written by
``make characteristics``, and the curves of Section 7 by ``make plots``, from
the run folders named above.
