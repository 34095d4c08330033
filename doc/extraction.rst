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
five corners, within ``make signoff JOBS=8`` on the tree of commit 51123ee
(2026-12-24), the third gain-stage circuit with the IIP2 trim drawn.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner            Gain min    Gain min    S11 max     S11 max     Imbalance   Imbalance   Phase err.  Phase err.
                  merged      per finger  merged      per finger  merged      per finger  merged      per finger
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt                14.15 dB    13.34 dB    -18.56 dB   -14.13 dB   1.09 dB     1.51 dB     18.74 deg   25.63 deg
ss_cold           13.85 dB    12.96 dB    -16.83 dB   -13.49 dB   0.81 dB     1.20 dB     19.20 deg   26.32 deg
ss_hot            13.04 dB    12.17 dB    -15.37 dB   -12.68 dB   0.91 dB     1.30 dB     19.61 deg   26.86 deg
ss_hot_fastpass   13.17 dB    12.47 dB    -17.76 dB   -13.76 dB   1.84 dB     2.27 dB     19.55 deg   26.17 deg
ff_cold           15.14 dB    14.40 dB    -17.01 dB   -14.48 dB   1.42 dB     1.88 dB     18.19 deg   24.63 deg
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The gap between the two is up to 0.47 dB of imbalance (ff_cold) and 7.3 deg
of phase error (ss_hot), against a design target of 0.2 dB and 2 deg; on
the first circuit (core of 5a36e26) it was 0.67 dB and 6.2 deg. Every
locked row of the models configuration holds on the merged netlist, and
the locked gain row of the core configuration on the per-finger one. The
per-finger netlist is run for the ac, noise and supply benches only: the
locked gain row, and the own rows of S11, NF, the rail peak, the imbalance
and the phase error, and of gain, S11 and NF at trim codes 0 and 15. On the
per-finger netlist the mismatch yield row fails at ss_cold on the imbalance
at 2 GHz, and the own mismatch row at tt fails there as well; neither runs
in that configuration. The own imbalance row of each configuration is
missed at some corners and stands on the pending list. Fewer, wider fingers
in the input group did not shrink the gap (failure note "Wider input
fingers broke the replica").
