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
five corners, on the core of commit 5a36e26 (2026-12-23).

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner            Gain min    Gain min    S11 max     S11 max     Imbalance   Imbalance   Phase err.  Phase err.
                  merged      per finger  merged      per finger  merged      per finger  merged      per finger
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt                15.18 dB    14.52 dB    -17.99 dB   -13.50 dB   0.21 dB     0.77 dB     18.08 deg   24.24 deg
ss_cold           15.08 dB    14.33 dB    -17.14 dB   -13.08 dB   0.57 dB     0.39 dB     19.29 deg   25.52 deg
ss_hot            14.27 dB    13.56 dB    -15.74 dB   -12.40 dB   0.37 dB     0.55 dB     19.16 deg   25.47 deg
ss_hot_fastpass   14.11 dB    13.57 dB    -16.97 dB   -13.16 dB   0.84 dB     1.35 dB     16.78 deg   22.62 deg
ff_cold           15.97 dB    15.37 dB    -16.94 dB   -13.67 dB   0.41 dB     1.08 dB     17.08 deg   22.98 deg
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The gap between the two is up to 0.67 dB of imbalance (ff_cold) and 6.2 deg
of phase error (ss_cold), against a design target of 0.2 dB and 2 deg. Every
locked row holds on both, but the own imbalance row of each configuration
is missed at some corners and stands on the pending list. Fewer, wider
fingers in the input group did not shrink the gap (failure note "Wider
input fingers broke the replica").
