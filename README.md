# HOKDEC

HOKDEC is a single-ended-to-differential wideband LNA for the front end of a
software-defined radio receiver, in IHP SG13G2 with sg13_lv devices at 1.2 V.
It is a noise-cancelling balun LNA with RC degeneration, and it gives at least
12 dB of voltage gain from 0.1 to 2.5 GHz behind a real package. Every rail
reaches the core through a bond wire, and two active decaps damp the 400 MHz
resonance of the bond-wire loop with the 200 pF on-chip bypass. The core is
drawn in Magic, 392.6 um by 348.5 um, and every figure below comes from its
extracted netlist.

## 1. Block diagram

```
                  +-------------------+   Y   +----------------------+
 RFIN (X) --+---->| lna_input         |------>| lna_stage3           |----> OUTP
            |     | CS + RF feedback  |       | CC3, CS, RDEG||CDEG  |
            |     +-------------------+       | IIP2 trim (pairs)    |<---- TRIM<3:0>
            |                                 +----------------------+
            |     +--------------------------------------------------+
            +---->| lna_stage2   CS on X, CLAG at OUTN                |----> OUTN
                  +--------------------------------------------------+

 VDD --bond--+--[ 200 pF cap_cmim ]--+--bond-- VSS
             |                       |
       decap (RAIL = VDD)      decap (RAIL = VSS)      both on VDDQ / VSSQ
 EN  -> en_receiver -> ENV (VDD) to the gain stages, ENQ (VDDQ) to the decaps
```

The three stages invert, so OUTP = A1 A3 X and OUTN = -A2 X. The outputs are
balanced when A1 A3 equals A2, and the channel noise of the input device is
partly cancelled at the differential output. The input stage takes its bias
from a one-fifth replica of itself, whose second branch an OTA holds at the
same drain voltage, so that gm follows the rppd resistors and not the supply.
The third stage's gate is AC-coupled from Y through CC3 and biased from a
replica of M1's current density, so that RDEG can degenerate M3 and bring
its f1+f2 product near that of M2 at OUTN. A static trim, TRIM<3:0> on VDD,
moves what is left of that product between the outputs without moving the
gain: each bit steers the drain of a pair of square-law devices, whose gates
are coupled from OUTP and OUTN, to one output or the other, so the pair's
fundamental currents cancel and only its square-law current moves. Code 8
leaves the IP untrimmed, and every bench runs there unless a row names
another code.
Each decap is an inverter amplifier with resistive feedback that senses its
rail through 10 pF on each gate and drives it back through 20 pF of Miller
capacitance. One EN receiver with hysteresis switches every block at once.

The blocks are listed in the table below.

| block | ports | file |
|---|---|---|
| `lna_input` | X Y VDD VSS EN | `xschem/lna_input.sch` |
| `lna_stage2` | IN OUT VDD VSS EN | `xschem/lna_stage2.sch` |
| `lna_stage3` | IN OUT VDD VSS EN OUTN TRIM0 to TRIM3 | `xschem/lna_stage3.sch` |
| `decap` | RAIL VDDQ VSSQ VSS EN | `xschem/decap.sch` |
| `en_receiver` | EN ENV ENQ VDD VSS VDDQ VSSQ | `xschem/en_receiver.sch` |
| `hokdec_core` | RFIN OUTP OUTN VDD VSS VDDQ VSSQ EN TRIM0 to TRIM3 | `spice/hokdec_core.spice`, drawn by `layout/hokdec_core.tcl` |
| `hokdec` | as the core | `spice/hokdec.spice` (core and bypass) |

## 2. Results

The table below gives every locked row at its worst corner, from `make
signoff JOBS=8` on the tree of 51123ee (2026-12-24), the third gain-stage
circuit with the IIP2 trim drawn: `signoff run signoff/hokdec.toml -j 8`
on the merged extraction of the core at five corners (tt, ss_cold, ss_hot,
ss_hot_fastpass, ff_cold), then `signoff run signoff/hokdec_core.toml -j 8`
on signoff's own per-finger extraction. The project's own rows follow the
locked ones. The balance is taken against the internal VSS.

| row | limit | figure | worst corner | source |
|---|---|---|---|---|
| gain, 0.1 to 2.5 GHz, with package | 12 dB min | 13.04 dB | ss_hot | extracted, merged |
| S11, 0.1 to 2.5 GHz, with package | -8 dB max | -15.37 dB | ss_hot | extracted, merged |
| gain with package against ideal rails | 1.5 dB max | 0.23 dB | ss_hot_fastpass | extracted, merged |
| NF, 0.2 to 2.5 GHz | 5.5 dB max | 5.06 dB | ss_hot | extracted, merged |
| outer supply to inner rail peak | 10 dB max | 8.76 dB | ss_cold | extracted, merged |
| decap loop phase margin, VDD | 55 deg min | 148.6 deg | ff_cold | extracted, merged |
| decap loop phase margin, VSS | 55 deg min | 148.7 deg | ff_cold | extracted, merged |
| input loop phase margin | 55 deg min | 143.0 deg | ss_hot | extracted, merged |
| stuck stages after start-up, EN and a VDD dip | 0 | 0 | all | extracted, merged |
| total power | 25 mW max | 24.19 mW | tt | extracted, merged |
| transient gain at 1 GHz, typical | 12 dB min | 16.40 dB | tt | extracted, merged |
| transient gain at 1 GHz | 12 dB min | 15.07 dB | ss_hot_fastpass | extracted, merged |
| mismatch yield at 2 GHz, ss_cold | 0.95 min | 1.00 (40 of 40) | ss_cold | extracted, merged |
| model gain error at 1 GHz | 1 dB max | 0.044 dB | ff_cold | model against extracted |
| median IIP2 (stretch), trimmed | +30 dBm | +35.5 dBm, 35 of 40 samples at +30 dBm or more (met, gates nothing) | ss_cold | model of extracted |
| gain of the drawn core | 12 dB min | 12.17 dB | ss_hot | extracted, per finger |
| core area | 200,000 um2 max | 136,819 um2 | | layout |
| own: amplitude imbalance over the band | 0.5 dB max | 1.84 dB, missed (pending) | ss_hot_fastpass | extracted, merged |
| own: phase error over the band | 21.2 deg max | 19.61 deg | ss_hot | extracted, merged |
| own: bias loop phase margin | 55 deg min | 66.7 deg | ff_cold | extracted, merged |
| own: mismatch yield at tt | 0.95 min | 1.00 (40 of 40) | tt | extracted, merged |
| own: mismatch yield at ss_cold and 1.32 V | 0.95 min | 1.00 (40 of 40) | ss_cold | extracted, merged |
| own: gain at trim codes 0 and 15 | 12 dB min | 13.00 dB (code 0) | ss_hot | extracted, merged |
| own: S11 at trim codes 0 and 15 | -8 dB max | -15.36 dB (code 0) | ss_hot | extracted, merged |
| own: NF at trim codes 0 and 15 | 5.5 dB max | 5.07 dB (code 15) | ss_hot | extracted, merged |
| own, stretch: rail peak with 0.1 ohm bond wires | 10 dB max | 11.79 dB (missed, gates nothing) | ss_cold | extracted, merged |
| own, core: S11 | -8 dB max | -12.68 dB | ss_hot | extracted, per finger |
| own, core: NF | 5.5 dB max | 5.30 dB | ss_hot | extracted, per finger |
| own, core: rail peak | 10 dB max | 8.84 dB | ss_cold | extracted, per finger |
| own, core: amplitude imbalance | 0.5 dB max | 2.27 dB, missed (pending) | ss_hot_fastpass | extracted, per finger |
| own, core: phase error | 28.5 deg max | 26.86 deg | ss_hot | extracted, per finger |
| own, core: gain at trim codes 0 and 15 | 12 dB min | 12.12 dB (code 0) | ss_hot | extracted, per finger |
| own, core: S11 at trim codes 0 and 15 | -8 dB max | -12.68 dB (code 0) | ss_hot | extracted, per finger |
| own, core: NF at trim codes 0 and 15 | 5.5 dB max | 5.30 dB (code 15) | ss_hot | extracted, per finger |

The stretch row reads the trimmed IIP2. The iip2 bench chooses each
mismatch sample's code as a production test would, through the model at
the sample's process, 27 C and 1.2 V, by a search of five codes, and then
judges IIP2 with that code at ss_cold. Over the 40 samples the untrimmed
median is +28.4 dBm (3 of 40 at +30 dBm or more), the trimmed one +35.5 dBm
(lowest +27.2 dBm), and the codes chosen are 3 (4 samples), 4 (27) and 5
(9). The codes are chosen on the merged extraction; on the per-finger
extraction the trim fails to null the nominal part's f1+f2 product within
codes 0 to 15, because its null lies below code 0. The trim costs the
drawn core about 0.4 dB of gain at the top of the band (failure note "IIP2
trim loading the outputs once drawn"), so the gain of the drawn core keeps
0.12 dB of margin at code 0 and ss_hot.

The differential output over the outer VDD, from 10 MHz to 2.5 GHz, reads
+11.5 to +13.2 dB over the corners (+13.22 dB at ss_cold) in the same run,
against a design target of -20 dB that is missed (failure note
"Differential output follows the outer supply"). By transient tones on the
merged extraction, untrimmed (code 8), IIP2 is +21.9 dBm (ss_hot_fastpass)
to +25.5 dBm (ss_cold) over the five corners and +25.2 dBm at tt, against a
design target of +20 dBm and +4.1 dBm at tt in the first circuit (`make
linearity-corners` on the tree of 51123ee, 2026-12-24). On mismatch
samples 1 and 2 at tt (`make linearity`, same tree and date), the iip2
bench's search chooses codes 4 and 2, which raise the two-tone IIP2 from
+24.5 to +28.9 dBm and from +25.3 to +32.9 dBm, while IIP3 stays at -1.0
to -1.2 dBm and P1dB at -7.0 to -7.7 dBm. The model reads IIP2 +22.0 to
+29.2 dBm untrimmed over the corners (model bench, same tree and date). It
breaks the f1+f2 product down by device, the trim's pairs among them, in
`doc/model.rst`, Section 6, and the targets of the balance and their
figures are in `doc/design_review.rst`, Section 8. The current density of
every rail and resistor is tabulated in `doc/current_density.rst`.

Each bench simulates the extracted core. The table below gives its run time
at one corner on one core (tt), measured on 2026-12-23 with
`signoff sim signoff/hokdec.toml BENCH --corner tt`.

| bench | analysis | time per corner |
|---|---|---|
| ac | AC, two copies (package, ideal rails) | 11 s |
| noise | .noise | 10 s |
| supply | AC, outer VDD and VSS driven, with 0.2 ohm and with 0.1 ohm bond wires, one sweep | 19 s (2026-12-24) |
| stability | Tian probes in four loops | 17 s |
| startup | six transient copies (ramps, EN toggles, slow EN ramps, EN levels, VDD dip) | 61 s |
| power | transient, enabled and disabled | 11 s |
| function | transient, 1 GHz tone | 53 s |
| mismatch | AC at 2 GHz, one sample | 2.5 s |
| model | operating point, transistors' AC and noise at 1 GHz, device copies, model | 11 s |
| iip2 | operating point, device copies and model of one mismatch sample at up to five trim codes at 27 C and 1.2 V, then at the corner untrimmed and at the chosen code | 14 s (2026-12-24) |
| enable, op | not judged, for the datasheet and the start-up windows | 14 s, 8 s |

In the CI run of 45acfc9 (2026-12-24) the spec check of
`signoff/hokdec.toml` took 364 s and its two faults 46 s, and the spec check
of `signoff/hokdec_core.toml` 563 s, with a second clone running beside it.
The longest single run there is the supply bench at ss_hot on the
per-finger extraction, about 5 min on one core, whose operating point
needs gmin stepping. The whole of `.ci/run` (set-up, tests, both
configurations) took 17 min 29 s of wall time on 8 cores with the shared
lock beside the clone, and 17 min 21 s in a clone with nothing beside it
and an empty HOME, the two running at the same time. Both ended with exit
code 0.

## 3. Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem,
Magic, Netgen, KLayout, Python 3.11 and the sign-off tool `signoff`. On a
fresh machine two commands do the set-up and run:

```
make typical    # installs the Python packages, builds the netlists and the layout, simulates the LNA at tt
make check      # the tests that CI runs: pytest, then both sign-off configurations, then the pending list
```

`.ci/run` installs what it uses and calls `make check`. `make layout` writes
the GDS of every block and of the core into build/layout, and the LVS
schematic into build/netlist; `make extracted` runs signoff's extraction and
merges the parallel fingers of each device. The targets outside CI are
listed in the table below.

| target | what it does |
|---|---|
| `make crossings` | Runs each block's shortest benches at the corner crossings on the extracted core. |
| `make linearity` | Runs two-tone and compression transients at tt on the merged extraction, then on mismatch samples 1 and 2, untrimmed and at the code that the iip2 bench chooses. |
| `make linearity-corners` | Runs the same transients at the five sign-off corners. |
| `make decap-admittance` | Prints the damping of each decap alone on the schematic. |
| `make op-table` | Runs the op bench at the five corners and writes the operating-point tables. |
| `make rail-transfer` | Runs the supply bench at tt on the schematic with both decaps and with both decap instances taken out of a copy of the core. |
| `make enable-levels` | Runs the enable bench at the five corners on the extracted core for the EN thresholds. |
| `make characteristics` | Writes the datasheet's characteristics and EN tables from a sign-off run (`RUN`, `LABEL`) and the enable-levels run (`ENABLE_LABEL`). |
| `make plots` | Draws the datasheet's curves from a sign-off run (`RUN`, `LABEL`) and the rail-transfer run (`RAIL_LABEL`). |
| `make layout-png` | Draws the core's GDS for the datasheet. |
| `make touchstone` | Writes the S-parameters of the extracted core in its package at tt into build/touchstone (Section 4). |

Each `LABEL` names its run by command, commit and date, as the datasheet
cites it, for example `LABEL="signoff run on a fresh clone of 391b59d, 2026-12-23"`.

## 4. S-parameter files

`make touchstone` runs `signoff sim benches/touchstone.toml touchstone
--corner tt`, which simulates the extracted core and writes its S-parameters
through scikit-rf. The circuit is `hokdec` of `spice/hokdec.spice` (the core
and the 200 pF bypass) with EN high, and each of VDD, VSS, VDDQ and VSSQ
passes 0.4 nH and 0.2 ohm of bond wire. The 50 ohm source, the board DC
block and the 150 fF mixer loads belong to the user's design, so they are
not in the files. Every port is referred to board ground, at the outer VSS
and VSSQ pins. Another corner is run by naming it (`--corner ss_hot` writes
`hokdec_ss_hot.s2p` and `hokdec_ss_hot.s3p`).

The files are listed in the table below.

| file | format | port 1 | port 2 | port 3 |
|---|---|---|---|---|
| `hokdec_tt.s2p` | Touchstone 2.0 | RFIN, 50 ohm | OUTP minus OUTN, 100 ohm | |
| `hokdec_tt.s3p` | Touchstone 1.0 | RFIN, 50 ohm | OUTP, 50 ohm | OUTN, 50 ohm |

The bench places one copy of the packaged IP for each port, drives that
port with 1 A of AC and leaves the other two open, which gives the impedance
matrix from 10 MHz to 6 GHz in 10 MHz steps. The sources carry no DC, so
the operating point is that of the sign-off benches. At tt the bench reads
19.74 mA, as the ac bench does, with RFIN at 0.533 V, OUTP at 1.075 V and
OUTN at 0.764 V. The two-port is the mixed-mode conversion of the
three-port, and its unequal references need the [Reference] keyword of
Touchstone 2.0. Its common mode is terminated in 25 ohm, as by 50 ohm from
each output to ground. The two outputs have unequal impedances, so only the
three-port holds loads that terminate the common mode otherwise, such as
the mixer's 150 fF on each output.

The table below puts the fixture's source, DC block and loads back on each
file and compares the result with the ac bench, from `make touchstone` and
`signoff sim signoff/hokdec.toml ac --corner tt` at commit c8fabd3 on
2026-12-23.

| figure at tt | ac bench | three-port | two-port |
|---|---|---|---|
| gain over the pad at 1 GHz | 16.35 dB | 16.35 dB | 16.36 dB |
| gain, 0.1 to 2.5 GHz, minimum | 15.13 dB | 15.16 dB | 15.10 dB |
| S11, 0.1 to 2.5 GHz, maximum | -17.61 dB | -17.58 dB | -18.59 dB |

The ac bench returns the mixer loads to the internal VSS, while a load put
back on a file can only return to board ground. That accounts for the small
differences of the three-port. The two-port reads S11 1 dB low at 2.5 GHz
because of its common-mode termination. At 1 GHz the two-port itself gives S11 of
-25.17 dB, Sds21 of 4.91 dB and Sdd22 of -13.11 dB.

## 5. Sign-off

`signoff` is the project's sign-off tool, and the project needs it. Two
configurations are run whole. `signoff/hokdec.toml` (kind models) runs every
bench at every corner on the merged extraction of the core and holds each
figure to the locked limits of `signoff/hokdec.limits.toml`.
`signoff/hokdec_core.toml` (kind analog) checks the drawn core for zero DRC
errors and an LVS match, and runs the ac, noise and supply benches on
signoff's own extraction, which simulates every finger, with the locked
gain row of `signoff/hokdec_core.limits.toml` and own rows for S11, NF, the
rail peak, the imbalance and the phase error. It also holds the core area
and plants the layout fault. The two extractions differ in how the kit's
model counts the fringe capacitance of fingers (`doc/extraction.rst`).

Only a last line of SIGNOFF PASS is signed off. Both configurations end in
SIGNOFF OPEN, because the project's own imbalance row is missed on each
extraction (1.84 dB and 2.27 dB at ss_hot_fastpass, against 0.5 dB). Both
rows stand in `signoff/pending` with their best figures and attempts, and
the list is printed at the end of every CI run. Two stretch rows are printed
and gate nothing: the median IIP2 over the mismatch samples, met with the
trim (+35.5 dBm), and the rail peak with 0.1 ohm bond wires, missed
(11.79 dB at ss_cold, against 10 dB).

The planted faults are listed in the table below. Each is a patch applied to
a copy, and the sign-off checks that its row catches it.

| fault | slip | caught by |
|---|---|---|
| `tests/faults/rl3_wide.patch` | RL3 entered 16 um wide in place of 8 um | `spec:gain` (models configuration) |
| `tests/faults/clag_small.patch` | CLAG drawn 7.25 um square in place of 14.5 um, which also moves the model's phase error | `spec:phase_error` (models configuration) |
| `tests/faults/miller_column_open.patch` | the last of the three Miller plate columns of each decap left unjoined to the amplifier output in the layout | `lvs` (core configuration) |

## 6. Layout

Each block is drawn by a short Magic Tcl script on the shared placement and
wiring procedures of `layout/draw.tcl`, and `layout/hokdec_core.tcl` places
the blocks and draws the buses. The devices, sizes, finger counts and nets
of the gain stages are read from the tables at the top of `layout/lna.tcl`,
and those of the decap from the tables at the top of `layout/decap.tcl`.
The scripts are listed in the table below, with their line counts before
the redraw (commit 1674038) and now (commit 51123ee, the third gain-stage
circuit with CC3, CDEG, the replica bias of M3's gate and the IIP2 trim in
the gain stages' cell, which leaves the core at 392.6 um by 348.5 um).

| script | draws | lines before | lines after |
|---|---|---|---|
| `layout/draw.tcl` | devices, rows, resistors, rings, capacitors, trunks, straps, ports | 609 | 676 |
| `layout/decap.tcl` | `decap` | 526 | 267 |
| `layout/lna.tcl` | the three gain stages and the IIP2 trim as one cell, `lna` | 460 | 539 |
| `layout/en_receiver.tcl` | `en_receiver` | 128 | 112 |
| `layout/hokdec_core.tcl` | `hokdec_core` | 331 | 320 |
| `layout/write_gds.tcl` | one block's GDS in a Magic batch run | 14 | 14 |
| total | | 2,068 | 1,928 |

M1, M2 and M3 are each split into two halves placed A B C C B A in one
substrate ring. Every half sits between two dummy fingers in its own
diffusion, with its sources on both ends, so the dummies' gate, drain and
source share one net. The halves keep the finger widths of the schematic
(5 um, 4.75 um and 7.5 um), which the input stage's replicas match, so the
three devices cannot share one diffusion (failure note "Wider input fingers
broke the replica"). M2 and M3 have like surroundings and both carry their
drain and source Metal2 on opposite halves of the fingers. The current
density of every rail and resistor and the IR drop on the quiet buses are
in `doc/current_density.rst`.

The IIP2 trim lies right of the stage loads, so that OUTP and OUTN reach it
on two Metal5 links of 36 um at different heights. Its coupling
capacitors and switches sit in one column beside the outputs' trunks, and
each bit's pair device is a single finger, which keeps the gate nets that
load the outputs through CQP and CQN short (failure note "IIP2 trim
loading the outputs once drawn").

The table below compares the redrawn core with the first one at tt on both
extractions. The merged figures come from `signoff sim signoff/hokdec.toml
ac --corner tt`, the per-finger ones from `signoff sim -D extracted=
signoff/hokdec_core.toml ac --corner tt`, run on the layout scripts of
commit 1674038 for the first core and of commit 5ffa78c for the redrawn
one, on 2026-12-23, with the configuration and benches of 1674038, which
took the balance against the board ground. The figures of the current core
on both extractions, against the internal VSS, are in `doc/extraction.rst`.

| figure at tt | first core, merged | redrawn, merged | first core, per finger | redrawn, per finger |
|---|---|---|---|---|
| gain, 0.1 to 2.5 GHz, minimum | 15.13 dB | 15.24 dB | 14.46 dB | 14.57 dB |
| S11, 0.1 to 2.5 GHz, maximum | -17.61 dB | -18.00 dB | -13.28 dB | -13.50 dB |
| amplitude imbalance, maximum | 0.16 dB | 0.20 dB | 0.85 dB | 0.80 dB |
| phase error, maximum | 16.93 deg | 17.12 deg | 23.15 deg | 23.42 deg |

The gap between the two extractions is 0.60 dB and 6.3 deg, against a
target of 0.2 dB and 2 deg, and is not met. It comes from the fringe
capacitance that the per-finger extraction gives every finger, and fewer
fingers need the replicas widened with the input devices.

## 7. Repository

The folders are listed in the table below.

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | `hokdec_core` and `hokdec` |
| `layout/` | Magic Tcl scripts of the core and its blocks, the EXTBlock step and the finger merge |
| `benches/` | ngspice benches and command benches, the package fixture, the start-up plan, the crossing corners, the linearity run and the Touchstone run |
| `hokdec/` | Python measurement package and the small-signal model (raw files, S-parameters, Touchstone files, imbalance, loop gain, start-up, netlist devices, linearity, model and its parameters, run values) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, model notes, design review, operating points, crossings, failure notes, plots and their generators |
