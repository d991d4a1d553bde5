* model fit: transimpedance, pole, offset and swing of lia_tia
.include ../include/tia_fixture.inc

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
