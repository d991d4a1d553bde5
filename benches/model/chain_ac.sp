* model fit: preamplifier and chain transfer in the chain, reference static
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=0
.include ../include/chain.inc

.control
save inp inn out vcm vdd xdut.pre_p xdut.pre_n xdut.vb xdut.settle
op
.include ../include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let vb_v = v(xdut.vb)
let preamp_dm_v = v(xdut.pre_p) - v(xdut.pre_n)
let preamp_cm_v = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
echo "vb_v = $&vb_v"
echo "preamp_dm_v = $&preamp_dm_v"
echo "preamp_cm_v = $&preamp_cm_v"

* preamplifier, bw = 0 then bw = 1, each operating point on a freshly
* parsed circuit
reset
ac dec 10 10 100meg
let h = (v(xdut.pre_p) - v(xdut.pre_n)) / (v(inp) - v(inn))
wrdata preamp_bw0.dat h
destroy all
reset
alter vbws dc = $vsupply
ac dec 10 10 100meg
let h = (v(xdut.pre_p) - v(xdut.pre_n)) / (v(inp) - v(inn))
wrdata preamp_bw1.dat h
destroy all

* chain at 10 kHz, codes 000 and 111
reset
ac lin 1 10k 10k
let chain_gain_000_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
echo "chain_gain_000_db = $&chain_gain_000_db"
reset
alter vg2 dc = $vsupply
alter vg1 dc = $vsupply
alter vg0 dc = $vsupply
ac lin 1 10k 10k
let chain_gain_111_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
echo "chain_gain_111_db = $&chain_gain_111_db"
.endc
.end
