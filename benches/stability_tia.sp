* stability_tia: transimpedance loop gain in the chain, by two injections
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save out xdut.tia_fb v.xdut.vprobe_tia#branch
op

* only the probe drives the loop
alter vexc acmag = 0

* voltage injection
alter @v.xdut.vprobe_tia[acmag] = 1
alter @i.xdut.iprobe_tia[acmag] = 0
ac dec 40 1k 1g
let tv = -v(out)/v(xdut.tia_fb)

* current injection; iprobe draws 1 A out of out, the amplifier supplies 1 - iv
alter @v.xdut.vprobe_tia[acmag] = 0
alter @i.xdut.iprobe_tia[acmag] = 1
ac dec 40 1k 1g
let iv = v.xdut.vprobe_tia#branch
let ti = (1 - iv)/iv

* Middlebrook's combination, T = (Tv Ti - 1)/(Tv + Ti + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugf when t_db=0 fall=1
meas ac phase_ugf find t_deg at=ugf
let pm_deg  = 180 + phase_ugf

* a loop whose phase has climbed past zero shows a margin over 180 degrees,
* so the margin is folded into (-180, 180]
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
if pm_deg <= -180
  let pm_deg = pm_deg + 360
end
let ugf_khz = ugf/1000
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
