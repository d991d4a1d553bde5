* model fit: high-pass corner in the chain against vaj
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../include/chain.inc

.control
save xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n vaj vdd xdut.settle
op
.include ../include/op_check.ctl
let vaj_v = v(vaj)
set vaj_nominal = $&vaj_v
destroy all

* vaj_steps is set ahead of this block; each operating point on a freshly
* parsed circuit
foreach step $vaj_steps
  let v_now = $vaj_nominal + $step
  reset
  alter vajs dc = $&v_now
  op
.include ../include/op_check.ctl
  reset
  alter vajs dc = $&v_now
  ac dec 20 1m 100k
  let h = mag((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
  let passband = h[length(h) - 1]
  let h3 = db(h / passband)
  meas ac f_hp when h3=-3 rise=1
  echo "vaj_v = $&v_now"
  echo "f_hp_hz = $&f_hp"
  echo "passband = $&passband"
  destroy all
end
.endc
.end
