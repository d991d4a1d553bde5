* model: 200 nV at 10 kHz beside a 13 kHz tone, code 000, low-pass output after the run
.param f_sig=10k exc_amp=0 tone_amp=0 tone_f=13k ref_run=1 code=0 bw_on=1
.include ../include/model_chain.inc

.control
* signal, tones and tran_stop are set ahead of this block, at the pins
set numdgt=10
save inp inn out vcm vdd lp2
op
let vsup = v(vdd)
set vsupply = $&vsup

* A and the pin amplitude with the reference held high
alter @vrefs[pulse] = [ $vsupply $vsupply 0 10n 10n 49.99u 100u ]
ac lin 1 10k 10k
let gain = mag((v(out) - v(vcm)) / (v(inp) - v(inn)))
let pin_ratio = mag(v(inp) - v(inn))
print gain
print pin_ratio
set ratio = $&pin_ratio
destroy all

* reference running, high while the input rises
alter @vrefs[pulse] = [ 0 $vsupply 0 10n 10n 49.99u 100u ]
let window_start = $tran_stop - 2m
set window_start = $&window_start
let exc = $signal / $ratio
alter @vexc[sin] = [ 0 $&exc 10k ]

* vtone is in series with vexc, so the divider scales both alike
foreach tone $tones
  let tone_source = $tone / $ratio
  alter @vtone[sin] = [ 0 $&tone_source 13k ]
  tran 2u $tran_stop 0 2u
  let lp_less_vcm = v(lp2) - v(vcm)
  meas tran lp_v avg lp_less_vcm from=$window_start to=$tran_stop
  echo "tone_v = $tone"
  print lp_v
  destroy all
end
.endc
.end
