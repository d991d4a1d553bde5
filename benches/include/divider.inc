* ============================================================================
* divider.inc  Sensor divider between the excitation node exc and the pins
* ============================================================================
* The sensor returns to the input common-mode bias and inn sees the divider's
* own source resistance, so both pins carry the same source impedance. The
* including file drives exc against incm.

.param vin_cm  = 0.2
.param r_ref   = 1k
.param r_sens  = 1k

vincm  incm 0    dc {vin_cm}
rref   exc  inp  {r_ref}                      noisy=0
rsens  inp  incm {r_sens}                     noisy=0
rinn   inn  incm {r_ref*r_sens/(r_ref+r_sens)} noisy=0
