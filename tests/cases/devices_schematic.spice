* ============================================================================
* devices_schematic.spice    Small core with leaf blocks, as the schematic
* ============================================================================
* An input block on x and y, two output stages, and one decap on each rail
* whose Miller capacitor is three equal units. The input block's bias OTA
* drives VGP.

.subckt front X Y VDD VSS EN params: wu=10u
XM1 Y X VSS VSS sg13_lv_nmos w={2*wu} l=0.2u ng=4 m=1
XMP1 Y GP VDD VDD sg13_lv_pmos
+ w=16u l=0.13u ng=4 m=1
XMBOOST Y EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRF Y X VSS rppd w=4e-6 l=3.19e-6 m=1 b=0
XCC X GP cap_cmim w=26e-6 l=26e-6 m=1
XMREF VGN VGN VSS VSS sg13_lv_nmos w=5u l=0.2u ng=1 m=1  ; reference
XMPD VGD VGD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XRB VGD GP VSS rppd w=0.5e-6 l=26.65e-6 m=1 b=0
XMNM VGD VGN VSS VSS sg13_lv_nmos w=5u l=0.2u ng=1 m=1
XMOB VGP VGN NT VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMPA VGN VGP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 m=1
XRZ VGP VZ VSS rppd w=2e-6 l=7.7e-6 m=1 b=0
.ends front

.subckt damper RAIL VDDQ VSSQ EN
XMP out gp VDDQ VDDQ sg13_lv_pmos w=30u l=0.18u ng=6 m=1
XMN out gn VSSQ VSSQ sg13_lv_nmos w=16u l=0.25u ng=4 m=1
XMOFF out EN VSSQ VSSQ sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRFB out gn VSSQ rppd w=5e-07 l=3.865e-05 m=1 b=0
XCINN gn RAIL cap_cmim w=27u l=27u m=1
XCINP gp RAIL cap_cmim w=27u l=27u m=1
XCM1 out RAIL cap_cmim w=27u l=27u m=1
XCM2 out RAIL cap_cmim w=27u l=27u m=1
XCM3 RAIL out cap_cmim w=27u l=27u m=1
XMREF nb nb VSSQ VSSQ sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMREFK gp nb VSSQ VSSQ sg13_lv_nmos w=8u l=0.5u ng=2 m=1
.ends damper

.subckt gain IN OUT VDD VSS
XM OUT IN VSS VSS sg13_lv_nmos w=20u l=0.2u ng=2 m=1
XRL VDD OUT VSS rppd w=10e-6 l=2.73e-6 m=1 b=0
.ends gain

.subckt hokdec_core rfin outp outn vdd vss vddq vssq en
xinput     rfin y    vdd vss en front wu=25u
xstage2    rfin outn vdd vss gain
xstage3    y    outp vdd vss gain
xdecap_vdd vdd vddq vssq en damper
xdecap_vss vss vddq vssq en damper
cw_y       y    vss  20f
.ends hokdec_core
