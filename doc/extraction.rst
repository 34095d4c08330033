===================================
HOKDEC extraction of the drawn core
===================================

1. Two netlists
===============

The drawn core is extracted once by signoff (``signoff extract``), with
capacitance only. Magic finds every finger of a device as a device of its
own, so that netlist holds 1,136 MOS fingers. ``make extracted`` merges the
parallel fingers of each device back into one device with ``ng`` fingers
(``layout/merge_fingers.py``), as the schematic and the kit's own LVS write
it. The two netlists carry the same wiring capacitance.

The netlists are used as follows.

=====================  ===============================  =====================================
Netlist                Configuration                    Why
=====================  ===============================  =====================================
Merged (``ng``)        ``signoff/hokdec.toml``          the transient benches stay within CI time
Per finger             ``signoff/hokdec_core.toml``     signoff's own extraction, as simulated
=====================  ===============================  =====================================

2. The kit's fringe convention
==============================

The kit's MOS model gives each device an outer fringe capacitance of
``cfrw = 2e-16/ng`` for the NMOS and ``1e-16/ng`` for the PMOS (the ngspice
parameter library of sg13_lv). A device with ``ng`` fingers therefore carries
the outer fringe of one finger, while the same fingers simulated one by one
carry it ``ng`` times. The merged netlist follows the kit's convention, so it
simulates less capacitance on every drain and gate of a many-finger device
than the per-finger netlist. The layout is the same in both, and only the
model's count of the fringe differs. The design must hold on both.

3. Figures on both netlists
===========================

The table below gives the ac bench on both netlists, with the balance taken
against the internal VSS. It comes from ``signoff sim signoff/hokdec.toml ac``
(merged) and ``signoff sim signoff/hokdec_core.toml ac`` (per finger) at the
five corners, within ``make signoff JOBS=8`` on the tree of commit 0eec352
(2026-12-23), the third gain-stage circuit.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner            Gain min    Gain min    S11 max     S11 max     Imbalance   Imbalance   Phase err.  Phase err.
                  merged      per finger  merged      per finger  merged      per finger  merged      per finger
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt                14.53 dB    13.71 dB    -18.37 dB   -13.94 dB   0.65 dB     1.35 dB     17.92 deg   24.91 deg
ss_cold           14.23 dB    13.33 dB    -16.82 dB   -13.38 dB   0.38 dB     0.85 dB     18.10 deg   25.38 deg
ss_hot            13.45 dB    12.58 dB    -15.38 dB   -12.61 dB   0.52 dB     0.97 dB     18.36 deg   25.77 deg
ss_hot_fastpass   13.55 dB    12.85 dB    -17.53 dB   -13.57 dB   1.46 dB     2.13 dB     18.69 deg   25.40 deg
ff_cold           15.48 dB    14.73 dB    -16.98 dB   -14.21 dB   0.95 dB     1.77 dB     17.71 deg   24.23 deg
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The gap between the two is up to 0.82 dB of imbalance (ff_cold) and 7.4 deg
of phase error (ss_hot), against a design target of 0.2 dB and 2 deg; on
the first circuit (core of 5a36e26) it was 0.67 dB and 6.2 deg. Every
locked row holds on both, but the own imbalance row of each configuration
is missed at some corners and stands on the pending list. Fewer, wider
fingers in the input group did not shrink the gap (failure note "Wider
input fingers broke the replica").
