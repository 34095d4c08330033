HOKDEC noise: noise figure over 0.2 to 2.5 GHz from .noise
* ============================================================================
* noise.sp    Noise figure at the differential output, with the package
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
op
let supply_ma = -1000*(i(vdd) + i(vddq))
print supply_ma

* The source resistor sits at 290 K, so F is the input-referred density
* over 4 k T0 Rs. A linear sweep holds both band edges as points.
noise v(outp,outn) vgen lin 47 200e6 2.5e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
print nf_max_db nf_min_db
set filetype=ascii
write noise.raw nf

* integrated output noise of every device, for the resistor shares
* A summary count keeps only the last point of the spectra, so it runs apart.
noise v(outp,outn) vgen lin 47 200e6 2.5e9 1000
print all
.endc

.end
