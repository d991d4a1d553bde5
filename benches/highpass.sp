* highpass: coupling corner in the chain at the nominal vaj, and the vaj for 500 Hz
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb vaj vdd xdut.settle
op
.include include/op_check.ctl
let vb_v = v(xdut.vb)
let vaj_v = v(vaj)
set vaj_nom = $&vaj_v
echo "vb_v = $&vb_v"
destroy all

* corner where the coupling loses 3 dB against its 10 kHz transfer, each
* operating point on a freshly parsed circuit
reset
ac dec 20 1m 10k
let h = db((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
let hpass = h[length(h) - 1]
let h3 = h - hpass
echo "passband_db = $&hpass"
meas ac f_hp_hz when h3=-3 rise=1
set f_nom = $&f_hp_hz
destroy all

* lower end of the vaj window, in 10 mV steps down from the nominal value
let step = 0
let vaj_500 = 0
let f_prev = $f_nom
let v_prev = $vaj_nom
while step < 60
  let step = step + 1
  let v_now = $vaj_nom - 0.01 * step
  reset
  alter vajs dc = $&v_now
  ac dec 20 1m 10k
  let h = db((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
  let h3 = h - h[length(h) - 1]
  meas ac f_now when h3=-3 rise=1
  set f_now = $&f_now
  set v_now = $&v_now
  destroy all
  let f_now = $f_now
  let v_now = $v_now
  if f_now > 500
    let frac = (log10(500) - log10(f_prev)) / (log10(f_now) - log10(f_prev))
    let vaj_500 = v_prev + frac * (v_now - v_prev)
    break
  end
  let f_prev = f_now
  let v_prev = v_now
end
echo "vaj_500hz_v = $&vaj_500"
.endc
.end
