* model: 200 nV at 10 kHz beside 20 uV at 13 kHz, low-pass output after 0.5 s
.param f_sig=10k exc_amp=400n tone_amp=40u tone_f=13k ref_run=1 code=0 bw_on=1
.include ../include/model_chain.inc

.control
save inp inn out vcm vdd lp2
op
let vsup = v(vdd)
set vsupply = $&vsup

* A and the pin amplitude with the reference held high
alter @vrefs[pulse] = [ $vsupply $vsupply 0 10n 10n 49.99u 100u ]
ac lin 1 10k 10k
let gain = mag((v(out) - v(vcm)) / (v(inp) - v(inn)))
let pin_ratio = mag(v(inp) - v(inn))
echo "gain = $&gain"
echo "pin_ratio = $&pin_ratio"
destroy all

* reference running, high while the input rises
alter @vrefs[pulse] = [ 0 $vsupply 0 10n 10n 49.99u 100u ]
tran 2u 0.5 0 2u
meas tran lp_signal_v avg v(lp2) from=0.498 to=0.5
echo "lp_signal_v = $&lp_signal_v"
destroy all

alter @vexc[sin] = [ 0 0 10k ]
alter @vtone[sin] = [ 0 0 13k ]
tran 2u 0.5 0 2u
meas tran lp_zero_v avg v(lp2) from=0.498 to=0.5
echo "lp_zero_v = $&lp_zero_v"
.endc
.end
