* power: supply power with the reference running at 10 kHz
.param f_sig=10k exc_amp=40u ref_run=1 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd ibias vdd#branch xdut.settle
tran 0.25u 700u 0 0.25u
.include include/op_check.ctl
let p_supply = -v(vdd) * vdd#branch
let p_bias = v(ibias) * 10u
meas tran p_avg avg p_supply from=200u to=700u
meas tran pb_avg avg p_bias from=200u to=700u
let power_uw = 1e6 * (p_avg + pb_avg)
let supply_uw = 1e6 * p_avg
echo "supply_uw = $&supply_uw"
echo "power_uw = $&power_uw"
.endc
.end
