* a subcircuit opened inside another
.subckt hokdec_core rfin y vss
.subckt inner a b
.ends inner
.ends hokdec_core
