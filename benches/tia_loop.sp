* tia_loop: transimpedance loop gain of the tia alone, by two injections
.include ../cells/lia_tia.spice
.include include/tia_fixture.inc

.control
save out fb vprobe_tia#branch
op

* only the probe drives the loop
alter iin acmag = 0
set vprobe = vprobe_tia
set iprobe = iprobe_tia
set drive = out
set sense = fb
.endc
.include include/loop_margin.ctl
.end
