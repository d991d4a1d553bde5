* ============================================================================
* lia.spice  Lock-in amplifier top cell, wiring only
* ============================================================================

.subckt lia vdd vss inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm

xbias  vdd vss ibias ib_pre ib_gm ib_tia vcm settle                 lia_bias
xpre   vdd vss inp inn pre_p pre_n vcm ib_pre bw                    lia_preamp
xhp    vdd vss pre_p pre_n gm_p gm_n vb vaj settle                  lia_highpass
xgm    vdd vss gm_p gm_n ref gain2 gain1 gain0 iout vb ib_gm        lia_transconductor
xtia   vdd vss iout out vcm ib_tia                                  lia_tia

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
cw_pre_p   pre_p  vss 20f
cw_pre_n   pre_n  vss 20f
cw_gm_p    gm_p   vss 10f
cw_gm_n    gm_n   vss 10f
cw_vb      vb     vss 20f
cw_iout    iout   vss 20f
cw_settle  settle vss 20f
cw_ib_pre  ib_pre vss 10f
cw_ib_gm   ib_gm  vss 10f
cw_ib_tia  ib_tia vss 10f

.ends lia
