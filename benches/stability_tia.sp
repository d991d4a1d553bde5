* stability_tia: transimpedance loop gain in the chain, by two injections
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save out xdut.tia_fb v.xdut.vprobe_tia#branch vdd xdut.settle
op
.include include/op_check.ctl

* only the probe drives the loop
alter vexc acmag = 0
set vprobe = v.xdut.vprobe_tia
set iprobe = i.xdut.iprobe_tia
set drive = out
set sense = xdut.tia_fb
.endc
.include include/loop_margin.ctl
.end
