Drain and source of extracted fingers
=====================================

1. Failure
----------

On the first merged extraction the power and stability benches stopped with
"0 decap outputs with Miller capacitors to vss", and the op bench found no
diode-connected reference on VSSQ.

2. Cause
--------

Magic names the drain and source of each finger at random. The merge of
parallel fingers kept the source on the body net where it could, but once
every NMOS body sat on VSS, the amplifier NMOS of the decap on VSS (source
VSSQ, drain at its output) came out with its drain on VSSQ, and the benches
find devices by their source.

3. Fix
------

layout/merge_fingers.py takes the LVS schematic as a third argument and gives
each merged device the orientation of its schematic twin (same model, gate
and channel nets). Every bench runs on the merged netlist at all five
corners, and a test covers a device whose fingers mostly disagree with the
schematic.
