HOKDEC supply: rail transfer from the outer supply pair
* ============================================================================
* supply.sp    Outer supply to inner rail transfer through the package
* ============================================================================

.include ../spice/hokdec_core.spice
.include ../spice/hokdec.spice
.include fixture.spice

* outer VDD driven
vdd_a    vddo_a  0  dc {vdd} ac 1
vddq_a   vddqo_a 0  dc {vddq}
ven_a    en_a    0  dc {vdd}
xa       0 en_a vddo_a 0 vddqo_a 0 pad_a outp_a outn_a hokdec_fixture

* outer VSS driven
vdd_b    vddo_b  0  dc {vdd}
vss_b    vsso_b  0  dc 0 ac 1
vddq_b   vddqo_b 0  dc {vddq}
ven_b    en_b    0  dc {vdd}
xb       0 en_b vddo_b vsso_b vddqo_b 0 pad_b outp_b outn_b hokdec_fixture

.control
set num_threads=1
op
let supply_ma = -1000*(i(vdd_a) + i(vddq_a))
print supply_ma

ac dec 100 10e6 5e9
let rail_from_vdd = db(v(xa.vdd) - v(xa.vss))
let rail_from_vss = db(v(xb.vdd) - v(xb.vss))
meas ac peak_vdd_db max rail_from_vdd from=10e6 to=5e9
meas ac peak_vss_db max rail_from_vss from=10e6 to=5e9
let peak_db = peak_vdd_db
if peak_vss_db > peak_db
  let peak_db = peak_vss_db
end
print peak_db
set filetype=ascii
write supply.raw rail_from_vdd rail_from_vss
.endc

.end
