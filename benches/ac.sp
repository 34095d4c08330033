HOKDEC ac: gain, S11 and package loss over the band
* ============================================================================
* ac.sp    Gain, S11 and package loss, with package and ideal rails
* ============================================================================

.include ../spice/hokdec_core.spice
.include ../spice/hokdec.spice
.include fixture.spice

* with the package
vgen_p   gen_p   0  dc 0 ac 1
vdd_p    vddo_p  0  dc {vdd}
vddq_p   vddqo_p 0  dc {vddq}
ven_p    en_p    0  dc {vdd}
xpkg     gen_p en_p vddo_p 0 vddqo_p 0 pad_p outp_p outn_p hokdec_fixture

* ideal rails
* A femtohenry and a micro-ohm stand for a bond wire of zero length.
vgen_i   gen_i   0  dc 0 ac 1
vdd_i    vddo_i  0  dc {vdd}
vddq_i   vddqo_i 0  dc {vddq}
ven_i    en_i    0  dc {vdd}
xideal   gen_i en_i vddo_i 0 vddqo_i 0 pad_i outp_i outn_i hokdec_fixture lbond=1f rbond=1u

.control
set num_threads=1
set filetype=ascii

* bias check
op
let supply_ma = -1000*(i(vdd_p) + i(vddq_p))
print supply_ma

* A linear sweep holds both band edges and 1 GHz as points.
ac lin 97 100e6 2.5e9
let pkg_gen   = v(gen_p)
let pkg_port  = v(xpkg.src)
let pkg_pad   = v(pad_p)
let pkg_outp  = v(outp_p)
let pkg_outn  = v(outn_p)
* The mixer's inputs return to the internal VSS, so the balance is taken
* against it.
let pkg_vss   = v(xpkg.vss)
let ideal_gen  = v(gen_i)
let ideal_port = v(xideal.src)
let ideal_pad  = v(pad_i)
let ideal_outp = v(outp_i)
let ideal_outn = v(outn_i)
write ac.raw pkg_gen pkg_port pkg_pad pkg_outp pkg_outn pkg_vss ideal_gen ideal_port ideal_pad ideal_outp ideal_outn
.endc

.end
