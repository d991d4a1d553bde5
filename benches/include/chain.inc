* ============================================================================
* chain.inc  Sensor divider, pin drivers, lock-in chain and low-pass load
* ============================================================================
* Every deck sets these before including this file:
*   f_sig    signal and reference frequency (Hz)
*   exc_amp  excitation peak ahead of the divider (V)
*   ref_run  1 runs the reference, 0 holds it high
*   code     gain code D, 0 to 7
*   bw_on    1 wide preamplifier bandwidth, 0 narrow

.param vin_cm  = 0.2
.param r_ref   = 1k
.param r_sens  = 1k

* ----------------------------------------------------------------------------
* Sensor divider
* ----------------------------------------------------------------------------
* The sensor returns to the input common-mode bias and inn sees the divider's
* own source resistance, so both pins carry the same source impedance.
vincm  incm 0 dc {vin_cm}
vexc   exc  incm dc 0 ac 1 sin(0 {exc_amp} {f_sig})
rref   exc  inp  {r_ref}                      noisy=0
rsens  inp  incm {r_sens}                     noisy=0
rinn   inn  incm {r_ref*r_sens/(r_ref+r_sens)} noisy=0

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
