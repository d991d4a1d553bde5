* startup_dip: supply dip to 1.2 V for 20 us after a settled start, timed from the return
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

* The bench current stays on through the dip. The reference pin stays high,
* because its pulse source cannot follow the dip, and drives gates only.
alter @vdd[pwl] = [ 0 0 20u $vsupply 300u $vsupply 301u 1.2 320u 1.2 321u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 20u 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.1u 921u 0 0.2u uic

* the return must bring a new pulse
let pulse_after = (v(xdut.settle) gt 0.5 * v(vdd)) * (time ge 321u)
let settle_pulse_dip = vecmax(pulse_after)
echo "settle_pulse_dip = $&settle_pulse_dip"
set t_origin = 321u
set t_stop = 921u
set settle_name = settle_dip_us
.endc
.include include/settle.ctl
.end
