=====================================
Decap reference stopped by a VDD edge
=====================================

The failure was found on the extracted core of the drawn layout by the
start-up bench of 14acc48, and the fix was checked on the schematic of
091def1, both with ``signoff sim signoff/hokdec.toml startup --corner
tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold -j 2`` (with ``--schematic`` for the
fix) on 2026-12-23.

1. Failure
==========

With the supplies up and EN high, VDD was taken from its corner value to
0.5 V for 1 us with 10 ns edges. After the rising edge the reference of the
decap on VDD fell below a tenth of its settled current, and it stayed there
until its start-up device brought it back. The time at zero is given in the
table below. No other reference that the bench judges fell to zero (it
judges the references supplied from VDD only while VDD is up), and every
stage was back at its bias 1 us after the dip.

===================  ======================
Corner               Reference at zero (ns)
===================  ======================
tt                   158
ss_cold              201
ss_hot               315
ss_hot_fastpass      306
ff_cold              76
===================  ======================

2. Cause
========

The gate GP of MP follows the rail through the 10 pF of CINP and takes its DC
level from the diode node PB of the reference through RB (3 kohm). The 0.7 V
edge lifts GP by about 0.5 V, and the charge flows back through RB into PB,
where the reference can sink no more than its own 27 uA. PB is pulled up
towards VDDQ, MPD and MPM turn off, and the constant-gm loop falls into its
zero-current state. The falling edge pulls PB down instead, which only raises
the reference current for a while.

3. Fix
======

RB now ends on a node of its own, PM, held by a copy of the reference's PMOS
branch. MPB (a copy of MPD) is the diode, and MNB with RREFB (copies of MREFK
and RREF) sinks its current, with the gate of MNB on NB. Every terminal of
the copy sits at the voltage of its original, so PM rests at the level of PB
and MP still carries 200 times the branch current. MENPB pulls PM to VDDQ
with EN low. A rail edge now moves only PM, which MNB pulls back within about
0.5 us.

The lowest current of each decap reference during the dip, as a share of its
settled current, is given in the table below. Every stage is within 0.05 % of
its settled bias 1 us after the dip, and the start-up row reads 0 at every
corner.

===================  =================  =================
Corner               Reference, VDD     Reference, VSS
===================  =================  =================
tt                   75 %               75 %
ss_cold              68 %               71 %
ss_hot               78 %               80 %
ss_hot_fastpass      81 %               83 %
ff_cold              71 %               71 %
===================  =================  =================

The copy draws 27 uA more in each decap, and the power at tt rises from
23.69 to 23.74 mW on the schematic. With EN low, MNB leaks with its drain at
VDDQ, so the disabled current rises from 0.78 to 1.45 uA at tt and from
2.05 to 3.78 uA at ss_hot_fastpass (power bench on the schematic). Against
the schematic of 1674038, the rail peak moved by under 0.03 dB and the loop
phase margins by under 0.1 deg at every corner (supply and stability
benches on the schematic).
