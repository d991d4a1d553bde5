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
.param vaj_nom = 0.42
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
* Supply and bench current are flat pwl sources, so the start-up deck can
* alter them into ramps.
vdd    vdd 0 pwl(0 {vdd} 1 {vdd})
vrefs  refs 0 pulse({vdd*(1-ref_run)} {vdd} 0 10n 10n {0.5/f_sig-10n} {1/f_sig})
rrefs  refs ref 1k
vg2    g2s 0 {vdd*floor(code/4)}
vg1    g1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg0    g0s 0 {vdd*(code-2*floor(code/2))}
rg2    g2s gain2 10k
rg1    g1s gain1 10k
rg0    g0s gain0 10k
vbws   bws 0 {vdd*bw_on}
rbws   bws bw 10k
vajs   vajs 0 {vaj_nom}
rvaj   vajs vaj 10k
iib    0 ibias pwl(0 10u 1 10u)
ribs   ibias 0 10meg

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
xdut   vdd 0 inp inn ref gain2 gain1 gain0 bw vaj ibias out vcm lia

* ----------------------------------------------------------------------------
* Output low-pass
* ----------------------------------------------------------------------------
.include lowpass.inc
