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
five corners, on the core of commit b98d212 (2026-12-23).

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner            Gain min    Gain min    S11 max     S11 max     Imbalance   Imbalance   Phase err.  Phase err.
                  merged      per finger  merged      per finger  merged      per finger  merged      per finger
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt                15.13 dB    14.46 dB    -17.61 dB   -13.28 dB   0.20 dB     0.70 dB     18.16 deg   24.25 deg
ss_cold           15.01 dB    14.26 dB    -16.70 dB   -12.83 dB   0.66 dB     0.31 dB     19.34 deg   25.49 deg
ss_hot            14.21 dB    13.49 dB    -15.36 dB   -12.17 dB   0.45 dB     0.47 dB     19.24 deg   25.47 deg
ss_hot_fastpass   14.07 dB    13.52 dB    -16.68 dB   -12.97 dB   0.70 dB     1.27 dB     16.89 deg   22.70 deg
ff_cold           15.93 dB    15.32 dB    -16.95 dB   -13.51 dB   0.28 dB     1.00 dB     17.14 deg   23.00 deg
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The gap between the two is up to 0.72 dB of imbalance (ff_cold) and 6.3 deg
of phase error (ss_cold) on this core. Every locked row holds on both, but
the own imbalance row of the per-finger configuration is missed at tt,
ss_hot_fastpass and ff_cold and stands on the pending list.
