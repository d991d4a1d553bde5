tia loop stability bench
* ============================================================================
* stability_tia.sp  Transimpedance loop gain by two injections
* ============================================================================

.include ../cells/lia_tia.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
rvcm  mid  vcm  100k
iib   ib   0    dc 10u

* ----------------------------------------------------------------------------
* Source estimate
* ----------------------------------------------------------------------------

* Transconductor output taken as 1 MOhm beside 1 pF, no DC current.
rsrc  in   mid  1meg
csrc  in   0    1p

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

xdut  vdd 0 in out vcm ib lia_tia

rlp1  out  lp1  40k
clp1  lp1  0    400n
rlp2  lp1  lp2  40k
clp2  lp2  0    400n
cpin  out  0    10p

.control
save v(out) v(xdut.fb) v(vcm) v(xdut.x) v(xdut.tail) v.xdut.vprobe_tia#branch

op
print v(out) v(vcm) v(xdut.x) v(xdut.tail)

* ----------------------------------------------------------------------------
* Voltage injection
* ----------------------------------------------------------------------------

alter @v.xdut.vprobe_tia[acmag] = 1
alter @i.xdut.iprobe_tia[acmag] = 0
ac dec 40 1k 1g
let tv = -v(out)/v(xdut.fb)

* ----------------------------------------------------------------------------
* Current injection
* ----------------------------------------------------------------------------

alter @v.xdut.vprobe_tia[acmag] = 0
alter @i.xdut.iprobe_tia[acmag] = 1
ac dec 40 1k 1g
* iprobe_tia draws 1 A out of out, so the amplifier side supplies 1 - iv.
let iv = v.xdut.vprobe_tia#branch
let ti = (1 - iv)/iv

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------

* Middlebrook's exact combination, T = (Tv Ti - 1)/(Tv + Ti + 2).
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac t_dc_db find t_db at=1k
meas ac ugf when t_db=0 fall=1
meas ac phase_ugf find t_deg at=ugf
let pm_deg  = 180 + phase_ugf
let ugf_khz = ugf/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
