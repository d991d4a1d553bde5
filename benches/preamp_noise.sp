* preamp_noise: preamplifier input noise at 10 kHz, loaded by the coupling
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1

* Only the preamplifier is drawn, so the other blocks come in as schematics
* and the chain around it is the one every chain bench uses.
.include ../cells/lia_bias.spice
.include ../cells/lia_highpass.spice
.include ../cells/lia_transconductor.spice
.include ../cells/lia_tia.spice
.include ../cells/lia.spice
.include include/chain.inc

.control
save all
op
.include include/op_check.ctl
destroy all

* inoise is referred to vexc, so it is scaled by the divider's ratio to the
* pins; each operating point on a freshly parsed circuit
reset
ac lin 1 10k 10k
let ratio = mag(v(inp) - v(inn))
set ratio = $&ratio
let pin_uv = 40 * ratio
let preamp_gain_db = db((v(xdut.pre_p) - v(xdut.pre_n)) / (v(inp) - v(inn)))
echo "pin_uv_per_40uv = $&pin_uv"
echo "preamp_gain_db = $&preamp_gain_db"
destroy all

reset
noise v(xdut.pre_p, xdut.pre_n) vexc lin 1 10k 10k
let vn_10k = inoise_spectrum * $ratio * 1e9
echo "vn_10k = $&vn_10k"
.endc
.end
