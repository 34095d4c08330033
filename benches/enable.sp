HOKDEC enable: EN thresholds from slow ramps with the supplies up
* ============================================================================
* enable.sp    EN input thresholds and hysteresis of the receiver
* ============================================================================

.include ../spice/hokdec_core.spice
.include ../spice/hokdec.spice
.include fixture.spice

* supplies up in 2 us with EN low, then EN up and down in 50 us each
vdd      vddo  0  pwl(0 0 2u {vdd})
vddq     vddqo 0  pwl(0 0 2u {vddq})
ven      en    0  pwl(0 0 10u 0 60u {vdd} 70u {vdd} 120u 0)
xfix     0 en vddo 0 vddqo 0 pad outp outn hokdec_fixture

.save v(en) v(xfix.vdd) v(xfix.vss) v(xfix.xdut.xcore.env)

.control
set num_threads=1
* A step of 20 ns at most keeps the solver through the moment at which
* the whole IP switches on, where longer steps stalled at the bond wires.
tran 0.02u 120u 0 0.02u

let en_v  = v(en) - v(xfix.vss)
* receiver output against half its own supply
let env_over = v(xfix.xdut.xcore.env) - (v(xfix.vdd) + v(xfix.vss)) / 2
meas tran vih_v find en_v when env_over=0 rise=1 from=5u
meas tran vil_v find en_v when env_over=0 fall=1 from=5u
let hysteresis_v = vih_v - vil_v
print vih_v vil_v hysteresis_v
.endc

.end
