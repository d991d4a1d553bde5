* highpass_sweep: coupling corner in the chain against vaj, from 0.10 V in 20 mV steps to the first corner below 0.1 Hz or 0.64 V
* ============================================================================
* highpass_sweep.sp  High-pass corner against vaj
* ============================================================================
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../../cells/lia.spice
.include ../include/chain.inc

* Near the sweep's end the coupled nodes' DC level is set by the pseudo-
* resistors' leakage alone, and at ff_cold ngspice's default 100 Newton
* iterations a step found no operating point at vaj = 0.50 V; 1000 found it.
.options itl1=1000

.control
save xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb vdd xdut.settle
let steps = 28
let sweep_vaj = vector(steps)
let sweep_f_hp = vector(steps)
let sweep_offset = vector(steps)
let points = 0
let step = 0
while step < steps
  let v_now = 0.10 + 0.02 * step

  * Each operating point is solved on a freshly parsed circuit, the op's and
  * the ac's alike. The point's values are cleared first, so that a failed
  * analysis cannot leave the last point's in the table.
  unset offset_now
  unset f_hp_now
  reset
  alter vajs dc = $&v_now
  op
.include ../include/op_check.ctl
  let offset_now = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
  set offset_now = $&offset_now
  destroy all

  reset
  alter vajs dc = $&v_now
  ac dec 10 1u 10k
  let h = db((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
  let h3 = h - h[length(h) - 1]
  meas ac f_now when h3=-3 rise=1
  let sweep_vaj[step] = v_now
  let sweep_f_hp[step] = f_now
  let sweep_offset[step] = $offset_now
  set f_hp_now = $&f_now
  destroy all
  let points = step + 1

  * A corner below 0.1 Hz settles over seconds, outside any use of the
  * coupling, so the sweep ends at the first one.
  if $f_hp_now < 0.1
    let step = steps
  else
    let step = step + 1
  end
end

* table of the points run
setplot new
let n = const.points
let vaj_v = vector(n)
let f_hp_hz = vector(n)
let offset_mv = vector(n)
let i = 0
while i < n
  let vaj_v[i] = const.sweep_vaj[i]
  let f_hp_hz[i] = const.sweep_f_hp[i]
  let offset_mv[i] = const.sweep_offset[i]
  let i = i + 1
end
setscale vaj_v
set wr_singlescale
set wr_vecnames
wrdata highpass_sweep.txt f_hp_hz offset_mv
.endc
.end
