* ============================================================================
* hokdec_core.spice    HOKDEC core, six blocks and wire loads
* ============================================================================

.subckt hokdec_core rfin outp outn vdd vss vddq vssq en trim0 trim1 trim2 trim3

* enable receiver
xenable    en   env  enq  vdd vss vddq vssq en_receiver

* signal path
xinput     rfin y    vdd vss env lna_input
xstage2    rfin outn vdd vss env lna_stage2
xstage3    y    outp vdd vss env outn trim0 trim1 trim2 trim3 lna_stage3

* active decaps, one on each rail
xdecap_vdd vdd vddq vssq vss enq decap
xdecap_vss vss vddq vssq vss enq decap

* estimated wire loads
* Routing to the pad and common-centroid group on X, short hops elsewhere.
cw_x       rfin vss  40f
cw_y       y    vss  20f
cw_outp    outp vss  25f
cw_outn    outn vss  25f
cw_en      en   vss  10f
cw_env     env  vss  10f
cw_enq     enq  vssq 10f

.ends hokdec_core
