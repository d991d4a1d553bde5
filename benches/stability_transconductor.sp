* stability_transconductor: follower loop gains in the chain, codes 000 and 111
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd xdut.gm_xa xdut.gm_ga xdut.gm_xb xdut.gm_gb xdut.settle
+ v.xdut.vprobe_followera#branch v.xdut.vprobe_followerb#branch
op
.include include/op_check.ctl

let vhigh = v(vdd)
set vh = $&vhigh

* probe runs: ac1 to ac4 at code 000, ac5 to ac8 at code 111, each as
* follower A voltage, A current, B voltage, B current. Each run is solved on
* a freshly parsed circuit, with only the probe driving the loop.
foreach code 0 1
  foreach probe v.xdut.vprobe_followera i.xdut.iprobe_followera v.xdut.vprobe_followerb i.xdut.iprobe_followerb
    reset
    alter vexc acmag = 0
    if $code = 1
      alter vg2 dc = $vh
      alter vg1 dc = $vh
      alter vg0 dc = $vh
    end
    alter @{$probe}[acmag] = 1
    ac dec 40 100 1g
  end
end

* The probe runs from the driving node x to the gate node g and the current
* source pulls from x, so Ti = 1/i(vprobe) - 1 and Tv = -v(x)/v(g).
foreach run 1 2 3 4
  if $run = 1
    setplot ac2
    let tv = -ac1.v(xdut.gm_xa)/ac1.v(xdut.gm_ga)
    let ti = 1/ac2.v.xdut.vprobe_followera#branch - 1
  end
  if $run = 2
    setplot ac4
    let tv = -ac3.v(xdut.gm_xb)/ac3.v(xdut.gm_gb)
    let ti = 1/ac4.v.xdut.vprobe_followerb#branch - 1
  end
  if $run = 3
    setplot ac6
    let tv = -ac5.v(xdut.gm_xa)/ac5.v(xdut.gm_ga)
    let ti = 1/ac6.v.xdut.vprobe_followera#branch - 1
  end
  if $run = 4
    setplot ac8
    let tv = -ac7.v(xdut.gm_xb)/ac7.v(xdut.gm_gb)
    let ti = 1/ac8.v.xdut.vprobe_followerb#branch - 1
  end
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  meas ac fu when loop_db=0 fall=1
  meas ac phase_fu find loop_deg at=fu
  let pm = 180 + phase_fu
  if pm > 180
    let pm = pm - 360
  end
  if pm <= -180
    let pm = pm + 360
  end
  echo "loop $run: $&dc_db dB at 100 Hz, unity at $&fu Hz, margin $&pm deg"
  echo "pm_follower_deg = $&pm"
end
.endc
.end
