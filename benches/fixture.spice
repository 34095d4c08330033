* ============================================================================
* fixture.spice    Package, RF source and mixer loads around HOKDEC
* ============================================================================
* Board ground is node 0. The outer rails vddo, vsso, vddqo and vssqo are
* driven by the bench. lbond and rbond give the ideal-rail copy of the ac bench.

* IIP2 trim code, 8 untrimmed
.param trim=8

* the code's bits as levels of the inner rails
.subckt hokdec_trim vdd vss trim0 trim1 trim2 trim3
etrim0   trim0  vss    vdd vss {floor(trim/1) - 2*floor(trim/2)}
etrim1   trim1  vss    vdd vss {floor(trim/2) - 2*floor(trim/4)}
etrim2   trim2  vss    vdd vss {floor(trim/4) - 2*floor(trim/8)}
etrim3   trim3  vss    vdd vss {floor(trim/8) - 2*floor(trim/16)}
.ends hokdec_trim

* bond wires of the four rails, outer pins first
.subckt hokdec_bonds vddo vsso vddqo vssqo vdd vss vddq vssq
+ params: lbond=0.4n rbond=0.2
lb_vdd   vddo   vdd_b   {lbond}
rb_vdd   vdd_b  vdd     {rbond}
lb_vss   vsso   vss_b   {lbond}
rb_vss   vss_b  vss     {rbond}
lb_vddq  vddqo  vddq_b  {lbond}
rb_vddq  vddq_b vddq    {rbond}
lb_vssq  vssqo  vssq_b  {lbond}
rb_vssq  vssq_b vssq    {rbond}
.ends hokdec_bonds

.subckt hokdec_fixture gen en vddo vsso vddqo vssqo pad outp outn
+ params: lbond=0.4n rbond=0.2

* package
xbond    vddo vsso vddqo vssqo vdd vss vddq vssq hokdec_bonds lbond={lbond} rbond={rbond}

* 50 ohm source and board DC block
* The source resistor is held at 290 K for the noise figure.
rsrc     gen    src     50 temp=16.85
cblock   src    pad     1n

* device under test
xtrim    vdd vss trim0 trim1 trim2 trim3 hokdec_trim
xdut     pad outp outn vdd vss vddq vssq en trim0 trim1 trim2 trim3 hokdec

* mixer inputs
cl_p     outp   vss     150f
cl_n     outn   vss     150f

.ends hokdec_fixture
