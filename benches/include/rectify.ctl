* ============================================================================
* rectify.ctl  Averaged output against 2 A Vin / pi, one run per frequency
* ============================================================================
* The deck sets the list freqs. Each frequency gets A from an AC point with
* the reference held high, then two transients of 25 periods with the
* reference running, with and without the signal. The low-pass input is
* averaged over the last 20 whole periods.

.control
save inp inn out vcm vdd
op
let vsup = v(vdd)
set vsupply = $&vsup
destroy all

foreach freq $freqs
  let period = 1/$freq
  let pw = period/2 - 10n
  let tstop = 25 * period
  let tstart = 5 * period
  let tmax = period / 400
  set period = $&period
  set pw = $&pw
  set tstop = $&tstop
  set tstart = $&tstart
  set tmax = $&tmax
  destroy all

  * A at the test frequency, reference held high
  alter @vrefs[pulse] = [ $vsupply $vsupply 0 10n 10n $pw $period ]
  alter @vexc[sin] = [ 0 $exc_peak $freq ]
  ac lin 1 $freq $freq
  let gain = mag((v(out) - v(vcm)) / (v(inp) - v(inn)))
  let ratio = mag(v(inp) - v(inn))
  set gain = $&gain
  set ratio = $&ratio
  destroy all

  * reference running, high while the input rises
  alter @vrefs[pulse] = [ 0 $vsupply 0 10n 10n $pw $period ]
  tran $tmax $tstop 0 $tmax
  let d = v(out) - v(vcm)
  meas tran avg_signal avg d from=$tstart to=$tstop
  set avg_signal = $&avg_signal
  destroy all

  alter @vexc[sin] = [ 0 0 $freq ]
  tran $tmax $tstop 0 $tmax
  let d = v(out) - v(vcm)
  meas tran avg_zero avg d from=$tstart to=$tstop

  let vin = $exc_peak * $ratio
  let expected = 2 * $gain * vin / pi
  let error_pct = 100 * (($avg_signal - avg_zero) / expected - 1)
  let pin_uv = vin * 1e6
  let gain_db = db($gain)
  let avg_signal_mv = 1e3 * $avg_signal
  let avg_zero_mv = 1e3 * avg_zero
  echo "freq_hz = $freq"
  echo "pin_uv = $&pin_uv"
  echo "gain_db = $&gain_db"
  echo "avg_signal_mv = $&avg_signal_mv"
  echo "avg_zero_mv = $&avg_zero_mv"
  echo "error_pct = $&error_pct"
  destroy all
end
.endc
