* bias block bench
.include ../cells/lia_bias.spice

* supply and bench current ramped together over 20 us
vdd   vdd 0 pwl(0 0 20u {vdd})
iref  0 ibias pwl(0 0 20u 10u)
rref  ibias 0 10meg

* block inputs as PMOS diodes would hold them
vpre  lpre 0 0.8
vgm   lgm  0 0.8
vtia  ltia 0 0.8
xdut  vdd 0 ibias lpre lgm ltia vcm settle lia_bias

.control
tran 0.2u 200u
meas tran t_settle when v(settle)=0.9 fall=1
meas tran vcm_v find v(vcm) at=190u
meas tran ipre find i(vpre) at=190u
meas tran igm  find i(vgm)  at=190u
meas tran itia find i(vtia) at=190u
meas tran idd  find i(vdd)  at=190u
let settle_us  = t_settle*1e6
let copy_pre_ua = -ipre*1e6
let copy_gm_ua  = -igm*1e6
let copy_tia_ua = -itia*1e6
let idd_ua      = -idd*1e6
echo "settle_us = $&settle_us"
echo "vcm_v = $&vcm_v"
echo "copy_pre_ua = $&copy_pre_ua"
echo "copy_gm_ua = $&copy_gm_ua"
echo "copy_tia_ua = $&copy_tia_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
