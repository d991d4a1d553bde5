* startup_cases: bench current 1 ms after the supply, a 10 ms supply ramp, and a supply dip
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd out vcm xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb xdut.gm_vtune vdd#branch
+ xdut.settle xdut.xbias.tcap
op
.include include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
let outdc = v(out) - v(vcm)
set out_dc = $&outdc
destroy all

* ibias arrives 1 ms after a 20 us supply ramp; settling is timed from ibias
alter @vdd[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 1m 0 1.02m 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.2u 1.6m 0 0.5u uic
set t_origin = 1m
set t_stop = 1.6m
set settle_name = settle_late_ibias_us
.endc
.include include/settle.ctl
.control
destroy all

* supply and ibias ramped together over 10 ms; settling is timed from the ramp's end
alter @vdd[pwl] = [ 0 0 10m $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 10m 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 10m 10n 1 2 ]
tran 1u 10.6m 0 2u uic
set t_origin = 10m
set t_stop = 10.6m
set settle_name = settle_slow_ramp_us
.endc
.include include/settle.ctl
.control
destroy all

* supply and ibias off for 190 us after a settled start; settling is timed from their return
* The reference pin stays high through the dip, as the bandwidth pin does in
* every case, because its pulse source cannot follow the dip. It drives gates only.
alter @vdd[pwl] = [ 0 0 20u $vsupply 300u $vsupply 301u 0 491u 0 511u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 20u 10u 300u 10u 301u 0 491u 0 511u 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.2u 1.091m 0 0.5u uic

* timer level and settle pulse after the return
meas tran tcap_return_v find v(xdut.xbias.tcap) at=491u
let settle_late = v(xdut.settle) * (time ge 491u)
let settle_pulse = vecmax(settle_late) gt 0.5 * $vsupply
echo "settle_pulse_power_cycle = $&settle_pulse"
set t_origin = 491u
set t_stop = 1.091m
set settle_name = settle_power_cycle_us
.endc
.include include/settle.ctl
.end
