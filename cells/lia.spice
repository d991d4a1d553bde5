* ============================================================================
* lia.spice  Lock-in amplifier top cell, wiring and loop probes
* ============================================================================

.subckt lia vdd vss inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm

xbias  vdd vss ibias ib_pre ib_gm ib_tia vcm cm_ref pre_p pre_n settle  lia_bias
xpre   vdd vss inp inn pre_p pre_n cm_ref ib_pre bw
+      cms_p cms_n g2_p g2_n fold_p fold_n bg_p bg_n                 lia_preamp
xhp    vdd vss pre_p pre_n gm_p gm_n vb vaj settle                  lia_highpass
xgm    vdd vss gm_p gm_n ref gain2 gain1 gain0 iout vb ib_gm
+      gm_ga gm_xa gm_gb gm_xb gm_vtune gm_oout                     lia_transconductor
xtia   vdd vss iout out vcm ib_tia tia_fb                           lia_tia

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
cw_cm_ref  cm_ref vss 20f
cw_cms_p   cms_p  vss 5f
cw_cms_n   cms_n  vss 5f
cw_g2_p    g2_p   vss 5f
cw_g2_n    g2_n   vss 5f
cw_fold_p  fold_p vss 5f
cw_fold_n  fold_n vss 5f
cw_bg_p    bg_p   vss 5f
cw_bg_n    bg_n   vss 5f

* ----------------------------------------------------------------------------
* Preamplifier loops, closed through zero-valued probes
* ----------------------------------------------------------------------------
* Each vprobe runs from the driving node to the sensing port and each iprobe
* pulls current out of the driving node. Only stability_preamp gives them an
* AC value.
vprobe_cmp   pre_p  cms_p  dc 0 ac 0
vprobe_cmn   pre_n  cms_n  dc 0 ac 0
iprobe_cmp   pre_p  vss    dc 0 ac 0
iprobe_cmn   pre_n  vss    dc 0 ac 0
vprobe_gm2p  pre_p  g2_p   dc 0 ac 0
vprobe_gm2n  pre_n  g2_n   dc 0 ac 0
iprobe_gm2p  pre_p  vss    dc 0 ac 0
iprobe_gm2n  pre_n  vss    dc 0 ac 0
vprobe_casp  fold_p bg_p   dc 0 ac 0
vprobe_casn  fold_n bg_n   dc 0 ac 0
iprobe_casp  fold_p vss    dc 0 ac 0
iprobe_casn  fold_n vss    dc 0 ac 0

* ----------------------------------------------------------------------------
* Transconductor and tia loops, closed through zero-valued probes
* ----------------------------------------------------------------------------
vprobe_followera gm_ga    gm_xa   dc 0 ac 0
iprobe_followera gm_xa    vss     dc 0 ac 0
vprobe_followerb gm_gb    gm_xb   dc 0 ac 0
iprobe_followerb gm_xb    vss     dc 0 ac 0
vprobe_tuning    gm_vtune gm_oout dc 0 ac 0
iprobe_tuning    gm_oout  vss     dc 0 ac 0
vprobe_tia       tia_fb   out     dc 0 ac 0
iprobe_tia       out      vss     dc 0 ac 0

.ends lia
