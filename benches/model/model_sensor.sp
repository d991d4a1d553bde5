* model: sensor read back from the low-pass output, code 100
.param f_sig=10k exc_amp=70u tone_amp=0 tone_f=13k ref_run=1 code=4 bw_on=1
.include ../include/model_chain.inc

.control
save lp2
* sensors is set ahead of this block, in ohms
foreach sensor $sensors
  let r_inn = 1000 * $sensor / (1000 + $sensor)
  alter rsens = $sensor
  alter rinn = $&r_inn
  tran 2u 0.3 0 2u
  meas tran lp_v avg v(lp2) from=0.298 to=0.3
  echo "sensor_ohm = $sensor"
  echo "lp_v = $&lp_v"
  destroy all
end

* zero input at the calibration sensor
alter rsens = 1000
alter rinn = 500
alter @vexc[sin] = [ 0 0 10k ]
tran 2u 0.3 0 2u
meas tran lp_zero_v avg v(lp2) from=0.298 to=0.3
echo "lp_zero_v = $&lp_zero_v"
.endc
.end
