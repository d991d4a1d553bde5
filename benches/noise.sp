* noise: input-referred noise at the pins, reference static, source noiseless
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save all
op
.include include/op_check.ctl
destroy all

* inoise is referred to vexc, so it is scaled by the divider's ratio to the
* pins. Each operating point is solved on a freshly parsed circuit.
foreach freq 5k 10k
  reset
  ac lin 1 $freq $freq
  let ratio = mag(v(inp) - v(inn))
  set ratio = $&ratio
  let pin_uv = 40 * ratio
  echo "pin_uv_per_40uv_$freq = $&pin_uv"
  reset
  noise v(out, vcm) vexc lin 1 $freq $freq
  let vn = inoise_spectrum * $ratio * 1e9
  echo "vn_$freq = $&vn"
  destroy all
end
.endc
.end
