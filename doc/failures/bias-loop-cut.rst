Bias loop cut at one input of its OTA
=====================================

1. Failure
----------

The first bias-loop probe of the stability bench, at the gate of the OTA
input on NB, read a loop gain of 37 dB with a phase of 170 deg at 1 MHz at
ff_cold_slowpass, and a phase margin of -59 deg.

2. Cause
--------

The replica reference holds two loops through its OTA. The outer one, from
VGP through MPB to NB, is negative. The inner one, from VGP through MPA to
VGN and into the OTA's other input, is positive, and its gain exceeds one.
A probe on one OTA input leaves the inner loop closed, so it measures no
loop of the circuit.

3. Fix
------

The probe cuts VGP, the OTA output, which every path of the bias loop
passes: the OTA drains stay on the driver side, and every gate and resistor
that VGP drives moves to the probe. The margins read 62 to 118 deg over the
corners and crossings.
