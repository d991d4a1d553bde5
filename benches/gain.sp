* gain: chain gain at 10 kHz, reference static, codes 000 and 111
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save inp inn out vcm vdd xdut.gm_p xdut.gm_n xdut.vb xdut.pre_p xdut.pre_n xdut.fold_p xdut.fold_n xdut.settle
op
.include include/op_check.ctl
let vcm_v = v(vcm)
let vsup = v(vdd)
set vsupply = $&vsup
echo "vcm_v = $&vcm_v"
let preamp_out_cm_v = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let preamp_fold_v = (v(xdut.fold_p) + v(xdut.fold_n)) / 2
echo "preamp_out_cm_v = $&preamp_out_cm_v"
echo "preamp_fold_v = $&preamp_fold_v"

* coupled nodes at vb, or the operating point is not a DC one
let coupling_bias_mv = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
echo "coupling_bias_mv = $&coupling_bias_mv"
let coupling_bias_mv = 1e3 * (v(xdut.gm_n) - v(xdut.vb))
echo "coupling_bias_mv = $&coupling_bias_mv"

* code 000, each operating point on a freshly parsed circuit
reset
ac lin 1 10k 10k
let h000 = (v(out) - v(vcm)) / (v(inp) - v(inn))
let pin_uv = 40 * mag(v(inp) - v(inn))
let gain_000_db = db(h000)
let phase_000_deg = 180/pi * cph(h000)
set gain000 = $&gain_000_db
echo "pin_uv_per_40uv = $&pin_uv"
echo "gain_000_db = $&gain_000_db"
echo "phase_000_deg = $&phase_000_deg"

* code 111
reset
alter vg2 dc = $vsupply
alter vg1 dc = $vsupply
alter vg0 dc = $vsupply
ac lin 1 10k 10k
let gain_111_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
let step_111_db = $gain000 - gain_111_db
echo "gain_111_db = $&gain_111_db"
echo "step_111_db = $&step_111_db"
.endc
.end
