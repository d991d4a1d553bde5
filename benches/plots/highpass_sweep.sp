* highpass_sweep: coupling corner in the chain against vaj, 0.10 to 0.64 V
* ============================================================================
* highpass_sweep.sp  High-pass corner against vaj
* ============================================================================
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../../cells/lia.spice
.include ../include/chain.inc

.control
save xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb vdd xdut.settle
let steps = 28
let sweep_vaj = vector(steps)
let sweep_f_hp = vector(steps)
let sweep_offset = vector(steps)
let step = 0
while step < steps
  let v_now = 0.10 + 0.02 * step
  alter vajs dc = $&v_now

  * Above about 0.65 V at tt ngspice finds no DC operating point and the
  * coupled nodes start far from vb, so their offset goes to the file too.
  op
.include ../include/op_check.ctl
  let offset_now = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
  set offset_now = $&offset_now
  destroy all

  ac dec 10 1u 10k
  let h = db((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
  let h3 = h - h[length(h) - 1]
  meas ac f_now when h3=-3 rise=1
  let sweep_vaj[step] = v_now
  let sweep_f_hp[step] = f_now
  let sweep_offset[step] = $offset_now
  destroy all
  let step = step + 1
end

* table
setplot new
let vaj_v = const.sweep_vaj
let f_hp_hz = const.sweep_f_hp
let offset_mv = const.sweep_offset
setscale vaj_v
set wr_singlescale
set wr_vecnames
wrdata highpass_sweep.txt f_hp_hz offset_mv
.endc
.end
