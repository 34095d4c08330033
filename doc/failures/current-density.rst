==========================================
Quiet buses and load paths over the limit
==========================================

1. Failure
==========

On the first drawn core the VDDQ and VSSQ buses ran on 4 um of Metal3 from
their pins to the first decap and carried both decaps' 10.97 mA at ff_cold,
2.74 mA/um against the 2 mA/um of Metal2 to Metal5 (SG13G2 Process
Specification, Section 2.15). Tabulating every DC path for the fix found
four more in the gain stages: the OUTN trunk and track at 3.52 mA/um, the
bars on both heads of RL2 at 5.47 mA/um, the Y trunk at 2.14 mA/um and the
load trunk VDD.5 at 2.18 mA/um.

2. Cause
========

The core and the gain stages were drawn with widths for capacitance and
routing, and the extraction holds capacitance only, so no check saw the DC
current. The stage currents leave the loads on signal nets (OUTN, OUTP, Y,
SRC), which were drawn as narrow as the signal tracks.

3. Fix
======

Both quiet buses are 10 um of Metal3 (1.10 mA/um), the OUTN trunk and track
3 um, the Y trunk 2 um, VDD.5 4 um, and every resistor 8 um wide or more
has 3 um bars on both heads. The worst path is now 1.64 mA/um. Every rail
and resistor is listed in the design note "Current density and IR drop",
which a change to the stage currents must bring up to date.
