Two grounds on one substrate
============================

1. Failure
----------

The decap tied the body of every NMOS and its substrate taps to VSSQ, and
the EN receiver's level shifter did the same, while the gain stages tied
theirs to VSS. In one drawn core all those taps land on the same p-type
substrate, so the extraction joins VSS and VSSQ and LVS cannot match.

2. Fix
------

VSS is the substrate of the whole core. The decap has a VSS port (RAIL VDDQ
VSSQ VSS EN) that carries every NMOS body, its rppd bodies and its taps,
while the NMOS sources stay on VSSQ. The receiver's NMOS on VSSQ have their
bodies on VSS too. On the schematic the supply peak at ss_cold moved from
8.765 dB to 8.745 dB, the decap loop margins from 139.9 to 136.0 deg, and
the damping conductance of the decap on VSS rose from 129.5 mS to 143.9 mS
at 400 MHz (``make decap-admittance``), because that decap's body now
follows its own rail. Two enable devices of the decap (MEN1N, MEN2N) grew
from 0.5 um to 1.5 um wide, since at 0.5 um their source could not be kept
apart from the guard ring.
