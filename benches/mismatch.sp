HOKDEC mismatch: gain and imbalance at 2 GHz, one sample a run
* ============================================================================
* mismatch.sp    Gain and output imbalance at 2 GHz with the package
* ============================================================================

.include ../spice/hokdec_core.spice
.include ../spice/hokdec.spice
.include fixture.spice

vgen     gen   0  dc 0 ac 1
vdd      vddo  0  dc {vdd}
vddq     vddqo 0  dc {vddq}
ven      en    0  dc {vdd}
xfix     gen en vddo 0 vddqo 0 pad outp outn hokdec_fixture

.control
set num_threads=1
set filetype=ascii
op
let supply_ma = -1000*(i(vdd) + i(vddq))
print supply_ma
ac lin 3 1.98e9 2.02e9
let pad  = v(pad)
let outp = v(outp)
let outn = v(outn)
let vss  = v(xfix.vss)
write mismatch.raw pad outp outn vss
.endc

.end
