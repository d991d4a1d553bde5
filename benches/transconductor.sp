* transconductor: codes, offset, follower window and rectification, with the chain's coupling and tia
.include ../cells/lia_transconductor.spice
.include ../cells/lia_highpass.spice
.include ../cells/lia_tia.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The cell has a supply of its own, so that idd is its current alone.
vdd    vdd    0 {vdd}
vdds   vdds   0 {vdd}
iib    ib     0 dc 10u
iibt   ibt    0 dc 10u
vvcm   vcms   0 {vdd/2}
rvcm   vcms   vcm 100k

* ----------------------------------------------------------------------------
* Source: preamplifier outputs and the high-pass coupling
* ----------------------------------------------------------------------------
* The preamplifier outputs are ideal sources at vcm, because their impedance
* is far below that of 10 pF at 10 kHz. The coupling cell returns to vb
* through vshift, which the window sweep moves, and settle stays low except
* in that sweep. vaj is the chain's nominal 0.42 V.
vsp    prep   vcms dc 0 ac 0.5     sin(0  10u 10k)
vsn    pren   vcms dc 0 ac 0.5 180 sin(0 -10u 10k)
xhp    vdds 0 prep pren inp inn hpvb vaj settle lia_highpass
vshift hpvb   vb   dc 0
vajs   vajs   0    0.42
rvaj   vajs   vaj  10k
vsettle settle 0   dc 0

* ----------------------------------------------------------------------------
* Cell, loops closed at the ports as in the top cell
* ----------------------------------------------------------------------------
xdut   vdd 0 inp inn ref gain2 gain1 gain0 iout vb ib xa xa xb xb vtune vtune lia_transconductor

* ----------------------------------------------------------------------------
* Load: the tia and the output low-pass
* ----------------------------------------------------------------------------
* vout senses the current into the tia, so -i(vout) flows into the iout pin.
vout   iout   tin  dc 0
xtia   vdds 0 tin out vcm ibt out lia_tia
.include include/lowpass.inc

* static pins, and ref running for the transient once rrefp is 1 kOhm
vrefs  refstatic 0 {vdd}
rrefs  refstatic ref 10k
vrefp  refpulse  0 pulse(0 {vdd} 0 10n 10n 49.99u 100u)
rrefp  refpulse  ref 1e9
vg2    g2 0 0
vg1    g1 0 0
vg0    g0 0 0
rg2    g2 gain2 10k
rg1    g1 gain1 10k
rg0    g0 gain0 10k

.control
save vdd vdd#branch vout#branch inp inn vb ib xa xb out vcm vtune
+ xdut.pgate xdut.sa xdut.sb xdut.da xdut.db xdut.flip xdut.vcas xdut.refh xdut.refl
+ xdut.rtop xdut.qtop xdut.rbase

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let vhigh             = v(vdd)
set vh                = $&vhigh
let idd_ua            = -i(vdd)*1e6
let iout_dc_ua        = -i(vout)*1e6
let offset_out_mv     = iout_dc_ua*1e-6*100e3*1e3
let vb_v              = v(vb)
let ib_v              = v(ib)
print v(xdut.sa) v(xa) v(xdut.da) v(xdut.flip) v(xdut.vcas) v(xdut.pgate) v(ib)
echo "idd_ua = $&idd_ua"
echo "iout_dc_ua = $&iout_dc_ua"
echo "offset_out_mv = $&offset_out_mv"
echo "vb_v = $&vb_v"
echo "ib_v = $&ib_v"

* tuning loop, replica midpoint against the follower sources
let vtune_v           = v(vtune)
let tuning_error_mv   = 1e3*(v(xdut.rtop) - v(xdut.qtop))
let replica_mid_mv    = 1e3*((v(xdut.rtop) + v(xdut.rbase))/2 - v(xdut.sa))
echo "vtune_v = $&vtune_v"
echo "tuning_error_mv = $&tuning_error_mv"
echo "replica_mid_mv = $&replica_mid_mv"

* ----------------------------------------------------------------------------
* Transconductance per code
* ----------------------------------------------------------------------------

* G is the current into the iout pin over the voltage between the input
* pins; plots ac1 to ac8 hold codes 000 to 111
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  let lv2 = b2*$vh
  let lv1 = b1*$vh
  let lv0 = b0*$vh
  alter vg2 dc = $&lv2
  alter vg1 dc = $&lv1
  alter vg0 dc = $&lv0
  ac lin 1 10k 10k
end
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
setplot op1
let g_000_us = -real(ac1.vout#branch/(ac1.v(inp) - ac1.v(inn)))*1e6
let g_001_us = -real(ac2.vout#branch/(ac2.v(inp) - ac2.v(inn)))*1e6
let g_010_us = -real(ac3.vout#branch/(ac3.v(inp) - ac3.v(inn)))*1e6
let g_011_us = -real(ac4.vout#branch/(ac4.v(inp) - ac4.v(inn)))*1e6
let g_100_us = -real(ac5.vout#branch/(ac5.v(inp) - ac5.v(inn)))*1e6
let g_101_us = -real(ac6.vout#branch/(ac6.v(inp) - ac6.v(inn)))*1e6
let g_110_us = -real(ac7.vout#branch/(ac7.v(inp) - ac7.v(inn)))*1e6
let g_111_us = -real(ac8.vout#branch/(ac8.v(inp) - ac8.v(inn)))*1e6
let step_111_db = 20*log10(g_000_us/g_111_us)
let rdeg_000_kohm = 2/g_000_us*1e3
echo "g_000_us = $&g_000_us"
echo "g_001_us = $&g_001_us"
echo "g_010_us = $&g_010_us"
echo "g_011_us = $&g_011_us"
echo "g_100_us = $&g_100_us"
echo "g_101_us = $&g_101_us"
echo "g_110_us = $&g_110_us"
echo "g_111_us = $&g_111_us"
echo "step_111_db = $&step_111_db"
echo "rdeg_000_kohm = $&rdeg_000_kohm"
let vos_in_uv = iout_dc_ua/g_000_us*1e6
echo "vos_in_uv = $&vos_in_uv"

* the source peak that puts 20 uV between the pins
let pin_ratio = mag(ac1.v(inp) - ac1.v(inn))
let source_peak = 10u/pin_ratio
set speak = $&source_peak

* sign with ref low
alter vrefs dc = 0
ac lin 1 10k 10k
setplot op1
let g_000_reflow_us = -real(ac9.vout#branch/(ac9.v(inp) - ac9.v(inn)))*1e6
echo "g_000_reflow_us = $&g_000_reflow_us"
alter vrefs dc = $vh

* ----------------------------------------------------------------------------
* Rectification
* ----------------------------------------------------------------------------

* The zero-input run is subtracted, so the mirror offset and the charge of the
* ref edges leave the average.
alter rrefs = 1e9
alter rrefp = 1k
alter @vsp[sin] = [ 0 $speak 10k ]
alter @vsn[sin] = [ 0 -$speak 10k ]
tran 20n 0.6m 0 100n
let vpin = v(inp) - v(inn)
meas tran pin_max max vpin from=0.1m to=0.6m
meas tran pin_min min vpin from=0.1m to=0.6m
meas tran iavg_sig avg vout#branch from=0.1m to=0.6m
let pin_pk = (pin_max - pin_min)/2
set pinpk = $&pin_pk
set isig = $&iavg_sig
alter @vsp[sin] = [ 0 0 10k ]
alter @vsn[sin] = [ 0 0 10k ]
tran 20n 0.6m 0 100n
meas tran iavg_zero avg vout#branch from=0.1m to=0.6m
set izero = $&iavg_zero
meas tran da_min min v(xdut.da) from=0.1m to=0.6m
meas tran db_min min v(xdut.db) from=0.1m to=0.6m
let drain_min_mv = 1e3*min(da_min, db_min)
set drainmin = $&drain_min_mv
setplot op1
let pin_uv = $pinpk*1e6
let iavg_na = ($izero - $isig)*1e9
let ideal_na = 2/pi*g_000_us*1e-6*20e-6*1e9
let rect_error_pct = 100*(iavg_na/ideal_na - 1)
echo "pin_uv = $&pin_uv"
echo "iavg_na = $&iavg_na"
echo "rect_error_pct = $&rect_error_pct"
echo "drain_min_mv = $drainmin"
alter rrefs = 10k
alter rrefp = 1e9

* ----------------------------------------------------------------------------
* Follower window and slope factor
* ----------------------------------------------------------------------------

* The settle switches tie the coupled nodes to vb + vshift, which is swept up
* and then down from the operating point. A follower device is taken to leave
* saturation where its gm over its drain conductance falls to about 10. For
* the input device, at the upper end, the source's slope against the input
* falls to 90% of its slope at vb; for the mirror device, at the lower end,
* the gate node moves by a tenth of the source node. An end outside either
* sweep fails its measure and voids the run.
*
* The shunt gives the pseudo-resistor wells (xhp.midp, xhp.midn) a defined
* level while the switches short their ends. They float on femtoampere
* leakage there, and near the upper end at ss_cold the sweep's operating
* points missed them through gmin and source stepping. The shunt equals the
* project's gmin, and it moves the nodes that the window is read from by
* microvolts, because the switches hold the coupled nodes.
option gshunt=1e-15
alter vsettle dc = $vh
dc vshift 0 0.5 5m
set upward = $curplot
dc vshift 0 -0.6 -5m
set downward = $curplot

* slope at vb from the first step of each sweep
let sa_below = v(xdut.sa)[1]
let sb_below = v(xdut.sb)[1]
let inp_below = v(inp)[1]
let inn_below = v(inn)[1]
setplot $upward
let slope_a = (v(xdut.sa)[1] - {$downward}.sa_below)/(v(inp)[1] - {$downward}.inp_below)
let slope_b = (v(xdut.sb)[1] - {$downward}.sb_below)/(v(inn)[1] - {$downward}.inn_below)
set slopea = $&slope_a
set slopeb = $&slope_b
let follow_a = deriv(v(xdut.sa))/deriv(v(inp))/$slopea
let follow_b = deriv(v(xdut.sb))/deriv(v(inn))/$slopeb
meas dc top_a when follow_a=0.9 fall=1
meas dc top_b when follow_b=0.9 fall=1
set top = $&top_a
if top_b < top_a
  set top = $&top_b
end

setplot $downward
let gate_a = deriv(v(xa))/deriv(v(xdut.sa))
let gate_b = deriv(v(xb))/deriv(v(xdut.sb))
meas dc bottom_a when gate_a=-0.1 fall=1
meas dc bottom_b when gate_b=-0.1 fall=1
set bottom = $&bottom_a
if bottom_b > bottom_a
  set bottom = $&bottom_b
end

* follower_n is the slope factor, the inverse of the source's slope at vb
setplot op1
let vb_window_low_mv = -1e3*$bottom
let vb_window_high_mv = 1e3*$top
let follower_n = 2/($slopea + $slopeb)
echo "vb_window_mv = $&vb_window_low_mv"
echo "vb_window_mv = $&vb_window_high_mv"
echo "follower_n = $&follower_n"

.endc

.end
