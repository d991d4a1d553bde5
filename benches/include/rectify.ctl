* ============================================================================
* rectify.ctl  Averaged output against 2 A Vin / pi, one run per frequency
* ============================================================================
* The deck sets the list freqs and, for each frequency, the count of time
* points a period in the list points. Each frequency gets A from an AC point
* with the reference held high, then two transients of 25 periods with the
* reference running, with and without the signal. The low-pass input is
* averaged over the last 20 whole periods.
*
* The average is curvature-corrected (window_average.ctl), so 50 points a
* period are enough at 5 and 10 kHz, and the reference edges, which ngspice
* resolves by itself, take most of the time points. At 100 kHz the steps must
* also follow the chain's settling after each edge, which takes a good part
* of the period there, and 200 points are needed. The deck includes edges.inc.

.control
save inp inn out vcm vdd xdut.settle
op
let vsup = v(vdd)
set vsupply = $&vsup
destroy all

foreach freq $freqs
  set period_points = $points[1]
  shift points
  let period = 1/$freq
  let pw = period/2 - 10n
  let tstop = 25 * period
  let tstart = 5 * period
  let tmax = period / $period_points
  set period = $&period
  set pw = $&pw
  set tstop = $&tstop
  set tstart = $&tstart
  set tmax = $&tmax
  destroy all

  * A at the test frequency, reference held high, each operating point on a
  * freshly parsed circuit
  reset
  alter @vrefs[pulse] = [ $vsupply $vsupply 0 10n 10n $pw $period ]
  alter @vexc[sin] = [ 0 $exc_peak $freq ]
  ac lin 1 $freq $freq
  let gain = mag((v(out) - v(vcm)) / (v(inp) - v(inn)))
  let ratio = mag(v(inp) - v(inn))
  set gain = $&gain
  set ratio = $&ratio
  destroy all

  * reference running, high while the input rises, with the signal and without
  set window_missed = 0
  foreach amplitude $exc_peak 0
    reset
    save inp inn out vcm vdd xdut.settle
    alter @vrefs[pulse] = [ 0 $vsupply 0 10n 10n $pw $period ]
    alter @vedges[pulse] = [ 0 1 10n 10n 10n $pw $period ]
    alter @vexc[sin] = [ 0 $amplitude $freq ]
    tran $tmax $tstop 0 $tmax
.include op_check.ctl
    let d = v(out) - v(vcm)
    set window_from = $tstart
.include window_average.ctl
    if $window_found = 0
      set window_missed = 1
    end
    if $amplitude = 0
      set avg_zero = $&window_average
    else
      set avg_signal = $&window_average
    end
    destroy all
  end

  let vin = $exc_peak * $ratio
  let expected = 2 * $gain * vin / pi
  let error_pct = 100 * (($avg_signal - $avg_zero) / expected - 1)
  let pin_uv = vin * 1e6
  let gain_db = db($gain)
  let avg_signal_mv = 1e3 * $avg_signal
  let avg_zero_mv = 1e3 * $avg_zero
  echo "freq_hz = $freq"
  echo "pin_uv = $&pin_uv"
  echo "gain_db = $&gain_db"
  echo "avg_signal_mv = $&avg_signal_mv"
  echo "avg_zero_mv = $&avg_zero_mv"

  * no figure unless a time point sits on the window's start
  if $window_missed = 0
    echo "error_pct = $&error_pct"
  else
    echo "no time point at the start of the averaging window"
  end
  destroy all
end
.endc
