=========================
HOKDEC small-signal model
=========================

1. Structure
============

The model (``hokdec/model.py``) writes the nodal equations Y V = I of the
LNA in its package and solves them with numpy and scipy. Each stage is a
function that places its devices on the nodes X, Y, GP1, SRC3, OUTP and
OUTN:

* the input stage, M1 and MP1 on Y with MP1's gate driven from X through CC,
  RF from Y to X, and RB from GP1 to VDD (the bias OTA's compensation holds
  VGP to VDD at RF);
* the second stage, M2 on X with RL2 and CLAG at OUTN;
* the third stage, M3 with its gate coupled to Y through CC3 and biased
  through RB3, RL3 at OUTP and RDEG in parallel with CDEG at its source, and
  the units, switches and resistors of the IIP2 trim (Section 6), each at its
  own operating point, so that the model follows the trim code;
* each decap, from its rail to the quiet supply pair, as its damping
  conductance in series with its Miller-multiplied capacitance, beside the
  series pair of input capacitor and gate capacitance;
* the package, with 0.4 nH and 0.2 ohm from VDD and from VSS to the board,
  the two quiet bond wires in parallel, and the 200 pF bypass with its
  series resistance;
* the 50 ohm source at 290 K behind the 1 nF DC block, the 150 fF mixer
  loads, and the wire capacitance of the netlist on the model's nets.

Each MOS device is its gm, gmb and gds with cgs, cgd and cgb (overlaps
included), its junction capacitances and its channel noise current. For an
inverter decap whose gates follow the rail through their input capacitors,
the rail sees

  Y = s CM (gm_eff + gds) / (gds + s CM)

which is G = gm_eff + gds in series with C = CM (gm_eff + gds) / gds, where
gm_eff = gmn a_n + gmp a_p and a is the share of the rail that the
capacitive divider puts on each gate. At tt this gives G = 149 mS and
C = 411 pF for each decap.

2. Parameters
=============

``hokdec/smallsignal.py`` finds every part by its nets in the netlist that
the sign-off hands to the bench, so the same code reads the schematic and
the renumbered extracted core. One ngspice run at the corner gives the
operating point: the PSP outputs of each MOS unit (gm, gmb, gds, cgs, cgd,
cgb, cgsol, cgdol, cjd, cjs and sid), ``r_dc`` of each rppd (see the
failure note "Model gain low by reading the wrong rppd resistance") and the
capacitance and series resistance of each cap_cmim. A second run steps a
copy of M1, MP1, M2, M3 and each trim unit by 10 mV in vgs and vds about its
operating point
and gives the second-order coefficients of each drain current by central
differences. In a mismatch sample the copies draw a mismatch of their own,
apart from the devices of the core.

3. Agreement with the transistors
=================================

The model bench simulates the transistors' gain, S11 and noise at 1 GHz in
the same run as the operating point. The table below gives both at every
corner, on the extracted core, from the sign-off run on a fresh clone of
1353c99 (2026-12-23). The specification's row holds the gain error to
1 dB.

================  =========  =========  ========  ========  ========  ========  ========
Corner            Gain,      Gain,      Error     NF,       NF,       S11,      S11,
                  model      trans.               model     trans.    model     trans.
================  =========  =========  ========  ========  ========  ========  ========
tt                16.37 dB   16.35 dB   0.017 dB  3.52 dB   3.72 dB   -23.4 dB  -24.0 dB
ss_cold           16.54 dB   16.52 dB   0.018 dB  2.94 dB   3.15 dB   -28.3 dB  -29.9 dB
ss_hot            15.66 dB   15.65 dB   0.015 dB  4.12 dB   4.30 dB   -27.8 dB  -28.8 dB
ss_hot_fastpass   15.08 dB   15.06 dB   0.015 dB  4.21 dB   4.39 dB   -22.9 dB  -23.6 dB
ff_cold           16.97 dB   16.95 dB   0.018 dB  2.86 dB   3.09 dB   -18.0 dB  -18.2 dB
================  =========  =========  ========  ========  ========  ========  ========

The model's NF reads 0.17 to 0.23 dB low. It leaves out the induced gate
noise and the gate resistance of the devices, and the noise of the small
enable and start-up devices on X and Y. M1 gives 0.7 to 2.1 % of the output
noise at the five corners, because its channel noise reaches OUTP and OUTN
with the same sign and largely cancels in the difference.

4. Second order and IIP2
========================

The IM2 product at f1 + f2 is found by the method of nonlinear currents.
With the first-order voltages of each device at f1 and f2, the current

  i2 = k_gg vgs1 vgs2 + k_gd (vgs1 vds2 + vgs2 vds1) / 2 + k_dd vds1 vds2

is injected from drain to source into the same network at f1 + f2, and IIP2
is the available source power at which the differential product meets the
fundamental. The tones are those of ``make linearity``, 960 and 1040 MHz.

The table below sets the model's nominal IIP2 of the first circuit at tt
beside the transient two-tone figure. The second circuit is in Section 6.

==========================================  ==========  ===============  ===============================================
Run                                         IIP2        IM2, OUTP over   Netlist
                                                        OUTN
==========================================  ==========  ===============  ===============================================
model, model bench at tt                    +3.0 dBm    12.7 dB          schematic (``signoff sim signoff/hokdec.toml
                                                                         model --corner tt --schematic``, working tree
                                                                         of 671b078, 2026-12-23)
model, sign-off run at tt                   +2.8 dBm    12.9 dB          extracted (fresh clone of 1353c99, 2026-12-23)
transient two-tone, ``make linearity``      +4.4 dBm    12.7 dB          schematic (circuit of 391b59d, 2026-12-23)
==========================================  ==========  ===============  ===============================================

Neither run has any mismatch. IIP2 is set by the two paths' own second-order
products, which do not match. OUTP carries the products of M1 and MP1,
amplified by the third stage, as well as those of M3, while OUTN carries
only those of M2. The product at OUTP is 12.7 dB larger than at OUTN, so
about three quarters of it survives in the difference. The model and the
two-tone agree on that ratio and differ by 1.4 dB in IIP2. The two-tone reads its
intercept from one input level (-30 dBm each), where higher orders add to
the product, and the model leaves out the body and capacitance
nonlinearity.

Over the 40 mismatch samples of the yield row (ss_cold, 1.08 V, -40 C) the
first circuit's model IIP2 lies between -0.25 and +1.06 dBm, with a median of +0.19 dBm
(sign-off run on a fresh clone of 1353c99). Mismatch moves it by about
1 dB, against the 30 dB that separate it from the stretch row, so the
stretch row reads 0 of 40 samples. To reach +30 dBm the two paths' products
would have to match to within about 3 %, in amplitude and phase, over
process and temperature. Section 6 gives the breakdown that the second
circuit was designed from.

5. The fault that moves the model
=================================

``tests/faults/clag_small.patch`` draws CLAG at 5.25 um square in place of
10.5 um. On the operating point of tt (model bench, working tree of
671b078) the model predicts the band's worst phase error to grow from 14.9
to 21.7 deg. The ac bench on the extracted core of a patched clone of
391b59d read 23.8 deg at tt and 25.9 deg at ss_cold against
16.9 and 18.2 deg as drawn, and the sign-off's fault check found the row
``phase_error`` missed (sign-off run on a fresh clone of 1353c99).

6. Even-order products by device and term
=========================================

``model.breakdown`` returns the f1 + f2 product at OUTP and at OUTN of every
device and of each of its three terms (k_gg, k_gd and k_dd), as complex
voltages per V^2 of source EMF. The products add linearly, so their sum is
what ``model.second_order`` leaves at each output, and the differential IIP2
is set by the sum at OUTP minus the sum at OUTN. ``doc/im2_breakdown.py``
writes the tables below from the model bench's run folders.

6.1 First circuit
-----------------

In the first circuit M3 takes its gate from Y and its degeneration is
gm3 RDEG = 0.48, so it sees A1 times the swing of X with little feedback.
Its square-law term is 5.5 V/V^2 at OUTP at tt, five times that of M2 at
OUTN, and it sets the product at OUTP. The products of M1 and MP1 reach OUTP
through the third stage with the sign opposite to M3's and take 1 V/V^2 off
it. They also reach OUTN through RF and X, 0.6 V/V^2 at tt. Every other term
is smaller. OUTP carries 12.7 dB more than OUTN at nearly the same phase,
so three quarters of it is left in the difference.

.. include:: im2_first.rst

Referred to the fundamental, M3's product goes as (k3/gm3) A1, while M2's
goes as k2/gm2. With like devices at like current densities the two paths
can only match when M3's ratio k/gm is brought down by about A1, which is
3.5. The routes were weighed as follows.

* A PMOS beside M3, with its gate on Y, cancels M3's square-law term, but
  OUTP sits 0.13 V below VDD across RL3, so the PMOS has no headroom, and a
  load that lowers OUTP to mid-rail costs several mA in a divider.
* A PMOS beside M2 has 0.44 V at OUTN. It trims M2's product by about 10 %
  for each mS of PMOS gm, and it does not touch M3's term, which is the
  larger.
* The cross term k_gd of M3 cancels its square-law term only at a stage gain
  near 15.
* Degeneration divides k/gm by (1 + gm3 RDEG)^2 at the tones. With gm3 RDEG
  near 2 the factor is about 9 against 2.2 in the first circuit. The drop
  across RDEG is then near 0.18 V, above the 50 mV that a gate on the DC
  level of Y allows, so M3's gate is AC-coupled and biased from a replica.

6.2 Second circuit
------------------

M3 is 120 um with 16 fingers and its gate sits on G3, coupled to Y through
two 26 um cap_cmim units (CC3) and biased through RB3 from the diode MRD3.
MRD3 is M3/40 with RDR3 = 40 RDEG, and carries the current of MR3, an M1/50
with its gate on Y, through a PMOS mirror of 1 um length. M3 then runs at
1.75 mA with gm3 RDEG = 2.0 (RDEG = 105 ohm) at tt, and its current follows
M1's current density, so gm3 follows the constant-gm reference. RL3 is
raised to 134 ohm, against 93 ohm for RL2, and CDEG (0.45 pF) puts the zero
near the Y pole. CLAG is 14.85 um square (0.33 pF). M3's square-law term at
OUTP falls from 5.5 to 1.7 V/V^2, and with the products of M1 and MP1 the
sum at OUTP equals that at OUTN within 0.1 dB and 6 deg at tt.

.. include:: im2_breakdown.rst

The worst corner is ss_hot_fastpass. There MP1 keeps about 0.48 V, its
output term k_dd grows fourfold, and the sum at OUTP falls below that at
OUTN. ss_cold comes next (+25.0 dBm), where M3's term grows more than M2's.

6.3 The trim
------------

Stage 3 holds a 4-bit trim, TRIM<3:0> on VDD. Each bit i switches 2^i units
of two kinds on the gate G3 and at OUTP: a plain unit (MTAi, 0.34 um a
finger) whose source a switch ties to VSS, and a unit degenerated by its own
resistor (MTBi, 1.6 um a finger with RTBi) whose source the complement of the
bit ties to VSS. The two units of a bit have nearly equal gm, and the plain
one has about three times the k/gm, so a code moves the product at OUTP and
not the gain. Code 8 is the untrimmed product. The fixture derives the four
bit levels from one parameter ``trim`` (8 by default), so a row sets the
code with ``at = {trim = N}``, and a command bench states the header's value
again after the fixture.

The table below gives the ac and noise benches at both ends of the code on
the schematic of 3487201, from ``signoff sim signoff/hokdec.toml ac noise
--corner tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold --schematic --at
trim=0,15`` (2026-12-23).

================  =========  =========  =========  =========  =========  =========
Corner            Gain,      Gain,      S11,       S11,       NF,        NF,
                  code 0     code 15    code 0     code 15    code 0     code 15
================  =========  =========  =========  =========  =========  =========
tt                14.54 dB   14.58 dB   -16.5 dB   -16.5 dB   4.38 dB    4.37 dB
ss_cold           14.31 dB   14.26 dB   -16.3 dB   -16.3 dB   3.82 dB    3.82 dB
ss_hot            13.55 dB   13.54 dB   -15.1 dB   -15.2 dB   5.12 dB    5.11 dB
ss_hot_fastpass   13.44 dB   13.41 dB   -15.5 dB   -15.5 dB   5.14 dB    5.13 dB
ff_cold           15.40 dB   15.51 dB   -15.9 dB   -15.9 dB   3.60 dB    3.58 dB
================  =========  =========  =========  =========  =========  =========

The band's lowest gain moves by 0.1 dB or less from code 0 to 15, and the
imbalance by 0.2 dB or less. Over the code the product at OUTP moves by
about 0.27 V/V^2 at tt, near 107 deg, while the product at OUTP itself lies
near 150 deg. The plain units see no degeneration, so their product lacks
the phase of M3's source network. The trim therefore cancels the part of the
residue along its own direction and leaves the rest.

The table below gives the model IIP2 of eight mismatch samples of the
iip2 bench, untrimmed and with the code that gives the smallest residue at
tt for the same sample, judged at ss_cold. The runs are
``signoff sim signoff/hokdec.toml iip2 --corner tt,ss_cold --samples 8
--schematic --at trim=N`` for N of 0, 8 and 15 on the schematic of 3487201
(2026-12-23), with the residue taken as linear in the code between them.

======  =====  ===========  ===========  ===========  ===========
Sample  Code   tt, code 8   tt, trimmed  ss_cold,     ss_cold,
                                         code 8       trimmed
======  =====  ===========  ===========  ===========  ===========
1       4      +33.3 dBm    +36.2 dBm    +23.8 dBm    +26.6 dBm
2       0      +29.1 dBm    +45.0 dBm    +20.7 dBm    +25.2 dBm
3       1      +32.5 dBm    +42.2 dBm    +22.4 dBm    +26.1 dBm
4       7      +32.8 dBm    +32.9 dBm    +28.2 dBm    +29.4 dBm
5       10     +30.1 dBm    +30.4 dBm    +36.5 dBm    +31.7 dBm
6       3      +34.6 dBm    +40.4 dBm    +23.2 dBm    +26.0 dBm
7       13     +29.2 dBm    +30.2 dBm    +61.9 dBm    +31.1 dBm
8       5      +31.9 dBm    +32.4 dBm    +27.6 dBm    +31.7 dBm
======  =====  ===========  ===========  ===========  ===========

Untrimmed, the eight samples lie between +20.7 and +61.9 dBm at ss_cold,
with a median of +25.7 dBm, against +0.19 dBm for the first circuit. The
code found at tt raises the median at ss_cold to +28.0 dBm, short of the
stretch row's +30 dBm. Two limits remain. The residue at tt keeps a part
across the trim's direction (0.1 V/V^2 or more in four samples), and the
residue moves between 27 C and -40 C by more than a few codes, so a code
found warm is not the best cold. Degenerating the plain units with a copy of
M3's source network would turn the trim onto the residue's direction, at
four cap_cmim units more.

6.4 Against the two-tone
------------------------

``make linearity`` on the schematic of 3487201 (2026-12-23) reads IIP2 +18.3
dBm at tt, with the product at OUTP 7.7 dB below that at OUTN, against +33.4
dBm and 0.1 dB from the model. The two-tone found IIP3 -0.83 dBm and an
input P1dB of -7.3 dBm. The model's copies are stepped in vgs and vds only,
so the body term of M3 is left out, although M3's source now swings with
about two thirds of its gate. At trim code 15 (``signoff sim
benches/linearity.toml linearity --corner tt --schematic --at trim=15``) the
two-tone reads +19.2 dBm and 4.9 dB, so the code moves the measured balance
the right way. A scratch copy with M3's body tied to SRC read +19.9 dBm and
6.5 dB, so the body term accounts for a small part of the gap. A scratch
copy without the trim's units and switches read +17.3 dBm and 9.6 dB against
+25.6 dBm and 1.1 dB from the model, so the trim is not the cause either.
The rest is not yet found. The product at OUTP is itself a difference, M3's
term against those of M1 and MP1, which makes it sensitive to an error in
either. The terms that the model leaves out are the body terms of every
device and the nonlinear capacitances, and because the second circuit
cancels the two outputs' products against each other, a term that stays
small beside either product no longer stays small beside their difference.

