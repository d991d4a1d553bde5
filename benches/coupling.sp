* coupling: in-phase error at 5 kHz, corner, bias and difference of the coupling in the chain
.param f_sig=5k exc_amp=0 ref_run=0 code=0 bw_on=1

* Only the coupling is drawn here, so the blocks around it come in as
* schematics. The preamplifier drives it and the followers load it, with vb
* from the transconductor's own replica, as in every chain bench.
.include ../cells/lia_bias.spice
.include ../cells/lia_preamp.spice
.include ../cells/lia_highpass.spice
.include ../cells/lia_transconductor.spice
.include ../cells/lia_tia.spice
.include ../cells/lia.spice
.include include/chain.inc

.control
save xdut.pre_p xdut.pre_n xdut.gm_p xdut.gm_n xdut.vb vaj vdd xdut.settle
op
.include include/op_check.ctl
let vb_v = v(xdut.vb)
let vaj_v = v(vaj)
echo "vb_v = $&vb_v"
echo "vaj_v = $&vaj_v"

* coupled nodes at vb, or the operating point is not a DC one
let coupling_bias_mv = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
echo "coupling_bias_mv = $&coupling_bias_mv"
let coupling_bias_mv = 1e3 * (v(xdut.gm_n) - v(xdut.vb))
echo "coupling_bias_mv = $&coupling_bias_mv"

* difference of the coupled nodes
let coupling_difference_mv = 1e3 * (v(xdut.gm_p) - v(xdut.gm_n))
echo "coupling_difference_mv = $&coupling_difference_mv"
destroy all

* in-phase share of the coupled signal at 5 kHz, each operating point on a
* freshly parsed circuit
reset
ac lin 1 5k 5k
let h = (v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n))
let phase_5k_deg = 180/pi * cph(h)
let inphase_error_5k_pct = 100 * (cos(cph(h)) - 1)
let loss_5k_db = db(h)
echo "phase_5k_deg = $&phase_5k_deg"
echo "loss_5k_db = $&loss_5k_db"
echo "inphase_error_5k_pct = $&inphase_error_5k_pct"
destroy all

* corner where the coupling loses 3 dB against its 10 kHz transfer
reset
ac dec 20 1m 10k
let h3 = db((v(xdut.gm_p) - v(xdut.gm_n)) / (v(xdut.pre_p) - v(xdut.pre_n)))
let h3 = h3 - h3[length(h3) - 1]
meas ac f_hp_hz when h3=-3 rise=1
.endc
.end
