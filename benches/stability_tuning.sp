* stability_tuning: tuning-loop gain in the chain, codes 000 and 111
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd xdut.gm_vtune xdut.gm_oout v.xdut.vprobe_tuning#branch xdut.settle
op
.include include/op_check.ctl
let vtune_v = v(xdut.gm_vtune)
echo "vtune_v = $&vtune_v"

let vhigh = v(vdd)
set vh = $&vhigh

* ac1 and ac2 at code 000, ac3 and ac4 at code 111, each as voltage then
* current injection, each solved on a freshly parsed circuit with only the
* probe driving the loop
foreach code 0 1
  foreach probe v.xdut.vprobe_tuning i.xdut.iprobe_tuning
    reset
    alter vexc acmag = 0
    if $code = 1
      alter vg2 dc = $vh
      alter vg1 dc = $vh
      alter vg0 dc = $vh
    end
    alter @{$probe}[acmag] = 1
    ac dec 40 1 100meg
  end
end

* The probe runs from the driving node oout to vtune and the current source
* pulls from oout, so Ti = 1/i(vprobe) - 1 and Tv = -v(oout)/v(vtune).
foreach run 1 2
  if $run = 1
    setplot ac2
    let tv = -ac1.v(xdut.gm_oout)/ac1.v(xdut.gm_vtune)
  end
  if $run = 2
    setplot ac4
    let tv = -ac3.v(xdut.gm_oout)/ac3.v(xdut.gm_vtune)
  end
  let ti = 1/v.xdut.vprobe_tuning#branch - 1
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf

  * a loop whose phase has climbed past zero shows a margin over 180
  * degrees, so the margin is folded into (-180, 180]
  if pm > 180
    let pm = pm - 360
  end
  if pm <= -180
    let pm = pm + 360
  end
  let ugf_khz = ugf/1000
  echo "loop $run: $&dc_db dB at 1 Hz"
  echo "ugf_tuning_khz = $&ugf_khz"
  echo "pm_tuning_deg = $&pm"
end
.endc
.end
