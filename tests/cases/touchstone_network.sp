Resistive three-port driven at each port in turn
* ============================================================================
* touchstone_network.sp    Resistive balun stand-in for the touchstone bench
* ============================================================================
* RFIN is 100 ohm to ground. OUTP is 4 V(rfin) behind 200 ohm and OUTN is
* -2 V(rfin) behind 100 ohm, so Z = [100 0 0; 400 200 0; -200 0 100] ohm at
* every frequency. Copy k takes 1 A into port k, as in the bench.

.subckt balun rfin outp outn
rin   rfin  0     100
ep    sp    0     rfin 0  4
rp    sp    outp  200
en    sn    0     rfin 0  -2
rn    sn    outn  100
.ends balun

x1    rfin1 outp1 outn1 balun
x2    rfin2 outp2 outn2 balun
x3    rfin3 outp3 outn3 balun
i1    0 rfin1 dc 0 ac 1
i2    0 outp2 dc 0 ac 1
i3    0 outn3 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii

* band edges and 1 GHz are points
ac lin 25 0.1e9 2.5e9
let z_rfin_rfin = v(rfin1)
let z_outp_rfin = v(outp1)
let z_outn_rfin = v(outn1)
let z_rfin_outp = v(rfin2)
let z_outp_outp = v(outp2)
let z_outn_outp = v(outn2)
let z_rfin_outn = v(rfin3)
let z_outp_outn = v(outp3)
let z_outn_outn = v(outn3)
write touchstone_network.raw frequency z_rfin_rfin z_outp_rfin z_outn_rfin z_rfin_outp z_outp_outp z_outn_outp z_rfin_outn z_outp_outn z_outn_outn
.endc

.end
