* ============================================================================
* chain.inc  Sensor divider, pin drivers, lock-in chain and low-pass load
* ============================================================================
* Every deck sets these before including this file:
*   f_sig    signal and reference frequency (Hz)
*   exc_amp  excitation peak ahead of the divider (V)
*   ref_run  1 runs the reference, 0 holds it high
*   code     gain code D, 0 to 7
*   bw_on    1 wide preamplifier bandwidth, 0 narrow

* ----------------------------------------------------------------------------
* Sensor divider and excitation
* ----------------------------------------------------------------------------
.include divider.inc
vexc   exc  incm dc 0 ac 1 sin(0 {exc_amp} {f_sig})

* ----------------------------------------------------------------------------
* Pin drivers
* ----------------------------------------------------------------------------
.include pins.inc

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
xdut   vdd 0 inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm lia

* ----------------------------------------------------------------------------
* Output low-pass
* ----------------------------------------------------------------------------
.include lowpass.inc
