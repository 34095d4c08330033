Two RC copies in the layout of the ac bench, on a linear sweep
* ============================================================================
* ac_band_grid.sp    Two RC copies swept with the band edges as points
* ============================================================================
* Each copy is a 50 ohm source, a 1 nF DC block and 100 ohm || cin at the
* pad, with outputs of 4 and -2 times V(pad) through RC low-pass sections.
* The package copy's reference node sits at a quarter of V(pad), so a
* reader that takes the balance against ground is caught.
* The pkg generator has an AC magnitude of 2 so that a reader which takes
* V(gen) as 1 is caught.

.subckt rc_copy gen port pad outp outn ref params: cin=1p taup=0.2n taun=0.1n kref=0
rsrc    gen   port  50
cblock  port  pad   1n
rin     pad   0     100
cpad    pad   0     {cin}
ep      sp    0     pad 0  4
rp      sp    outp  1k
cp      outp  0     {taup/1k}
en      sn    0     pad 0  -2
rn      sn    outn  1k
cn      outn  0     {taun/1k}
eref    ref   0     pad 0  {kref}
.ends rc_copy

vpkg    gen_p  0  dc 0 ac 2
xpkg    gen_p  port_p  pad_p  outp_p  outn_p  ref_p  rc_copy cin=1.5p taup=0.3n taun=0.1n kref=0.25

videal  gen_i  0  dc 0 ac 1
xideal  gen_i  port_i  pad_i  outp_i  outn_i  ref_i  rc_copy cin=1p taup=0.2n taun=0.1n

.control
set num_threads=1
set filetype=ascii
* 50 MHz steps hold 0.1, 0.2, 1, 1.5 and 2.5 GHz as points.
ac lin 60 50e6 3e9

let pkg_gen     = v(gen_p)
let pkg_port    = v(port_p)
let pkg_pad     = v(pad_p)
let pkg_outp    = v(outp_p)
let pkg_outn    = v(outn_p)
let pkg_vss     = v(ref_p)
let ideal_gen   = v(gen_i)
let ideal_port  = v(port_i)
let ideal_pad   = v(pad_i)
let ideal_outp  = v(outp_i)
let ideal_outn  = v(outn_i)
write ac_band_grid.raw frequency pkg_gen pkg_port pkg_pad pkg_outp pkg_outn pkg_vss ideal_gen ideal_port ideal_pad ideal_outp ideal_outn
.endc

.end
