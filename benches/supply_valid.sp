* supply_valid: supply detector trips and current, bias block supply ramped up and down
* ============================================================================
* supply_valid.sp  Supply detector trip levels, hysteresis and current
* ============================================================================

.include ../cells/lia_bias.spice

* ----------------------------------------------------------------------------
* Supply, bench current and loads
* ----------------------------------------------------------------------------
* The supply rises to 1.9 V in 2 ms and falls back in 2 ms. The vcm pin is
* driven from its own source, so that with the bench current off the block's
* supply carries the detector alone.
vdd    vdd  0 pwl(0 0 2m 1.9 2.4m 1.9 4.4m 0)
vvcm   vcm  0 pwl(0 0 2m 1.9 2.4m 1.9 4.4m 0)
iref   0 ibias pwl(0 0 1m 10u 4.4m 10u)
rref   ibias 0 10meg
vload  lsup 0 0.8
xdut   vdd 0 ibias lsup lsup lsup vcm cmref sen sen settle lia_bias
bsen   sen  0 v = max(v(cmref) - 0.05, 0)

.control
save vdd vdd#branch xdut.pokb
tran 0.5u 4.4m 0 1u

* the detector output pokb is high while the supply is invalid
let invalid = v(xdut.pokb) - 0.5 * v(vdd)
meas tran t_rise when invalid=0 fall=1 from=1m to=2m
meas tran t_fall when invalid=0 rise=1 from=2.4m to=3.9m
meas tran v_rise find v(vdd) at=t_rise
meas tran v_fall find v(vdd) at=t_fall
let supply_valid_trip_v = v_rise
let supply_valid_fall_v = v_fall
let supply_valid_hysteresis_mv = 1e3 * (v_rise - v_fall)

* the lowest supply from which the detector reads invalid up to the trip
let wrong = (invalid lt 0) * (time lt t_rise) * (time lt 2m)
let t_defined = vecmax(wrong * time)
meas tran v_defined find v(vdd) at=t_defined
let supply_valid_defined_v = v_defined

echo "supply_valid_trip_v = $&supply_valid_trip_v"
echo "supply_valid_fall_v = $&supply_valid_fall_v"
echo "supply_valid_hysteresis_mv = $&supply_valid_hysteresis_mv"
echo "supply_valid_defined_v = $&supply_valid_defined_v"
destroy all

* The detector's own current is read at an operating point, because the
* mirror's gate lines float up for hundreds of microseconds after the bench
* current stops and a transient read there counts their decay.
alter @vdd[pwl] = [ 0 1.9 1 1.9 ]
alter @vvcm[pwl] = [ 0 1.9 1 1.9 ]
alter @iref[pwl] = [ 0 0 1 0 ]
op
let supply_valid_current_ua = -1e6 * i(vdd)
echo "supply_valid_current_ua = $&supply_valid_current_ua"
.endc
.end
