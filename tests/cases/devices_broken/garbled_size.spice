* a width that is no number
.subckt hokdec_core rfin y vss
XM1 y rfin vss vss sg13_lv_nmos w=ten l=0.2u ng=1 m=1
.ends hokdec_core
