HOKDEC supply: rail transfer from the outer supply pair
* ============================================================================
* supply.sp    Outer supply to inner rail and output transfer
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

* low-loss bond wires, 0.1 ohm each
vdd_c    vddo_c  0  dc {vdd} ac 1
vddq_c   vddqo_c 0  dc {vddq}
ven_c    en_c    0  dc {vdd}
xc       0 en_c vddo_c 0 vddqo_c 0 pad_c outp_c outn_c hokdec_fixture rbond=0.1

vdd_d    vddo_d  0  dc {vdd}
vss_d    vsso_d  0  dc 0 ac 1
vddq_d   vddqo_d 0  dc {vddq}
ven_d    en_d    0  dc {vdd}
xd       0 en_d vddo_d vsso_d vddqo_d 0 pad_d outp_d outn_d hokdec_fixture rbond=0.1

.control
set num_threads=1
op
let supply_ma = -1000*(i(vdd_a) + i(vddq_a))
print supply_ma

* rail peaks
ac dec 100 10e6 5e9
let rail_from_vdd = db(v(xa.vdd) - v(xa.vss))
let rail_from_vss = db(v(xb.vdd) - v(xb.vss))
let lowloss_from_vdd = db(v(xc.vdd) - v(xc.vss))
let lowloss_from_vss = db(v(xd.vdd) - v(xd.vss))
meas ac peak_vdd_db max rail_from_vdd from=10e6 to=5e9
meas ac peak_vss_db max rail_from_vss from=10e6 to=5e9
meas ac lowloss_vdd_db max lowloss_from_vdd from=10e6 to=5e9
meas ac lowloss_vss_db max lowloss_from_vss from=10e6 to=5e9
let peak_db = peak_vdd_db
if peak_vss_db > peak_db
  let peak_db = peak_vss_db
end
let peak_lowloss_db = lowloss_vdd_db
if lowloss_vss_db > peak_lowloss_db
  let peak_lowloss_db = lowloss_vss_db
end
print peak_db peak_lowloss_db
set filetype=ascii
write supply.raw rail_from_vdd rail_from_vss lowloss_from_vdd lowloss_from_vss

* differential output from outer VDD
* The same sweep serves, so that the operating point is solved once more
* only. Its grid passes 2.5 GHz 0.2 % short of it, far above the resonance
* where the figure peaks.
let output_from_vdd = db(v(outp_a) - v(outn_a))
meas ac output_vdd_db max output_from_vdd from=10e6 to=2.5e9
print output_vdd_db
.endc

.end
