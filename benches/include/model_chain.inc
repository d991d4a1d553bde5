* ============================================================================
* model_chain.inc  Sensor divider, pin drivers and model chain with its load
* ============================================================================
* As chain.inc, with lia_model in place of lia and a second tone in series
* with the excitation. Every deck sets f_sig, exc_amp, tone_amp, tone_f,
* ref_run, code and bw_on.

* ----------------------------------------------------------------------------
* Sensor divider, excitation and tone
* ----------------------------------------------------------------------------
.include divider.inc
vtone  tone incm dc 0 sin(0 {tone_amp} {tone_f})
vexc   exc  tone dc 0 ac 1 sin(0 {exc_amp} {f_sig})

* ----------------------------------------------------------------------------
* Pin drivers
* ----------------------------------------------------------------------------
.include pins.inc

* ----------------------------------------------------------------------------
* Model chain and output low-pass
* ----------------------------------------------------------------------------
xdut   vdd 0 inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm lia_model
.include lowpass.inc
