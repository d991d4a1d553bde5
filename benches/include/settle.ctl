* ============================================================================
* settle.ctl  Settling time of a power-up transient
* ============================================================================
* Runs inside the deck's .control block after a transient. Needs t_origin,
* t_stop, settle_name and out_dc, the deck's out - vcm at its operating point
* before the transient. Supply current, preamplifier common mode and the
* tuning voltage are held to their last 50 us. The coupled nodes are held to
* vb itself and out - vcm to its operating point, because both settle with a
* time constant far longer than the run. The settle pulse must be over.

.control
let isup = -vdd#branch
let cm = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let dp = v(xdut.gm_p) - v(xdut.vb)
let dn = v(xdut.gm_n) - v(xdut.vb)
let tune = v(xdut.gm_vtune)
let out_error = v(out) - v(vcm) - ($out_dc)
let pulse = v(xdut.settle) gt 0.5 * v(vdd)
let t_end_from = $t_stop - 50u
let t_early_from = $t_stop - 150u
let t_early_to = $t_stop - 100u
meas tran isup_end avg isup from=$&t_end_from to=$t_stop
meas tran cm_end avg cm from=$&t_end_from to=$t_stop
meas tran isup_early avg isup from=$&t_early_from to=$&t_early_to
meas tran cm_early avg cm from=$&t_early_from to=$&t_early_to
meas tran tune_end avg tune from=$&t_end_from to=$t_stop
meas tran tune_early avg tune from=$&t_early_from to=$&t_early_to

* last moment each condition was unmet
let late_isup = vecmax((abs(isup - isup_end) gt 0.02*isup_end) * time)
let late_cm = vecmax((abs(cm - cm_end) gt 10m) * time)
let late_hp = vecmax(((abs(dp) gt 10m) + (abs(dn) gt 10m) gt 0) * time)
let late_tune = vecmax((abs(tune - tune_end) gt 5m) * time)
let late_pulse = vecmax(pulse * time)
let late_out = vecmax((abs(out_error) gt 10m) * time)
let late_all = late_isup
if late_cm > late_all
  let late_all = late_cm
end
if late_hp > late_all
  let late_all = late_hp
end
if late_tune > late_all
  let late_all = late_tune
end
if late_pulse > late_all
  let late_all = late_pulse
end
if late_out > late_all
  let late_all = late_out
end
let settle_us = 1e6 * (late_all - $t_origin)

* a supply current or common mode still drifting at the end has not settled
let drift = (abs(isup_end - isup_early) gt 0.01*isup_end) + (abs(cm_end - cm_early) gt 5m)
let drift = drift + (abs(tune_end - tune_early) gt 2m)
if drift > 0
  let settle_us = 1e6 * ($t_stop - $t_origin)
end

* partial figures
let idd_ua = 1e6 * isup_end
let out_dc_mv = 1e3 * ($out_dc)
let late_isup_us = 1e6 * (late_isup - $t_origin)
let late_cm_us = 1e6 * (late_cm - $t_origin)
let late_hp_us = 1e6 * (late_hp - $t_origin)
let late_tune_us = 1e6 * (late_tune - $t_origin)
let late_pulse_us = 1e6 * (late_pulse - $t_origin)
let late_out_us = 1e6 * (late_out - $t_origin)
echo "idd_final_ua = $&idd_ua"
echo "preamp_cm_final_v = $&cm_end"
echo "output_dc_mv = $&out_dc_mv"
echo "late_supply_us = $&late_isup_us"
echo "late_preamp_cm_us = $&late_cm_us"
echo "late_highpass_us = $&late_hp_us"
echo "late_tuning_us = $&late_tune_us"
echo "late_pulse_us = $&late_pulse_us"
echo "late_output_us = $&late_out_us"
echo "tuning_final_v = $&tune_end"
echo "$settle_name = $&settle_us"
.endc
