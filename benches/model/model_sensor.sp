* model: sensor read back from the low-pass output, code 100
.param f_sig=10k exc_amp=70u tone_amp=0 tone_f=13k ref_run=1 code=4 bw_on=1
.include ../include/model_chain.inc

.control
* sensors and tran_stop are set ahead of this block, sensors in ohms
set numdgt=10
save vcm lp2
let window_start = $tran_stop - 2m
set window_start = $&window_start

foreach sensor $sensors
  let r_inn = 1000 * $sensor / (1000 + $sensor)
  alter rsens = $sensor
  alter rinn = $&r_inn
  tran 2u $tran_stop 0 2u
  let lp_less_vcm = v(lp2) - v(vcm)
  meas tran lp_v avg lp_less_vcm from=$window_start to=$tran_stop
  echo "sensor_ohm = $sensor"
  print lp_v
  destroy all
end

* zero input at the calibration sensor
alter rsens = 1000
alter rinn = 500
alter @vexc[sin] = [ 0 0 10k ]
tran 2u $tran_stop 0 2u
let lp_less_vcm = v(lp2) - v(vcm)
meas tran lp_zero_v avg lp_less_vcm from=$window_start to=$tran_stop
print lp_zero_v
.endc
.end
