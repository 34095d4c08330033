=====================
HOKDEC design review
=====================

1. Findings of the plan
=======================

The plan was reviewed before any circuit existed, by working concrete cases
through it by hand and with small linear models. The table below gives each
failing case that held, its severity, the fix taken and the test or run that
covers it. Rows S1 and S2 come from a second reading of the plan and the
sign-off rules; nothing was simulated for them before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Decap damping limited by the decaps' own device capacitance. With
       10 pF input and 10 pF Miller capacitance the real conductance at
       400 MHz falls to 80 to 140 mS and the rail peaks at 10.8 to 12 dB.
     - Serious
     - 10 pF on each gate and 20 pF Miller per decap, amplifier DC gain of
       20 or more, damping budgeted as the real admittance at 400 MHz.
     - ``supply_peak`` and both decap phase-margin rows at every corner;
       ``supply`` prints each decap's conductance at 400 MHz.
   * - DR2
     - Noise figure of 5.5 to 6.1 dB at 85 C with gm2 of 19 mS and 159 ohm
       loads.
     - Serious
     - Loads of about 70 ohm and gm2 of about 43 mS.
     - ``nf`` at every corner (ss_hot is the worst).
   * - DR3
     - Third stage biased through its degeneration forces M3 into deep weak
       inversion at millimetre widths, pulling the Y and OUTP poles into the
       band.
     - Serious
     - M3 within twice the current density of M1, with a degeneration drop
       under about 50 mV.
     - ``gain``, ``s11`` and ``mismatch_yield`` at ss_cold; operating-point
       table in the design notes.
   * - DR4
     - A start-up that fires only on the supply edge leaves both decap
       references off after EN toggles with the supplies up; every planned
       bench still passed.
     - Serious
     - Start-up that senses the reference's own current and is reset by EN
       low.
     - ``startup`` at every corner: ramps of 10 us and 1 ms, VDD first and
       VDDQ first, EN toggled twice.
   * - DR5
     - Gain at 2.5 GHz of 12.4 to 12.8 dB at the worst corner with the
       output device capacitance on 159 ohm loads.
     - Moderate
     - 70 ohm loads move the output pole to about 9 GHz.
     - ``gain`` at every corner.
   * - DR6
     - The second stage's replica bias follows VDD while A1 A3 does not,
       moving A2 by about 0.37 dB over the supply range.
     - Moderate
     - M1, M2 and M3 all at 0.2 um; one common-centroid group when drawn.
       Not sufficient: at 1.32 V the imbalance at 2 GHz reads +1.05 to
       +2.08 dB over 40 samples (see D1).
     - ``mismatch_yield``; the mismatch bench at 1.32 V, run once outside
       CI (Corner crossings, Section 3). Open.
   * - DR7
     - 80 pF of cap_cmim did not fit the planned core.
     - Moderate
     - Core of up to 500 um by 400 um, cap_cmim over the amplifiers.
     - Core area once drawn (pending).
   * - S1
     - A decap reference held in its zero-current state reads 0 mA both
       1 us after the ramp and at the end of the run, so a comparison with
       its own settled value calls it started.
     - Serious
     - Every bias current is also held to a fixed non-zero window for its
       block and corner.
     - ``startup`` (windows in the start-up plan), and the test of a stage
       held at zero in the start-up measurement.
   * - S2
     - The rows that the specification sets on the extracted layout would
       be judged on schematics alone, so wiring loss beyond the estimated
       loads could pass unseen.
     - Serious
     - A configuration of kind analog for ``hokdec_core`` running ac, noise
       and model on the extracted core at every corner.
     - Both configurations simulate the extracted core, the models
       configuration with every bench, the model among them, at every
       corner.

2. Findings while designing
===========================

The table below gives the faults found while the first circuit was designed
and integrated, each with the run that shows it. Each design failure also has
a note in ``doc/failures``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The output balance follows the bias level. The references of
       lna_input follow VDD, and A1 A3 grows faster with gm than A2, so the
       imbalance moves by about 1.5 dB from 1.08 V to 1.32 V.
     - Moderate
     - Fixed in the second circuit by the replica reference of R1.
     - ``mismatch_yield_high_supply``.
   * - D2
     - The mismatch yield at ss_cold was 36 of 40 with the balance set
       between tt and ss_cold.
     - Serious
     - RL3 raised to 80.5 ohm, which centres the imbalance at ss_cold.
     - ``mismatch_yield``.
   * - D3
     - The decap damping conductance is 128 mS at tt and 110 mS at ss_cold,
       below the 170 mS and 150 mS budgets, because the 10 pF gate coupling
       and the device capacitance cut it.
     - Minor
     - None needed for the specification: the rail peak is 8.93 dB at the
       worst corner and 8.82 dB at the worst crossing.
     - ``supply_peak``; ``make decap-admittance`` prints each decap's
       conductance.
   * - D4
     - OUTP lags the inverse of OUTN by 15 to 25 degrees at 2 GHz, since the
       Y pole lies near 3.4 GHz and the degeneration zero can give little
       lead while I3 RDEG stays under 50 mV.
     - Minor
     - Reduced in the second circuit (R4).
     - ``phase_error``.

3. Findings of the first circuit's review
=========================================

The first circuit was reviewed on a fresh clone, as a new user would run it,
and then with benches of its own. The table below gives each finding with
its failing case, the fix taken and the row or run that covers it. Figures
of the fixes come from the sign-off run and the runs named in the failure
notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain not held over PVT: 11.57 dB at ss_hot_fastpass, 13.6 to
       16.2 dB at tt from 1.08 to 1.32 V, 11.6 to 17.7 dB over the corners
       and crossings, because the references did not copy the stage
       devices in drain voltage.
     - Serious
     - Replica reference: MREF = M1 / 5 and MPA = MP1 / 5 at equal
       terminal voltages, an OTA holding the other branch at the same
       drain voltage, K = 4 against RS of rppd (Bias follows the supply).
       Gain at 1 GHz at tt is 15.94 dB at 1.08 V and 16.54 dB at 1.32 V.
     - ``gain`` at every corner; the design targets in Section 5.
   * - R2
     - Band edges not sampled: ``dec 50`` from 50 MHz has no point at
       2.5 GHz, so gain read 0.1 dB high and S11 0.5 dB low.
     - Serious
     - Linear sweeps across the band in the ac and noise benches; the band
       figures refuse a sweep that lacks either edge.
     - Tests with the worst value exactly at either band edge.
   * - R3
     - Balance centred at ss_cold: +1.0 dB at tt, +1.7 dB at ff_cold, and
       0 of 40 samples at ss_cold and 1.32 V.
     - Serious
     - Balance centred at tt on the supply-independent bias (Balance
       centred at typical). 40 of 40 at tt, 40 of 40 at ss_cold and 38 of
       40 at ss_cold and 1.32 V. The imbalance over the band stays above
       0.5 dB at ss_hot_fastpass, where MP1 runs short of headroom.
     - ``imbalance`` (pending at ss_hot_fastpass),
       ``mismatch_yield_typical``, ``mismatch_yield_high_supply``.
   * - R4
     - Phase error of 20 to 31 deg, which the degeneration zero cannot
       remove (gm3 RDEG of 0.49 gives at most 11 deg of lead, against
       about 34 deg from the Y pole at 2.5 GHz).
     - Serious
     - CLAG (10.5 um square, about 0.17 pF) at OUTN matches part of the Y
       pole. The error is 15.3 to 18.1 deg over the corners, against 24
       to 30 deg without CLAG, for 0.16 to 0.27 dB of gain at 2.5 GHz. A
       larger CLAG lowers the phase error further but lifts the amplitude
       imbalance at 2.5 GHz.
     - ``phase_error`` (18.1 deg plus 3 deg).
   * - R5
     - Nominal IIP2 of about +4 dBm: the second-order terms of the two
       paths do not match.
     - Moderate
     - ``make linearity`` (two-tone transient at tt, schematic, run of
       2026-12-23): IIP3 -0.76 dBm, IIP2 +4.4 dBm, input P1dB -8.6 dBm,
       the f1+f2 product 12.7 dB higher at OUTP than at OUTN. Matching
       alone cannot reach the stretch row.
     - Recorded outside CI. The model gives +2.8 dBm at tt on the
       extracted core and the same 12.7 to 12.9 dB ratio (the model notes,
       Section 4).
   * - R6
     - NF 5.40 dB at ss_hot_fastpass before extraction.
     - Moderate
     - Higher gm per milliampere of the replica bias at the slow corners.
       NF is 4.69 dB or less at every corner on the schematic.
     - ``nf`` at every corner; the design target in Section 5.
   * - R7
     - Benches that cannot run on the extracted core: probes by instance
       name, lone decap copies, a core defined twice.
     - Serious
     - The stability, startup, power and op benches are commands that find
       each device by its nets and model in the flat netlist, summing its
       units. Inner nets that a bench reads are labelled in the top cell.
       The lone-decap admittance moved to ``make decap-admittance`` on the
       schematic. An extraction names drain and source of each finger at
       random, so the merged netlist takes the orientation of each device
       from the schematic.
     - Every bench runs in the sign-off run on the extracted core.
   * - R8
     - EN held between the thresholds of the blocks left the input
       reference off while the stages and decaps ran.
     - Serious
     - One EN receiver (en_receiver) with a Schmitt trigger on VDD gives a
       buffered full-swing enable to the gain stages and a level-shifted
       copy on VDDQ to the decaps.
     - ``startup``: expected states for every event, slow EN ramps both
       ways, EN held at levels through the band, a copy with VDDQ 0.24 V
       below VDD.
   * - R9
     - EN threshold undefined, and 16 to 29 uA through the EN inverters at
       intermediate levels.
     - Moderate
     - Schmitt trigger with long input devices; VIL and VIH from the
       ``enable`` bench at every corner, in the datasheet.
     - ``enable`` bench (no row); thresholds feed the start-up judge.
   * - R10
     - Extraction as drawn would simulate over 1,100 devices, and the
       transient benches would push CI far past 30 minutes.
     - Serious
     - Fewer, wider fingers in the decap (MP 200 fingers of 15 um, MN 80
       of 20 um), and the project's own merged netlist under the
       ``extracted`` key (1,136 MOS fingers into 88 devices), checked by
       signoff against the schematic and Magic's capacitance.
     - Bench times per corner in the README; the CI time of the last
       fresh-clone run.

4. Findings of the revised plan's review
========================================

The revised plan was read once more against the specification, the
sign-off rules and the landed circuit. The table below gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Benches stop once hokdec_core is the one listed cell.
     - Serious
     - As R7, with start-up windows for ss_hot_fastpass generated with
       the others by ``python3 -m hokdec.startup windows``.
     - Every bench of the sign-off run on the extracted core.
   * - RV2
     - EN cases without an expected state would count a correct all-off
       state inside the hysteresis band as stuck.
     - Moderate
     - Each event is judged against an expected state: on above VIH plus
       50 mV, off below VIL minus 50 mV, all on or all off inside the
       band.
     - ``startup``, and the tests of the start-up judge.
   * - RV3
     - The degeneration zero cannot bring the phase error to 10 deg.
     - Moderate
     - As R4, a matched lag at OUTN, traded against the imbalance at
       2.5 GHz.
     - ``phase_error``.
   * - RV4
     - One mismatch row with ``at`` and ``corners`` cannot hold both
       added points.
     - Moderate
     - Two rows of 40 samples, at tt and at ss_cold with both supplies at
       1.32 V.
     - ``mismatch_yield_typical``, ``mismatch_yield_high_supply``.
   * - RV5
     - A centroid swap moves nothing the simulator sees, and the area is
       no figure of kind models.
     - Moderate
     - The layout fault leaves one column of a Miller array unjoined
       (``fails = "lvs"``), and the area goal sits in the analog
       configuration.
     - ``faults`` and ``goals`` of ``signoff/hokdec_core.toml``.

5. Design targets
=================

The targets below were set for the schematic before drawing, so that
extraction has room. The table below gives each with the figure reached,
from the sign-off run on the schematic before the core was drawn and from
``make crossings``.

==============================================  ===========  ==========================  ==========
Target (schematic)                              Limit        Reached                     Met
==============================================  ===========  ==========================  ==========
Gain over the band, corners and crossings       13 dB min    14.23 dB (ss_hot_fastpass)  yes
Gain at 1 GHz, spread over corners, crossings   3 dB max     2.39 dB (15.03 to 17.42)    yes
Gain at 1 GHz at tt, 1.08 V against 1.32 V      1 dB max     0.60 dB (15.94, 16.54)      yes
NF over 0.2 to 2.5 GHz, corners and crossings   5.0 dB max   4.69 dB (ss_hot_fastpass)   yes
Phase error over the band, every corner         15 deg max   18.16 deg (ss_cold)         no
==============================================  ===========  ==========================  ==========

The corner figures come from an ac and noise run at the five sign-off
corners on the schematic with estimated wire loads, the crossing figures
from the crossings run of the same circuit (``make crossings``, before the
core was drawn), and the supply figures from ``signoff sim
signoff/hokdec.toml ac --corner tt --at vdd=V --at vddq=V``. The phase
error target is missed: a CLAG of 12.5 um gives 12.3 to 14.1 deg on the
schematic but lifts the imbalance at 2 GHz, and the mismatch yield at
ss_cold and 1.32 V fell to 36 of 40 with it, so CLAG stays at 10.5 um
(R4).

6. Findings of the drawn core's review
======================================

The drawn core was reviewed once its every locked row held on the merged
extraction. The table below gives each finding with its failing case, the
fix taken and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The balance depends on how the extraction counts finger
       capacitance. On signoff's per-finger extraction at tt the
       imbalance reads 0.85 dB instead of 0.09 dB at 2.5 GHz, the phase
       error 23.2 deg instead of 16.9 deg, S11 -13.3 dB instead of
       -17.6 dB and the lowest gain 14.46 dB instead of 15.13 dB.
     - Serious
     - ``signoff/hokdec_core.toml`` signs off on signoff's own per-finger
       extraction, with own rows for S11, NF, the rail peak, the
       imbalance and the phase error beside the locked gain row, at five
       corners. The models configuration keeps the merged netlist for its
       transient benches. The kit's convention and the figures on both
       netlists are in "HOKDEC extraction of the drawn core".
     - The rows of ``signoff/hokdec_core.toml``. The imbalance row is
       missed on the per-finger extraction and stands on the pending
       list with its best figures.
   * - C2
     - The balance was measured against the board ground, while the
       mixer's inputs see the internal VSS. Against VSS, ss_cold reads
       0.657 dB and 19.3 deg instead of 0.604 dB and 18.2 deg.
     - Moderate
     - The ac and mismatch benches write the internal VSS, and the
       imbalance and phase error are taken from OUTP and OUTN against
       it. The gain stays the differential output over the pad.
     - ``imbalance``, ``phase_error`` and the mismatch rows; the tests
       with a reference node at a quarter of the pad voltage, in the ac
       case and the point case.
   * - C3
     - VDDQ and VSSQ ran on 4 um of Metal3 and carried both decaps'
       11 mA, 2.7 mA/um against 2 mA/um.
     - Serious
     - Buses of 10 um of Metal3 (1.10 mA/um at ff_cold). Tabulating every
       DC path found four more paths in the gain stages over the limit,
       which were widened; with the third circuit the SRC track and MP1's
       bars were widened for ff_cold and ss_hot_fastpass.
     - The table of "Current density and IR drop", from the op bench at
       ff_cold and ss_hot_fastpass. No simulation checks it, since the
       extraction holds capacitance only.
   * - C4
     - The centroid group's dummies shielded nothing, because each half
       of M1, M2 and M3 sat in its own ring.
     - Moderate
     - The halves sit A B C C B A in one ring, each between dummy
       fingers in its own diffusion, and M2 and M3 have like surroundings
       and like Metal2. The group is not interdigitated in shared
       diffusion, because the three finger widths differ (failure note
       "Wider input fingers broke the replica"). Open.
     - LVS of the core; the layout picture in the datasheet.
   * - C5
     - With 0.1 ohm per bond wire the rail peaks at up to 11.9 dB.
     - Moderate
     - The supply bench prints the peak with 0.1 ohm wires, and the
       stretch row ``supply_peak_low_loss`` holds it to 10 dB. It reads
       up to 11.79 dB (ss_cold) and is missed. Twice the decap current
       still leaves 10.5 dB and passes the power row (failure note "Rail
       peak with low-loss bond wires").
     - ``supply_peak_low_loss`` (stretch, printed at every corner).
   * - C6
     - After a VDD dip to 0.5 V the VDD decap's reference stayed at zero
       for 39 to 82 ns while enabled, because the recovery edge reached
       its PMOS bias node through RB.
     - Moderate
     - RB takes its bias from a copy of the reference's PMOS branch, so
       the edge charge never reaches the reference (failure note "Decap
       reference stopped by a VDD edge").
     - ``startup``: a VDD dip to 0.5 V for 1 us with 10 ns edges, every
       block within 20 % of its bias 1 us later, no reference under 10 %
       of its current while its block is enabled and its own supply up.
   * - C7
     - A 50 mV step on the outer VDD gave a 28.8 mV peak across the
       outputs at ff_cold.
     - Moderate
     - The supply bench prints the differential output over the outer
       VDD from 10 MHz to 2.5 GHz. It reads +11.5 to +13.2 dB (make
       signoff JOBS=8 on the tree of 51123ee) against
       the -20 dB target, because the internal VSS moves against the
       board ground to which the source returns, and the LNA amplifies
       that as input (failure note "Differential output follows the
       outer supply"). Missed, with no row.
     - ``supply.output_vdd_db``, printed at every corner.
   * - C8
     - 2.1k lines of layout Tcl, with eleven forked copies of drawing
       procedures in the decap script.
     - Moderate
     - One short script per block on the shared procedures of
       ``layout/draw.tcl``, devices read from tables, no forked copies.
       The line counts are in the README, Section 6.
     - ``duplicates`` over ``layout/``; DRC and LVS of the core.
   * - C9
     - Four statements claimed more than the drawn core holds: references
       in a VDD dip, per-finger mismatch yield, EN-low current, reach of
       the IIP2 trim.
     - Minor
     - Statements narrowed to what the core holds.
     - No row judges these cases.

7. Findings of the balance plan's review
========================================

The plan for the balance and the trim was reviewed before the second
circuit was designed. The table below gives the finding that concerns this
circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P4
     - Rows not marked untrimmed were checked only at the middle code,
       and a switched auxiliary device moves the gain by about 0.6 dB.
     - Moderate
     - Designed in the second gain-stage circuit: each trim bit swapped
       plain units of M3 against self-degenerated units of nearly equal
       gm, and on the schematic codes 0 and 15 moved the lowest gain by
       0.1 dB or less. The units on G3 cost the third circuit's balance,
       and moved onto X they moved the product by a twentieth of what a
       trim needs (failure notes "Second gain-stage circuit on the drawn
       core" and "IIP2 trim on X moving the product too little"). The
       trim in the tree steers square-law pairs on OUTP and OUTN between
       the outputs, so each pair's fundamental currents cancel. Drawn,
       codes 0 and 15 move the lowest gain by 0.11 dB at ss_hot (12.12 and
       12.23 dB per finger, 13.00 and 13.09 dB merged), and S11 and NF by
       0.04 dB or less. Closed.
     - Rows ``gain_trim_ends``, ``s11_trim_ends`` and ``nf_trim_ends`` of
       both configurations (codes 0 and 15, five corners), in
       ``make signoff JOBS=8`` on the tree of 51123ee, 2026-12-24.

8. Design targets of the balance
================================

The targets below were set for the balance, on the merged extraction at
every corner unless marked. The table below gives the first circuit's
figure (the core drawn before the third circuit) and the third circuit's
with the IIP2 trim drawn, which is the core in the tree.

==========================================  ===============  =============================  =====================================  ====
Target                                      Limit            First circuit                  Third circuit (tree)                   Met
==========================================  ===============  =============================  =====================================  ====
IIP2, two-tone, no mismatch, untrimmed      +20 dBm min      +4.13 dBm (tt)                 +21.9 dBm (ss_hot_fastpass)            yes
IIP2, model, no mismatch, untrimmed         +20 dBm min      +0.1 dBm (ss_cold)             +22.0 dBm (ss_hot_fastpass)            yes
IIP2, model, median of 40 at ss_cold        +30 dBm min      +0.2 dBm, untrimmed            +35.5 dBm trimmed, +28.4 untrimmed     yes
Phase error, 0.1 to 2.5 GHz                 5 deg max        19.3 deg (ss_cold)             19.6 deg (ss_hot)                      no
Amplitude imbalance, 0.1 to 2.5 GHz         0.5 dB max       0.84 dB (ss_hot_fastpass)      1.84 dB (ss_hot_fastpass)              no
IIP3 at 1 GHz, tt                           0 dBm min        -0.80 dBm                      -1.16 dBm                              no
Gap between extractions, imbalance          0.2 dB max       0.67 dB (ff_cold)              0.47 dB (ff_cold)                      no
Gap between extractions, phase error        2 deg max        6.2 deg (ss_cold)              7.3 deg (ss_hot)                       no
==========================================  ===============  =============================  =====================================  ====

The first circuit's figures come from the model bench on the core drawn at
a6d6cad, the sign-off's iip2 bench, the ac bench on the core of 5a36e26
(HOKDEC extraction of the drawn core, Section 3) and ``make linearity`` at
4b15bdb. The third circuit's come from ``make signoff JOBS=8`` on the tree
of 51123ee (2026-12-24): the model, iip2 and ac benches of
``signoff/hokdec.toml`` on the merged extraction and the ac bench of
``signoff/hokdec_core.toml`` on the per-finger one, for the gaps. Its
two-tone IIP2 and IIP3 come from ``make linearity-corners`` on the same
tree and date, on the merged extraction (IIP2 +21.9 dBm at
ss_hot_fastpass to +25.5 dBm at ss_cold), and its model IIP2 figures at
the five corners from the model bench of the same tree
(``signoff sim signoff/hokdec.toml model``, five corners).

The two-tone IIP2 meets its target at every corner untrimmed, and so does
the model's. The median over the mismatch samples meets +30 dBm only with
the trim: untrimmed it is +28.4 dBm, 3 of 40 samples at +30 dBm or more,
and with each sample's code chosen at 27 C and 1.2 V it is +35.5 dBm, 35 of
40. On mismatch samples 1 and 2 the two-tone confirms the direction: the
codes chosen (4 and 2) raise IIP2 at tt from +24.5 and +25.3 dBm to +28.9
and +32.9 dBm (``make linearity``, same tree and date). The phase error
moved little, since the lead of RDEG with CDEG still stands against the Y
pole and CLAG, and CDEG and RL2 were recentred around the trim's load. The
amplitude imbalance grew, from the trim's load on both outputs and from
the recentring for the mismatch rows at 2 GHz at ss_cold, which leaves
OUTP low at the bottom of the band at ss_hot_fastpass (failure notes
"Mismatch yield of the third gain-stage circuit once drawn" and "IIP2 trim
loading the outputs once drawn"). The gap between the extractions in
imbalance fell to 0.47 dB because the merged extraction's own imbalance
rose, not because the fringe capacitance changed. The third circuit with
the trim spends most of the extractions' margin of the locked rows: on
the per-finger extraction the lowest gain is 12.17 dB against 12 dB
(12.12 dB at code 0, 13.56 dB in the first circuit) and the highest NF
5.30 dB against 5.5 dB (4.81 dB).
