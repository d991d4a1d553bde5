* model fit: transimpedance, pole, offset and swing of lia_tia
vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
rvcm  mid  vcm  100k
iib   ib   0    dc 10u

* transconductor output estimate, 1 MOhm beside 1 pF
rsrc  in   mid  1meg
csrc  in   0    1p
iin   in   0    dc 0 ac 1

xdut  vdd 0 in out vcm ib lia_tia
.include ../include/lowpass.inc

.control
save out vcm in
op
let out_offset_v = v(out) - v(vcm)
let vcm_v = v(vcm)
echo "out_offset_v = $&out_offset_v"
echo "vcm_v = $&vcm_v"
destroy all

ac dec 10 100 100meg
let rt = v(out) - v(vcm)
wrdata tia_ac.dat rt
destroy all

dc iin -12u 12u 0.25u
let vout = v(out)
wrdata tia_swing.dat vout
.endc
.end
