* cmrr: chain common-mode rejection at 10 kHz and output offset, one sample a run
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save inp inn incm out vcm vdd xdut.settle

* output offset with the reference held high, then low
op
.include include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
let offset_mv = 1e3 * (v(out) - v(vcm))
echo "out_offset_mv = $&offset_mv"
destroy all

* each operating point on a freshly parsed circuit, reference high by default
reset
alter @vrefs[pulse] = [ 0 0 0 10n 10n 1 2 ]
op
.include include/op_check.ctl
let offset_mv = 1e3 * (v(out) - v(vcm))
echo "out_offset_mv = $&offset_mv"
destroy all

* differential gain, referred to the pins
reset
ac lin 1 10k 10k
let a_dm = mag((v(out) - v(vcm)) / (v(inp) - v(inn)))
let gain_000_db = db(a_dm)
let pin_uv = 40 * mag(v(inp) - v(inn))
echo "pin_uv_per_40uv = $&pin_uv"
set a_dm = $&a_dm
echo "gain_000_db = $&gain_000_db"
destroy all

* common-mode gain, both pins moved by the input bias
reset
alter vexc acmag = 0
alter vincm acmag = 1
ac lin 1 10k 10k
let a_cm = mag((v(out) - v(vcm)) / v(incm))
let cmrr_db = db($a_dm / a_cm)
echo "cmrr_db = $&cmrr_db"
.endc
.end
