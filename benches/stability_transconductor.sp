* ============================================================================
* stability_transconductor.sp  Follower loop gain by two-injection probes
* ============================================================================

.include ../cells/lia_transconductor.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn ref gain2 gain1 gain0 iout vb ib lia_transconductor
iib ib 0 dc 10u

* inputs at vb, iout at the tia virtual ground
ecm  cm  0  vb 0 1
vinp inp cm dc 0
vinn inn cm dc 0
vout iout 0 {vdd/2}

* static pins
vref  refstatic 0 {vdd}
rref  refstatic ref 10k
vgain gainstatic 0 0
rg2   gainstatic gain2 10k
rg1   gainstatic gain1 10k
rg0   gainstatic gain0 10k

.control
save vdd xdut.xa xdut.ga xdut.xb xdut.gb v.xdut.vprobe_followera#branch v.xdut.vprobe_followerb#branch
op
let vhigh = v(vdd)
set vh = $&vhigh

* ----------------------------------------------------------------------------
* Probe runs
* ----------------------------------------------------------------------------

* Plots ac1 to ac4 hold code 000 and ac5 to ac8 code 111, each as follower A
* voltage, A current, B voltage, B current.
foreach code 0 1
  if $code = 1
    alter vgain dc = $vh
  end
  alter @v.xdut.vprobe_followera[acmag] = 1
  ac dec 40 100 1g
  alter @v.xdut.vprobe_followera[acmag] = 0
  alter @i.xdut.iprobe_followera[acmag] = 1
  ac dec 40 100 1g
  alter @i.xdut.iprobe_followera[acmag] = 0
  alter @v.xdut.vprobe_followerb[acmag] = 1
  ac dec 40 100 1g
  alter @v.xdut.vprobe_followerb[acmag] = 0
  alter @i.xdut.iprobe_followerb[acmag] = 1
  ac dec 40 100 1g
  alter @i.xdut.iprobe_followerb[acmag] = 0
end

* ----------------------------------------------------------------------------
* Loop gain and margin
* ----------------------------------------------------------------------------

* The probe sits from the driving node x to the gate node g, and the current
* source pulls from x, so Ti = 1/i(vprobe) - 1 and Tv = -v(x)/v(g).
foreach run 1 2 3 4
  if $run = 1
    setplot ac2
    let tv = -ac1.v(xdut.xa)/ac1.v(xdut.ga)
    let ti = 1/ac2.v.xdut.vprobe_followera#branch - 1
  end
  if $run = 2
    setplot ac4
    let tv = -ac3.v(xdut.xb)/ac3.v(xdut.gb)
    let ti = 1/ac4.v.xdut.vprobe_followerb#branch - 1
  end
  if $run = 3
    setplot ac6
    let tv = -ac5.v(xdut.xa)/ac5.v(xdut.ga)
    let ti = 1/ac6.v.xdut.vprobe_followera#branch - 1
  end
  if $run = 4
    setplot ac8
    let tv = -ac7.v(xdut.xb)/ac7.v(xdut.gb)
    let ti = 1/ac8.v.xdut.vprobe_followerb#branch - 1
  end
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  let dc_deg = loop_deg[0]
  meas ac fu when loop_db=0 fall=1
  meas ac phase_fu find loop_deg at=fu
  let pm = 180 + phase_fu
  echo "run $run: dc gain $&dc_db dB at $&dc_deg deg, unity at $&fu Hz, margin $&pm deg"
  set pm$run = $&pm
end

* worst code per follower
let pm_a = min($pm1, $pm3)
let pm_b = min($pm2, $pm4)
echo "pm_follower_deg = $&pm_a"
echo "pm_follower_deg = $&pm_b"

.endc

.end
