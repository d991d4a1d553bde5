* startup_cases: bench current 1 ms after the supply, and a 10 ms supply ramp
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd out vcm xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb xdut.xgm.vtune vdd#branch
op
let vsup = v(vdd)
set vsupply = $&vsup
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
.end
