* a block whose subcircuit is missing
.subckt hokdec_core rail vddq vssq en
xdecap_vdd rail vddq vssq en decap
.ends hokdec_core
