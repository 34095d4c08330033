* a subcircuit that is never closed
.subckt hokdec_core rfin y vss
XM1 y rfin vss vss sg13_lv_nmos w=10u l=0.2u ng=1 m=1
