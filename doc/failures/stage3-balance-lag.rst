Phase error against band imbalance in the second circuit
========================================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from the ac and mismatch benches on the schematic of
the second circuit (``signoff sim signoff/hokdec.toml ac --corner
tt,ss_cold,ss_hot,ss_hot_fastpass,ff_cold --schematic``).

1. Failure
----------

The phase error stays between 17.5 and 18.8 deg at 2.5 GHz over the five
corners, against a design target of 5 deg, and the amplitude imbalance over
the band reaches 1.57 dB at ss_hot_fastpass and 0.72 dB at ff_cold, against
the own row's 0.5 dB.

2. Cause
--------

OUTP carries the Y pole and the lead of RDEG with CDEG, OUTN only its output
pole and CLAG. A larger CLAG adds lag and also takes amplitude from OUTN at
the top of the band. With CLAG at 18.2 um the phase error fell to 10.5 to
12.5 deg, but the imbalance at 2 GHz rose to +1.07 dB at ss_cold, where the
mismatch yield row allows 1 dB. At 17.3 um it was 12.4 to 14.2 deg and
+0.83 dB at 2 GHz at ss_cold. A larger CDEG lifts OUTP at the top of the
band in the same way. At ss_hot_fastpass MP1 keeps about 0.48 V, so A1
falls by 0.86 dB against ss_hot, as in the first circuit, and M3's gain
falls by about 0.3 dB more, because 1/gm3 in RDEG + 1/gm3 does not scale
with the resistors.

3. Status
---------

CLAG is kept at 14.85 um, where the mismatch yield at ss_cold holds 40 of
40 and the run at ss_cold and 1.32 V 38 of 40. The phase error row (21.2 deg)
holds and the imbalance row stays on the pending list. Less phase error
needs a higher Y pole (a narrower M3 at a higher current density, or less
trim gate area on G3) or an OUTN path with the same poles as OUTP, and the
imbalance at ss_hot_fastpass needs headroom for MP1.
