* stability_preamp: preamplifier loop gains in the chain, by two injections
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=0
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd xdut.pre_p xdut.pre_n xdut.fold_p xdut.fold_n xdut.settle
+ v.xdut.vprobe_cmp#branch v.xdut.vprobe_gm2p#branch v.xdut.vprobe_casp#branch
op
.include include/op_check.ctl
let vddv = v(vdd)
set vddval = $&vddv
let cm_v = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let fold_v = (v(xdut.fold_p) + v(xdut.fold_n)) / 2
echo "preamp_out_cm_v = $&cm_v"
echo "preamp_fold_v = $&fold_v"

* Tian's loop gain, T = -1/(1 - 1/(2 (vxv ii - iv vxi) + vxv - ii)), with x
* the positive node of vprobe and iprobe pulling current out of x. The
* common-mode loop is driven on both sides in phase, the gm2 loop in
* antiphase, and the regulated cascode on one side. Each run is solved on a
* freshly parsed circuit, with only the probes driving the loops.
foreach bwval 0 $vddval
  if $bwval = 0
    set tag = bw0
  else
    set tag = bw1
  end

  foreach index 1 2 3
    if $index = 1
      set loop = cmfb
      set side = cmp
      set other = cmn
      set node = xdut.pre_p
      set phase = 0
    end
    if $index = 2
      set loop = gm2
      set side = gm2p
      set other = gm2n
      set node = xdut.pre_p
      set phase = 180
    end
    if $index = 3
      set loop = cascode
      set side = casp
      set other = 0
      set node = xdut.fold_p
      set phase = 0
    end

    reset
    alter vexc acmag = 0
    alter vbws dc = $bwval
    alter @v.xdut.vprobe_{$side}[acmag] = 1
    if $index < 3
      alter @v.xdut.vprobe_{$other}[acmag] = 1
      alter @v.xdut.vprobe_{$other}[acphase] = $phase
    end
    ac dec 40 1k 1g
    let vxv = v($node)
    let iv = i(v.xdut.vprobe_{$side})
    set vrun = $curplot

    reset
    alter vexc acmag = 0
    alter vbws dc = $bwval
    alter @i.xdut.iprobe_{$side}[acmag] = 1
    if $index < 3
      alter @i.xdut.iprobe_{$other}[acmag] = 1
      alter @i.xdut.iprobe_{$other}[acphase] = $phase
    end
    ac dec 40 1k 1g
    let vxi = v($node)
    let ii = i(v.xdut.vprobe_{$side})

    let t = -1 / (1 - 1 / (2 * ({$vrun}.vxv * ii - {$vrun}.iv * vxi) + {$vrun}.vxv - ii))
    let tmag = mag(t)
    let tph = 180 / pi * cph(t)
    meas ac tph_cross find tph when tmag=1 fall=1
    meas ac funity when tmag=1 fall=1
    let pm = 180 + tph_cross
    if pm > 180
      let pm = pm - 360
    end
    if pm <= -180
      let pm = pm + 360
    end
    let dc_db = db(tmag[0])
    echo "pm_{$loop}_deg = $&pm"
    echo "fu_{$loop}_{$tag}_hz = $&funity"
    echo "t0_{$loop}_{$tag}_db = $&dc_db"
  end
end
.endc
.end
