* model: chain gain at 10 kHz, codes 000 and 111, and input noise
.param f_sig=10k exc_amp=0 tone_amp=0 tone_f=13k ref_run=0 code=0 bw_on=1
.include ../include/model_chain.inc

.control
save inp inn out vcm vdd
op
let vsup = v(vdd)
set vsupply = $&vsup
let out_offset_v = v(out) - v(vcm)
echo "out_offset_v = $&out_offset_v"

ac lin 1 10k 10k
let model_gain_000_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
let pin_ratio = mag(v(inp) - v(inn))
set pin_ratio = $&pin_ratio
echo "model_gain_000_db = $&model_gain_000_db"

* inoise is referred to vexc, so it is scaled to the pins
save all
noise v(out, vcm) vexc lin 1 10k 10k
setplot noise1
let model_vn_10k_nv = inoise_spectrum * $pin_ratio * 1e9
echo "model_vn_10k_nv = $&model_vn_10k_nv"

alter vg2 dc = $vsupply
alter vg1 dc = $vsupply
alter vg0 dc = $vsupply
ac lin 1 10k 10k
let model_gain_111_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
echo "model_gain_111_db = $&model_gain_111_db"
.endc
.end
