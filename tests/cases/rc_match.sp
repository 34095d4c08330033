RC network with known S11, gain and imbalance
* ============================================================================
* rc_match.sp    Parallel RC port and unequal RC output pair
* ============================================================================
* At 1 GHz the port sees 100 ohm || 1 pF, so S11 = -8.2838 dB. The outputs
* are 4 and -2 times V(port) through 0.2 ns and 0.1 ns low-pass sections,
* which gives 12.3124 dB of gain, +3.3509 dB of imbalance and -19.3462 deg
* of phase error.

vgen  gen   0     dc 1 ac 1
rsrc  gen   port  50
rin   port  0     100
cin   port  0     1p

* output pair
ep    sp    0     port 0  4
rp    sp    outp  1k
cp    outp  0     0.2p
en    sn    0     port 0  -2
rn    sn    outn  1k
cn    outn  0     0.1p

* reference of the outputs, at ground
vref  ref   0     dc 0

.control
set num_threads=1

* operating point ahead of the sweep
op
set filetype=ascii
write rc_match.raw v(gen) v(port) v(outp) i(vgen)
set filetype=binary
write rc_match_binary.raw v(gen) v(port) v(outp) i(vgen)

ac dec 20 1e8 1e10
let pad = v(port)
let vss = v(ref)
set appendwrite
set filetype=ascii
write rc_match.raw frequency v(gen) v(port) pad outp outn vss
set filetype=binary
write rc_match_binary.raw frequency v(gen) v(port) pad outp outn vss
.endc

.end
