* ============================================================================
* devices_extracted.spice    The same core flat and renumbered
* ============================================================================
* Every finger is a device of its own, in an order of its own, with wire
* capacitors and ties as an extraction writes them.

* hokdec_core, extracted by Magic
.subckt hokdec_core rfin outp outn vdd vss vddq vssq en
X0 xdecap_vss_out xdecap_vss_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X1 y rfin vss vss sg13_lv_nmos w=12.5u l=0.2u ng=1 pre_layout=0
X2 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X3 y xinput_gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0
X4 y rfin vss vss sg13_lv_nmos w=12.5u l=0.2u ng=1 pre_layout=0
X5 xdecap_vdd_out xdecap_vdd_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X6 y xinput_gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0
X7 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X8 y rfin vss vss sg13_lv_nmos w=12.5u l=0.2u ng=1 pre_layout=0
X9 y xinput_gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0
X10 xdecap_vdd_out xdecap_vdd_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X11 y rfin vss vss sg13_lv_nmos w=12.5u l=0.2u ng=1 pre_layout=0
X12 y xinput_gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0
X13 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X14 xdecap_vdd_out xdecap_vdd_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X15 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X16 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X17 xdecap_vdd_out xdecap_vdd_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X18 xdecap_vdd_out xdecap_vdd_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X20 xdecap_vss_out xdecap_vss_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X21 xdecap_vss_out xdecap_vss_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X22 xdecap_vss_out xdecap_vss_gn vssq vssq sg13_lv_nmos w=4u l=0.25u ng=1 pre_layout=0
X23 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X24 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X25 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X26 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X27 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X28 xdecap_vss_out xdecap_vss_gp vddq vddq sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0
X29 y en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
X30 y rfin vss rppd w=4u l=3.19u m=1 b=0
X31 rfin xinput_gp cap_cmim w=26u l=26u m=1
X32 xinput_vgn xinput_vgn vss vss sg13_lv_nmos w=5u l=0.2u ng=1 pre_layout=0
X33 xinput_vgd xinput_vgd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 pre_layout=0
X34 xinput_vgd xinput_gp vss rppd w=0.5u l=26.65u m=1 b=0
X35 xinput_vgd xinput_vgn vss vss sg13_lv_nmos w=5u l=0.2u ng=1 pre_layout=0
X36 xinput_vgp xinput_vgn xinput_nt vss sg13_lv_nmos w=10u l=0.5u ng=2 pre_layout=0
X37 xinput_vgn xinput_vgp vdd vdd sg13_lv_pmos w=12u l=0.2u ng=3 pre_layout=0
X38 vdd xinput_vgp xinput_vgn vdd sg13_lv_pmos w=12u l=0.2u ng=3 pre_layout=0
X39 xinput_vz xinput_vgp vss rppd w=2u l=7.7u m=1 b=0
X36 xdecap_vdd_out en vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
X37 xdecap_vdd_out xdecap_vdd_gn vssq rppd w=0.5u l=38.65u m=1 b=0
X38 xdecap_vdd_gn vdd cap_cmim w=27u l=27u m=1
X39 xdecap_vdd_gp vdd cap_cmim w=27u l=27u m=1
X40 xdecap_vdd_out vdd cap_cmim w=27u l=27u m=1
X41 xdecap_vdd_out vdd cap_cmim w=27u l=27u m=1
X42 vdd xdecap_vdd_out cap_cmim w=27u l=27u m=1
X43 xdecap_vdd_nb xdecap_vdd_nb vssq vssq sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0
X44 xdecap_vdd_nb xdecap_vdd_nb vssq vssq sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0
X45 xdecap_vdd_gp xdecap_vdd_nb vssq vssq sg13_lv_nmos w=4u l=0.5u ng=1 pre_layout=0
X46 xdecap_vdd_gp xdecap_vdd_nb vssq vssq sg13_lv_nmos w=4u l=0.5u ng=1 pre_layout=0
X47 xdecap_vss_out en vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
X48 xdecap_vss_out xdecap_vss_gn vssq rppd w=0.5u l=38.65u m=1 b=0
X49 xdecap_vss_gn vss cap_cmim w=27u l=27u m=1
X50 xdecap_vss_gp vss cap_cmim w=27u l=27u m=1
X51 xdecap_vss_out vss cap_cmim w=27u l=27u m=1
X52 vss xdecap_vss_out cap_cmim w=27u l=27u m=1
X53 xdecap_vss_out vss cap_cmim w=27u l=27u m=1
X54 xdecap_vss_nb xdecap_vss_nb vssq vssq sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0
X55 xdecap_vss_nb xdecap_vss_nb vssq vssq sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0
X56 xdecap_vss_gp xdecap_vss_nb vssq vssq sg13_lv_nmos w=4u l=0.5u ng=1 pre_layout=0
X57 xdecap_vss_gp xdecap_vss_nb vssq vssq sg13_lv_nmos w=4u l=0.5u ng=1 pre_layout=0
X58 outp y vss vss sg13_lv_nmos w=10u l=0.2u ng=1 pre_layout=0
X59 outn rfin vss vss sg13_lv_nmos w=10u l=0.2u ng=1 pre_layout=0
X60 vdd outn vss rppd w=10u l=2.73u m=1 b=0
X61 outp y vss vss sg13_lv_nmos w=10u l=0.2u ng=1 pre_layout=0
X62 vdd outp vss rppd w=10u l=2.73u m=1 b=0
X63 outn rfin vss vss sg13_lv_nmos w=10u l=0.2u ng=1 pre_layout=0
Cw0 rfin vss 38.2f
Cw1 y vss 19.5f
Cw2 xdecap_vdd_out vdd 3.1f
Rfloat0 xinput_stub 0 1e15
.ends hokdec_core
