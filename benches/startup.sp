* startup: supply and bench current ramped, low-pass starting at 0 V
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd out vcm xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb xdut.settle vdd#branch
op
let vsup = v(vdd)
set vsupply = $&vsup
destroy all

alter @vdd[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @iib[pwl] = [ 0 0 20u 10u 1 10u ]
alter @vrefs[pulse] = [ 0 $vsupply 0 20u 10n 1 2 ]
tran 0.1u 600u 0 0.2u uic

* settled: within its band from settle_us on. Supply current and preamplifier
* common mode are held to their final values, the coupled nodes to vb itself,
* because they settle with a time constant far longer than this run.
let isup = -vdd#branch
let cm = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let dp = v(xdut.gm_p) - v(xdut.vb)
let dn = v(xdut.gm_n) - v(xdut.vb)
meas tran isup_end avg isup from=550u to=600u
meas tran cm_end avg cm from=550u to=600u
meas tran dp_end avg dp from=550u to=600u
meas tran dn_end avg dn from=550u to=600u
let late_isup = vecmax((abs(isup - isup_end) gt 0.02*isup_end) * time)
let late_cm = vecmax((abs(cm - cm_end) gt 10m) * time)
let late_dp = vecmax((abs(dp) gt 10m) * time)
let late_dn = vecmax((abs(dn) gt 10m) * time)
let late_hp = late_dp
if late_dn > late_hp
  let late_hp = late_dn
end
let late_all = late_isup
if late_cm > late_all
  let late_all = late_cm
end
if late_hp > late_all
  let late_all = late_hp
end
let settle_us = 1e6 * late_all

* a node still drifting at the end has not settled
meas tran isup_early avg isup from=450u to=500u
meas tran cm_early avg cm from=450u to=500u
meas tran dp_early avg dp from=450u to=500u
meas tran dn_early avg dn from=450u to=500u
let drift = (abs(isup_end - isup_early) gt 0.01*isup_end) + (abs(cm_end - cm_early) gt 5m)
let drift = drift + (abs(dp_end - dp_early) gt 5m) + (abs(dn_end - dn_early) gt 5m)
if drift > 0
  let settle_us = 600
end

let idd_ua = 1e6 * isup_end
let cm_v = cm_end
let late_isup_us = 1e6 * late_isup
let late_cm_us = 1e6 * late_cm
let late_hp_us = 1e6 * late_hp
echo "idd_final_ua = $&idd_ua"
echo "preamp_cm_final_v = $&cm_v"
echo "late_supply_us = $&late_isup_us"
echo "late_preamp_cm_us = $&late_cm_us"
echo "late_highpass_us = $&late_hp_us"
echo "settle_us = $&settle_us"
.endc
.end
