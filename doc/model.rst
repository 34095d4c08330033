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
* the third stage, M3 on G3 behind CC3 with RL3 at OUTP and RDEG in
  parallel with CDEG at its source;
* the IIP2 trim, its pairs on GQP and GQN behind CQP and CQN, RQP and RQN,
  and each bit's switches at the operating point of the code, so that a
  switch left off by the code has no conductance;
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
copy of M1, MP1, M2, M3 and each of the trim's pair devices by 10 mV in
vgs and vds about its operating point,
then in vgs and vbs and in vds and vbs, and gives the second-order
coefficients of each drain current by central differences, three of them
in vbs. Only M3, whose source sits on RDEG above its bulk, has a vbs that
moves. In a mismatch sample the copies draw a mismatch of their own,
apart from the devices of the core.

3. Agreement with the transistors
=================================

The model bench simulates the transistors' gain, S11 and noise at 1 GHz in
the same run as the operating point. The table below gives both at every
corner, on the merged extraction of the core, from the model bench
(``signoff sim signoff/hokdec.toml model`` at the five corners) on the tree
of 51123ee (2026-12-24). The specification's row holds the gain error to
1 dB.

================  =========  =========  ========  ========  ========  ========  ========
Corner            Gain,      Gain,      Error     NF,       NF,       S11,      S11,
                  model      trans.               model     trans.    model     trans.
================  =========  =========  ========  ========  ========  ========  ========
tt                16.47 dB   16.44 dB   0.033 dB  3.85 dB   4.04 dB   -25.5 dB  -26.9 dB
ss_cold           16.55 dB   16.52 dB   0.027 dB  3.23 dB   3.44 dB   -33.4 dB  -39.2 dB
ss_hot            15.63 dB   15.61 dB   0.021 dB  4.50 dB   4.67 dB   -29.6 dB  -30.0 dB
ss_hot_fastpass   15.13 dB   15.10 dB   0.028 dB  4.62 dB   4.79 dB   -24.6 dB  -25.9 dB
ff_cold           17.18 dB   17.14 dB   0.044 dB  3.14 dB   3.36 dB   -18.8 dB  -19.3 dB
================  =========  =========  ========  ========  ========  ========  ========

The model's NF reads 0.17 to 0.22 dB low. It leaves out the induced gate
noise and the gate resistance of the devices, and the noise of the small
enable and start-up devices on X and Y. M1 gives 0.6 to 1.9 % of the output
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

The table below sets the model's nominal IIP2 at tt beside the transient
two-tone figure for the first circuit, whose M3 sat on Y, before the model
held body terms; Section 6 gives the third circuit, drawn now.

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
first circuit's model IIP2 lay between -0.25 and +1.06 dBm, with a median
of +0.19 dBm (sign-off run on a fresh clone of 1353c99). Mismatch moves it by about
1 dB, against the 30 dB that separate it from the stretch row, so the
stretch row read 0 of 40 samples. To reach +30 dBm the two paths' products
would have to match to within about 3 %, in amplitude and phase, over
process and temperature, which the third circuit approaches by design
(Section 6).

5. The fault that moves the model
=================================

``tests/faults/clag_small.patch`` draws CLAG at 5.25 um square in place of
10.5 um. On the operating point of tt (model bench, working tree of
671b078) the model predicts the band's worst phase error to grow from 14.9
to 21.7 deg. The ac bench on the extracted core of a patched clone of
391b59d read 23.8 deg at tt and 25.9 deg at ss_cold against
16.9 and 18.2 deg as drawn, and the sign-off's fault check found the row
``phase_error`` missed (sign-off run on a fresh clone of 1353c99).

6. Where the f1+f2 product comes from
=====================================

The model gives the product at each output as a sum over devices and over
the three terms of each device's drain current: the square law
(``k_gg``), the cross term of gate and drain voltage (``k_gd``) and the
output conductance (``k_dd``). The tables below come from
``doc/im2_breakdown.py``. At each output the terms add as phasors, so the
phase in degrees is given with each magnitude.

.. include:: im2_breakdown.rst

In the first circuit M3's gate sat on Y, and M3 saw A1 (about 3.5) times
the swing of X with little degeneration at 2 GHz, where CDEG bypassed
RDEG. Its square-law term at OUTP was then 5.6 V/V^2 at tt, three times
M2's at OUTN, and the model's IIP2 was +2.8 dBm at tt and +0.1 dBm at
ss_cold (the same generator on the core drawn at a6d6cad).

The third circuit, drawn now, AC-couples M3's gate through CC3 and biases
it from a replica (MR3, MPA3, MPB3, MRD3, RDR3), so RDEG can be 2.45 um
long with gm3 RDEG near 1.4, undropped by the Y level. Degeneration
divides M3's square-law term by about (1 + gm3 RDEG) squared against its
gain, and the tables show it at 2.3 V/V^2 at tt, which with the opposite
products of M1 and MP1 brings the OUTP sum near the OUTN sum. M3's source
moves with its gate, so its bulk moves against its source, and the
gate-bulk term (0.59 V/V^2, opposite in phase to the square law) takes a
quarter of the square law off again. The difference between the outputs
falls from 3.6 V/V^2 in the first circuit to 0.23 V/V^2 at tt, and the
model's IIP2 at code 8 is +22.0 to +29.2 dBm over the corners.

The sums at the two outputs differ by 12 deg in phase at tt, so what is
left is not only a matter of amplitude. The trim's pairs add a square-law
product of their own, 0.22 V/V^2 at OUTP and 0.11 V/V^2 at OUTN at code 8,
and each code moves a share of it from one output to the other. The model
holds the pairs and the switches at the operating point of the code, so
the iip2 bench can search the code through it. Over the 40 mismatch
samples at ss_cold the median IIP2 is +28.4 dBm untrimmed and +35.5 dBm at
each sample's chosen code (``make signoff JOBS=8`` on the tree of 51123ee,
2026-12-24).

With the body terms the model and the transient two-tone agree within
2.2 dB in the ratio of the two outputs' products on the tree of 7a42042,
before the trim. The IIP2 itself, which rests on the small difference of
the two products, differs more: the model reads +26.9, +29.2, +28.2, +22.0
and +23.8 dBm at tt, ss_cold, ss_hot, ss_hot_fastpass and ff_cold, the
two-tone +25.2, +25.5, +24.4, +21.9 and +25.4 dBm (``make
linearity-corners`` and the model bench on the tree of 51123ee,
2026-12-24). The model leaves out the nonlinear capacitances; where the two
differ, the two-tone is the one to trust (failure note "Two-tone IIP2
below the model in the second circuit"). On two mismatch samples the two
agree on the direction of the trim: the codes that the model chooses raise
the two-tone IIP2 by 4.4 and 7.6 dB (``make linearity``, same tree).
