* a kit transistor with three nodes
.subckt hokdec_core rfin y vss
XM1 y rfin vss sg13_lv_nmos w=10u l=0.2u ng=1 m=1
.ends hokdec_core
