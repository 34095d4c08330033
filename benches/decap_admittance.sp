HOKDEC decap admittance: each decap alone against an ideal quiet supply
* ============================================================================
* decap_admittance.sp    Damping conductance of each decap at 400 MHz
* ============================================================================

* one decap on each rail, the substrate on VSS as in the core
vrail_v  rail_v  0  dc {vdd} ac 1
vrail_s  rail_s  0  dc 0 ac 1
vq       vddq_q  0  dc {vddq}
ven_q    en_q    0  dc {vdd}
xdec_v   rail_v vddq_q 0 0      en_q decap
xdec_s   rail_s vddq_q 0 rail_s en_q decap

.control
set num_threads=1
op
let decap_ma = -1000*i(vq)
print decap_ma

* A linear sweep keeps 400 MHz a point.
ac lin 101 300e6 500e6

* damping conductance, the real part of each port admittance
let g_vdd = -1000*real(i(vrail_v))
let g_vss = -1000*real(i(vrail_s))
meas ac g_decap_vdd_ms find g_vdd at=400e6
meas ac g_decap_vss_ms find g_vss at=400e6
.endc

.end
