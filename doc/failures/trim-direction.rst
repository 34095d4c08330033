IIP2 trim moving the product across the residue
================================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from the model and iip2 benches on the schematic of
the second circuit at trim codes 0, 8 and 15 (``signoff sim
signoff/hokdec.toml iip2 --corner tt,ss_cold --samples 8 --schematic --at
trim=N``).

1. Failure
----------

The code that gives the smallest residue at tt raises the median model IIP2
of eight samples at ss_cold only from +25.7 to +28.0 dBm, against the
stretch row's +30 dBm.

2. Cause
--------

The plain trim units have no source network, so their product at OUTP lies
near 107 deg, while M3's product, filtered by RDEG with CDEG, and the
residue between the outputs lie near 150 deg. The code cancels only the
part of the residue along its own direction. The residue also moves between
27 C and -40 C by more than the code's range of 0.27 V/V^2 covers in
places.

A first trim of slices of M3, each with its own scaled RDEG and CDEG, turned
the product onto the right direction but moved it by 0.14 V/V^2 over the
whole code, with 135 um of added gate on G3, which left the model at tt with an
imbalance of -1.9 dB at 1 GHz and a phase error of 35 deg at 2.5 GHz.

3. Status
---------

The plain-and-degenerated trim was kept in the second circuit: the gain moves by 0.1 dB or less and
the imbalance by 0.2 dB or less over the code. A source network on the plain
units, scaled from RDEG and CDEG, would turn the trim onto the residue at
the cost of four small cap_cmim units.
