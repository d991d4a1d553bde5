* startup: supply and bench current ramped in 20 us, low-pass starting at 0 V, both bandwidths
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd out vcm xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb xdut.gm_vtune vdd#branch
+ xdut.settle
op
.include include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
let outdc = v(out) - v(vcm)
set out_dc = $&outdc
destroy all

alter @vdd[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 20u 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.1u 600u 0 0.2u uic
set t_origin = 0
set t_stop = 600u
set settle_name = settle_us
.endc
.include include/settle.ctl

* the same ramp with the narrow preamplifier bandwidth
.control
destroy all
reset
alter vbws dc = 0
op
.include include/op_check.ctl
let outdc = v(out) - v(vcm)
set out_dc = $&outdc
destroy all

save vdd out vcm xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb xdut.gm_vtune vdd#branch
+ xdut.settle
alter @vdd[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 20u 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.1u 600u 0 0.2u uic
set settle_name = settle_bw0_us
.endc
.include include/settle.ctl
.end
