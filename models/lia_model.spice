* ============================================================================
* lia_model.spice  Lock-in amplifier top cell from block models
* ============================================================================
* The .model cards lia_bias_fit, lia_preamp_fit, lia_highpass_fit,
* lia_transconductor_fit and lia_tia_fit come from the model fit of the same
* corner.

.subckt lia_model vdd vss inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm

nbias  vdd vss ibias vcm                                  lia_bias_fit
npre   vdd vss inp inn pre_p pre_n bw                     lia_preamp_fit
nhp    vss pre_p pre_n gm_p gm_n vb vaj                   lia_highpass_fit
ngm    vdd vss gm_p gm_n ref gain2 gain1 gain0 iout vb    lia_transconductor_fit
ntia   vss iout out vcm                                   lia_tia_fit

.ends lia_model
