* startup_ripple: 20 mV of supply ripple at 10 kHz and 100 kHz on 1.7 V after a settled start
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd xdut.settle
set ripple_pulses = 0
set ripple_short = 0

* a 20 us ramp to 1.7 V, settled by 200 us, then ten periods of ripple at 40
* points a period, one transient for each frequency. The step is held to a
* hundredth of the ripple period, 1 us at 10 kHz, 0.1 us at 100 kHz.
foreach f_ripple 10k 100k
  let period = 1 / $f_ripple
  set supply = ( 0 0 20u 1.7 200u 1.7 )
  let k = 1
  while k <= 400
    let t = 200u + k * period / 40
    let v = 1.7 + 20m * sin(2 * pi * k / 40)
    set supply = ( $supply $&t $&v )
    let k = k + 1
  end
  let t_end = 200u + 10 * period
  let t_stop = t_end + 50u
  set supply = ( $supply $&t_stop 1.7 )
  alter @vdd[pwl] = [ $supply ]
  alter @iib[pwl] = [ 0 0 20u 10u 1 10u ]
  alter @vrefs[pulse] = [ 0 1.7 0 20u 10n 1 2 ]
  let t_step = period / 100
  tran $&t_step $&t_stop 0 $&t_step uic

  * the last period must still carry the full ripple
  let t_last = t_end - period
  meas tran vdd_min min v(vdd) from=$&t_last to=$&t_end
  meas tran vdd_max max v(vdd) from=$&t_last to=$&t_end
  let ripple_mv = 500 * (vdd_max - vdd_min)
  echo "vdd_ripple_mv = $&ripple_mv"
  if ripple_mv < 19.5
    set ripple_short = 1
  end

  * rising edges of settle after the settled start
  let high = v(xdut.settle) gt 0.85
  meas tran settle_at_200u find v(xdut.settle) at=200u
  let last = length(time) - 1
  let before = last - 1
  let now = high[1,$&last]
  let prior = high[0,$&before]
  let late = time[1,$&last] gt 200u
  let rises = (now gt prior) * late
  let edges = floor((settle_at_200u gt 0.85) + mean(rises) * length(rises) + 0.5)
  let pulses = $ripple_pulses + edges
  set ripple_pulses = $&pulses
  destroy all
end

* a ripple that did not reach its last period is no test
if $ripple_short > 0
  set ripple_pulses = 100
end
echo "ripple_pulses = $ripple_pulses"
.endc
.end
