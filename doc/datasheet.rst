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
the differential output. A static trim, TRIM<3:0>, moves the residue of the
two paths' f1+f2 products between the outputs, and a code chosen for each
part at test raises IIP2 on the merged extraction. Its reach on the
per-finger extraction is given in Section 6.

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
             |    +-------------------+       | IIP2 trim            |<--- TRIM<3:0>
             |                                +----------------------+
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
51123ee, 2026-12-24).

======  =========  ============================================================
Pin     Type       Function
======  =========  ============================================================
RFIN    input      RF input, 50 ohm, at about 0.53 V, to be AC-coupled
OUTP    output     non-inverting output, about 0.94 V
OUTN    output     inverting output, about 0.70 V
VDD     supply     supply of the gain stages and the EN receiver
VSS     ground     ground of the gain stages and the EN receiver
VDDQ    supply     quiet supply of the decap amplifiers
VSSQ    ground     quiet ground of the decap amplifiers
EN      input      enable, referred to VDD and VSS, high to operate
TRIM0   input      IIP2 trim, bit 0 (least significant), static, VDD or VSS
TRIM1   input      IIP2 trim, bit 1
TRIM2   input      IIP2 trim, bit 2
TRIM3   input      IIP2 trim, bit 3 (most significant)
======  =========  ============================================================

TRIM<3:0> are CMOS inputs on VDD and draw no current. They must be tied or
driven to a rail, since a floating bit leaves its switches half on.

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
schematic. The run above holds the mismatch row on the merged extraction
and the rail peak on both extractions. On the per-finger extraction the
mismatch row fails at ss_cold on the imbalance at 2 GHz (HOKDEC extraction
of the drawn core, Section 3). On the schematic at tt the rail peak is
8.35 dB (``make rail-transfer`` on the tree of 51123ee, 2026-12-24).

6. Linearity and IIP2 trim
==========================

Linearity is measured by transient tones on the merged extraction, outside
the sign-off. The two tones sit at 960 and 1040 MHz, at -35 and -30 dBm
each, and the single tone at 1 GHz is raised from -30 to 0 dBm. Input
levels are the available power of the 50 ohm source. The figures in the
table below come from ``make linearity-corners`` on the tree of 51123ee,
2026-12-24, at trim code 8, which leaves the IP untrimmed.

================  ===========  ===========  ===========  ==========  =============
Corner            IIP2         IIP3         P1dB         Gain        IM2 P/N
================  ===========  ===========  ===========  ==========  =============
tt                +25.2 dBm    -1.16 dBm    -7.57 dBm    10.03 dB    +0.4 dB
ss_cold           +25.5 dBm    -2.48 dBm    -8.97 dBm    10.43 dB    -0.6 dB
ss_hot            +24.4 dBm    -1.42 dBm    -8.99 dBm    9.80 dB     -1.4 dB
ss_hot_fastpass   +21.9 dBm    -0.63 dBm    -8.40 dBm    8.70 dB     -11.4 dB
ff_cold           +25.4 dBm    -1.43 dBm    -6.06 dBm    10.13 dB    -1.0 dB
================  ===========  ===========  ===========  ==========  =============

Gain is from the source EMF at 1 GHz, and IM2 P/N is the f1+f2 product at
OUTP over that at OUTN.

Each trim bit steers a pair of square-law devices, whose gates are coupled
from OUTP and OUTN, to OUTP (bit high) or to OUTN (bit low). The pair's
fundamental currents cancel, so the code moves the f1+f2 product and
leaves the gain. The codes are given in the table below.

=========  ===============================================================
Code       Effect
=========  ===============================================================
0          every bit to OUTN, the most product moved to OUTN
8          bit 3 to OUTP, bits 0 to 2 to OUTN, untrimmed; the default
15         every bit to OUTP, the most product moved to OUTP
=========  ===============================================================

Between codes 0 and 15 the lowest gain moves by 0.13 dB or less, and S11
and NF by 0.04 dB or less, at every corner (Section 5). The code is chosen
once for each part at test, at 27 C and 1.2 V, and held; the codes here are
chosen on the merged extraction. On the per-finger extraction the trim
fails to null the nominal part's f1+f2 product within codes 0 to 15,
because its null lies below code 0. On mismatch samples 1 and 2 at tt the
codes that the iip2 bench chooses (4 and 2) give the figures in the table
below (``make linearity`` on the tree of 51123ee, 2026-12-24).

==========  ======  ===========  ===========  ===========  ===========
Sample      Code    IIP2, at 8   IIP2         IIP3         P1dB
==========  ======  ===========  ===========  ===========  ===========
1           4       +24.5 dBm    +28.9 dBm    -1.19 dBm    -7.70 dBm
2           2       +25.3 dBm    +32.9 dBm    -1.00 dBm    -7.18 dBm
==========  ======  ===========  ===========  ===========  ===========

The small-signal model gives IIP2 from the second-order coefficients of M1,
MP1, M2, M3 and the trim's pairs and the first-order voltages of the same
network. Its figures at code 8 are in the table below, for tones at 960 and
1040 MHz, from the model bench (``signoff sim signoff/hokdec.toml model``
at the five corners) on the tree of 51123ee, 2026-12-24.

================  ============  ============  ==============
Corner            Model IIP2    IM2 P/N       Two-tone IIP2
================  ============  ============  ==============
tt                +26.9 dBm     -0.9 dB       +25.2 dBm
ss_cold           +29.2 dBm     -0.3 dB       +25.5 dBm
ss_hot            +28.2 dBm     -1.2 dB       +24.4 dBm
ss_hot_fastpass   +22.0 dBm     -7.8 dB       +21.9 dBm
ff_cold           +23.8 dBm     -2.0 dB       +25.4 dBm
================  ============  ============  ==============

The specification's stretch row is a median of +30 dBm over 40 mismatch
samples at ss_cold by the model. The iip2 bench chooses each sample's code
through the model at the sample's process, 27 C and 1.2 V, as a test would,
and judges IIP2 at ss_cold with it. In the sign-off run (make signoff
JOBS=8 on the tree of 51123ee, 2026-12-24) the trimmed median is +35.5 dBm
(lowest +27.2 dBm), with 35 of 40 samples at +30 dBm or more, against an
untrimmed median of +28.4 dBm (3 of 40). The codes chosen are 3, 4 and 5.

The model and the two-tone differ by up to 3.7 dB in IIP2 (ss_cold). The
model leaves out the nonlinear capacitances, and IIP2 rests on the small
difference of the two outputs' products, so a small error in either moves
it much (model notes, Section 6).

7. Curves
=========

Gain, S11 and noise figure are drawn at tt and at the corner where the run
puts the row nearest its limit. The balance is drawn at every corner. The
dotted lines are the limits of Section 5.

.. figure:: gain.png

   Gain with the package at tt and ss_hot. Extracted core, 
   make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

.. figure:: s11.png

   S11 with the package at tt and ss_hot. Extracted core, 
   make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

.. figure:: noise_figure.png

   Noise figure at tt and ss_hot, from .noise. Extracted core, make signoff
   JOBS=8 on the tree of 51123ee, 2026-12-24.

.. figure:: imbalance.png

   Amplitude imbalance between OUTP and OUTN at every corner. Extracted core,
   make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

.. figure:: phase_error.png

   Deviation of OUTP from the inverse of OUTN at every corner. Extracted
   core, make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

.. figure:: rail_transfer.png

   Transfer from the outer supply to the inner rail voltage (VDD less VSS
   inside the package) at tt, with both decaps and with both decap instances
   taken out of the core. The curves with outer VSS driven lie on those with
   outer VDD driven. The peak is 8.35 dB with the decaps and 11.98 dB
   without them. Schematic, ``make rail-transfer`` on the tree of 51123ee,
   2026-12-24.

.. figure:: model.png

   Gain, S11 and noise figure at tt from the small-signal model, against
   the transistors of the ac and noise benches. Model of the extracted core
   and extracted core, make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

The model's gain at 1 GHz lies within 0.05 dB of the transistors at every
corner. The S-parameters of the extracted core in its package at tt are
written as Touchstone files by ``make touchstone`` (README, Section 4).

8. Enable and start-up
======================

EN low switches off every bias current and holds X and the decap outputs at
their grounds. The current drawn from VDD and VDDQ is then 1.50 uA at tt
(power bench, extracted core, make signoff JOBS=8 on the tree of 51123ee,
2026-12-24). It rises with temperature, mostly from leakage in the decap
amplifiers on VDDQ, and exceeds 10 uA with fast devices at 85 C. After EN
rises, or after the supplies ramp from 0 V in either order over 10 us or
1 ms, every stage is within 5 % of its bias 1 us later
at every corner (the start-up row of Section 5). The start-up circuit of
each constant-gm reference senses the reference's own current, so it also
acts when EN rises with the supplies already up.

The EN receiver drives a buffered full-swing enable to the gain stages and a
level-shifted copy on VDDQ to the decaps, so no EN level leaves one block on
and another off. With EN held inside the hysteresis band either every block
is on or every block is off.

With EN high, a dip of VDD to 0.5 V for 1 us with 10 ns edges leaves every
stage within 20 % of its bias 1 us after VDD is back (start-up bench on the
extracted core, make signoff JOBS=8 on the tree of 51123ee, 2026-12-24).
The decap references on VDDQ stay above a tenth of their settled current
through the dip. The references on VDD collapse while VDD is at 0.5 V and
restart when it returns. Each decap feeds the gate of its PMOS from a copy
of its reference's PMOS branch, so that the charge that a rail edge
couples into that gate never reaches the reference.

9. Layout
=========

The core is drawn in Magic and measures 392.6 um by 348.5 um (136,819 um2).
It passes DRC and LVS in ``signoff run signoff/hokdec_core.toml -j 8``
within make signoff JOBS=8 on the tree of 51123ee, 2026-12-24. The decap
on VDD is placed at the lower left,
the decap on VSS at the lower right, the gain stages at the upper right and
the EN receiver at the upper left. VDDQ and VSSQ reach the decaps on 10 um
of Metal3. M1, M2 and M3 are split into halves placed A B C C B A in one
substrate ring, each half between two dummy fingers. The IIP2 trim lies
right of the stage loads, beside the outputs' trunks. The 200 pF bypass is
not part of the core.

.. figure:: layout.png

   The core, drawn from its GDS by ``make layout-png`` on the tree of
   51123ee, 2026-12-24.

10. Known limitations
=====================

The amplitude imbalance over the band, taken against the internal VSS,
reaches 1.84 dB at ss_hot_fastpass and 0.81 to 1.42 dB at the other corners
on the merged extraction, and 2.27 dB at ss_hot_fastpass on the per-finger
extraction, above the 0.5 dB that the project holds itself to. At
ss_hot_fastpass MP1 has little headroom, so OUTP sits low at the bottom of
the band. OUTP lags the inverse of OUTN by 18.2 to 19.6 degrees (merged)
and 24.6 to 26.9 degrees (per finger) at the top of the band, against a
design target of 5 degrees. These figures come from the ac bench at the
five corners (make signoff JOBS=8 on the tree of 51123ee, 2026-12-24,
and HOKDEC extraction of the drawn core, Section 3). Both imbalance rows
stand on the sign-off's pending list.

Untrimmed, IIP2 by transient tones is +20 dBm or more at every corner
(Section 6), because the third stage's degeneration brings its product near
that of the second stage, and the model's median over the mismatch samples
misses +30 dBm. The trim reaches the stretch row. Its code is chosen at
27 C and 1.2 V, and the sign-off judges it through the model at ss_cold
only; the two-tone checks it at tt on two samples. At ss_hot_fastpass the
product at OUTP is 11.4 dB below that at OUTN untrimmed, and the trim was
not run by two-tone at that corner.

The IIP2 trim loads both outputs. The third circuit with the trim keeps
less margin on signoff's per-finger extraction than the first circuit: the
lowest gain there is 12.17 dB at ss_hot (12.12 dB at code 0) against the
12 dB row, and the highest noise figure 5.30 dB against 5.5 dB (failure
note IIP2 trim loading the outputs once drawn).

The rail peak relies on the resistance of the bond wires. With 0.1 ohm per
wire instead of 0.2 ohm it reaches 11.79 dB at ss_cold and at least 10.26 dB
at every corner (make signoff JOBS=8 on the tree of 51123ee, 2026-12-24),
so the stretch row of 10 dB with low-loss bonds is printed and missed. Twice the decap current would still leave 10.5 dB at ss_cold and
would raise the power at tt to about 34.6 mW, so the decaps keep the current
that the 25 mW power row allows. The trade is given in the failure note Rail
peak with low-loss bond wires.

The differential output follows the outer VDD with up to +13.22 dB (ss_cold)
between 10 MHz and 2.5 GHz, against a design target of -20 dB. Its highest
value lies at the supply resonance, where the internal VSS moves against the
board ground to which the source returns (failure note Differential output
follows the outer supply). The figure comes from the supply bench on the
extracted core, make signoff JOBS=8 on the tree of 51123ee, 2026-12-24.

11. Runs
========

The figures of this datasheet come from the runs in the table below, all on
the tree of commit 51123ee, of 2026-12-24 and outside CI.

=========================================================  ===================================================  ==========
Run                                                        Command                                              Netlist
=========================================================  ===================================================  ==========
make signoff JOBS=8                                        ``signoff run signoff/hokdec.toml -j 8``             extracted
core sign-off within the same run                          ``signoff run signoff/hokdec_core.toml -j 8``        layout
make enable-levels                                         ``signoff sim signoff/hokdec.toml enable``, five     extracted
                                                           corners
make op-table                                              ``signoff sim signoff/hokdec.toml op``, five         extracted
                                                           corners
make rail-transfer                                         ``signoff sim benches/rail_transfer.toml             schematic
                                                           rail_transfer --corner tt --schematic``
make linearity-corners                                     ``signoff sim benches/linearity.toml linearity``,    extracted
                                                           five corners
make linearity                                             the same at tt, then ``linearity_trimmed`` on        extracted
                                                           mismatch samples 1 and 2
make layout-png                                            ``doc/layout_plot.py`` on the core's GDS             layout
model bench                                                ``signoff sim signoff/hokdec.toml model``, five      extracted
                                                           corners
=========================================================  ===================================================  ==========

The table of Section 5 and the EN table of Section 4 are written by
``make characteristics``, and the curves of Section 7 by ``make plots``, from
the run folders named above.
