* bias: bias block alone after a 20 us supply ramp, copies into the blocks' diodes
* ============================================================================
* bias.sp  Bias block start-up with its chain source and loads
* ============================================================================

.include ../cells/lia_bias.spice

* ----------------------------------------------------------------------------
* Supply, bench current and the loads' own supply
* ----------------------------------------------------------------------------
* Flat pwl sources, ramped by the control block after the operating point.
vdd    vdd  0 pwl(0 {vdd} 1 {vdd})
vload  lsup 0 pwl(0 {vdd} 1 {vdd})
iref   0 ibias pwl(0 10u 1 10u)
rref   ibias 0 10meg

* ----------------------------------------------------------------------------
* Copies into PMOS diodes, each with the gate area of its block's mirror
* ----------------------------------------------------------------------------
vapre  lsup spre 0
xlpd   ib_pre ib_pre spre spre sky130_fd_pr__pfet_01v8 w=40  l=2 nf=2  ad=5.8   as=11.6  pd=40.58 ps=81.16
xlpg   spre   ib_pre spre spre sky130_fd_pr__pfet_01v8 w=840 l=2 nf=42 ad=121.8 as=127.6 pd=852.2 ps=892.8
vagm   lsup sgm 0
xlgd   ib_gm  ib_gm  sgm  sgm  sky130_fd_pr__pfet_01v8 w=40  l=4 nf=4  ad=5.8   as=8.7   pd=41.16 ps=61.74
xlgg   sgm    ib_gm  sgm  sgm  sky130_fd_pr__pfet_01v8 w=200 l=4 nf=20 ad=29    as=31.9  pd=205.8 ps=226.4
vatia  lsup stia 0
xltd   ib_tia ib_tia stia stia sky130_fd_pr__pfet_01v8 w=20  l=1 nf=5  ad=3.48  as=3.48  pd=25.74 ps=25.74
xltg   stia   ib_tia stia stia sky130_fd_pr__pfet_01v8 w=76  l=1 nf=19 ad=11.6  as=11.6  pd=85.8  ps=85.8

* ----------------------------------------------------------------------------
* Preamplifier-like source on the sense inputs
* ----------------------------------------------------------------------------
* The outputs sit 50 mV under cmref and 20 mV apart once the supply is above
* the preamplifier's onset near 1.5 V, and near ground below it.
bsenp  sp   0 v = (v(cmref) - 0.04) * 0.5 * (1 + tanh((v(vdd) - 1.5) / 0.02))
bsenn  sn   0 v = (v(cmref) - 0.06) * 0.5 * (1 + tanh((v(vdd) - 1.5) / 0.02))
rsenp  sp   senp 10k
rsenn  sn   senn 10k
csenp  senp 0 1p
csenn  senn 0 1p
ccmref cmref 0 20f
xdut   vdd 0 ibias ib_pre ib_gm ib_tia vcm cmref senp senn settle lia_bias

.control
save vdd settle vcm cmref vapre#branch vagm#branch vatia#branch vdd#branch

* final copy currents at the full supply
op
let i_pre_dc = i(vapre)
let i_gm_dc = i(vagm)
let i_tia_dc = i(vatia)
let vcm_dc = v(vcm)
let cmref_dc = v(cmref)
let vsup_dc = v(vdd)
set pre_dc = $&i_pre_dc
set gm_dc = $&i_gm_dc
set tia_dc = $&i_tia_dc
set vsupply = $&vsup_dc
echo "vcm_v = $&vcm_dc"
echo "cmref_v = $&cmref_dc"
destroy all

alter @vdd[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @vload[pwl] = [ 0 0 20u $vsupply 1 $vsupply ]
alter @iref[pwl] = [ 0 0 20u 10u 1 10u ]
tran 0.1u 400u 0 0.2u uic

* last moment each condition was still unmet
let pulse = v(settle) gt 0.5 * v(vdd)
let late_pulse = vecmax(pulse * time)
let late_pre = vecmax((abs(i(vapre) - $pre_dc) gt 0.01 * abs($pre_dc)) * time)
let late_gm = vecmax((abs(i(vagm) - $gm_dc) gt 0.01 * abs($gm_dc)) * time)
let late_tia = vecmax((abs(i(vatia) - $tia_dc) gt 0.01 * abs($tia_dc)) * time)
let late_all = late_pulse
if late_pre > late_all
  let late_all = late_pre
end
if late_gm > late_all
  let late_all = late_gm
end
if late_tia > late_all
  let late_all = late_tia
end

* a pulse that never came, or that is still high, is not a start-up
let pulses = vecmax(pulse)
if pulses < 1
  let late_all = 400u
end
let startup_us = 1e6 * late_all
let settle_us = 1e6 * late_pulse
let copy_pre_ua = 1e6 * $pre_dc
let copy_gm_ua = 1e6 * $gm_dc
let copy_tia_ua = 1e6 * $tia_dc
meas tran idd_end find i(vdd) at=390u
let idd_ua = -1e6 * idd_end
echo "settle_us = $&settle_us"
echo "copy_pre_ua = $&copy_pre_ua"
echo "copy_gm_ua = $&copy_gm_ua"
echo "copy_tia_ua = $&copy_tia_ua"
echo "idd_ua = $&idd_ua"
echo "startup_us = $&startup_us"
.endc
.end
