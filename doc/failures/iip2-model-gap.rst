Two-tone IIP2 below the model in the second circuit
===================================================

This note records a failure met in the second gain-stage circuit, which
is kept in history at commit dd82d2c. The tree holds the third circuit,
which keeps that circuit's AC-coupled M3 and replica bias and has no
trim (failure note "IIP2 trim on X moving the product too little").

The figures below come from ``make linearity`` and the model bench on the
schematic of the second circuit at tt.

1. Failure
----------

The model gives IIP2 +33.4 dBm at tt with the products at OUTP and OUTN
within 0.1 dB, while the transient two-tone reads +18.3 dBm with the
product at OUTP 7.7 dB below that at OUTN, against the design target of
+20 dBm untrimmed.

2. Cause
--------

The second circuit sets IIP2 by cancelling the two outputs' products, so
any second-order term that the model leaves out counts against their small
difference. The model's device copies are stepped in vgs and vds only. A
scratch copy with M3's body tied to its source read +19.9 dBm and 6.5 dB,
so the body term of M3 is a small part. A scratch copy without the trim's
units and switches read +17.3 dBm and 9.6 dB against +25.6 dBm and 1.1 dB
from the model, so the trim is not the cause. The product at OUTP is
itself M3's term less those of M1 and MP1, so a modest error in either moves
it much. The nonlinear capacitances are not in the model either.

3. Status
---------

Open. The model needs copies stepped in vbs as well, and a check of each
device's product against a two-tone of that device alone, before it can
centre the cancellation. The
product at OUTP is the smaller in the two-tone, so less degeneration of M3
or a higher trim code moves the balance the right way. At code 15 the
two-tone reads +19.2 dBm with OUTP 4.9 dB below OUTN, so the code's range
covers only part of the gap.

4. Later
--------

Commit 7a42042 steps the model's device copies in vbs as well. On the
third circuit the body terms of M3 take a quarter off its square-law
product, and the model's ratio of the two outputs' products then agrees
with the two-tone within 2.2 dB at the five corners, against 4.4 to
6.7 dB without them (model notes, Section 6). Its IIP2 still reads up to
5.0 dB above the two-tone.
