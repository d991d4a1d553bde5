* ============================================================================
* transconductor.sp  Transconductor codes, offset, window and rectification
* ============================================================================

.include ../cells/lia_transconductor.spice

.include include/transconductor_fixture.inc

.control
save vdd vdd#branch vout#branch vb xdut.pgate xdut.sa xdut.sb xa xb xdut.da xdut.db xdut.flip xdut.vcas ib xdut.refh xdut.refl
+ vtune xdut.rtop xdut.qtop xdut.rbase

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let vhigh             = v(vdd)
set vh                = $&vhigh
let idd_ua            = -i(vdd)*1e6
let iout_dc_ua        = -i(vout)*1e6
let vb_v              = v(vb)
let ib_v              = v(ib)
let low_a             = v(xdut.sa) - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let low_b             = v(xdut.sb) - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let high_a            = v(xa) - v(xdut.sa) - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let high_b            = v(xb) - v(xdut.sb) - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let vb_margin_low_mv  = 1e3*min(low_a, low_b)
let vb_margin_high_mv = 1e3*min(high_a, high_b)
let offset_out_mv     = iout_dc_ua*1e-6*100e3*1e3
print v(xdut.sa) v(xa) v(xdut.da) v(xdut.flip) v(xdut.vcas) v(xdut.pgate) v(ib)
echo "idd_ua = $&idd_ua"
echo "iout_dc_ua = $&iout_dc_ua"
echo "offset_out_mv = $&offset_out_mv"
echo "vb_v = $&vb_v"
echo "ib_v = $&ib_v"
echo "vb_margin_low_mv = $&vb_margin_low_mv"
echo "vb_margin_high_mv = $&vb_margin_high_mv"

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

* current into the iout pin is -i(vout), plots ac1 to ac8 hold codes 000 to 111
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
let g_000_us = -real(ac1.vout#branch)*1e6
let g_001_us = -real(ac2.vout#branch)*1e6
let g_010_us = -real(ac3.vout#branch)*1e6
let g_011_us = -real(ac4.vout#branch)*1e6
let g_100_us = -real(ac5.vout#branch)*1e6
let g_101_us = -real(ac6.vout#branch)*1e6
let g_110_us = -real(ac7.vout#branch)*1e6
let g_111_us = -real(ac8.vout#branch)*1e6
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

* sign with ref low
alter vrefs dc = 0
ac lin 1 10k 10k
setplot op1
let g_000_reflow_us = -real(ac9.vout#branch)*1e6
echo "g_000_reflow_us = $&g_000_reflow_us"
alter vrefs dc = $vh

* ----------------------------------------------------------------------------
* Rectification
* ----------------------------------------------------------------------------

* The zero-input run is subtracted, so the mirror offset and the charge of the
* ref edges leave the average.
alter rrefs = 1e9
alter rrefp = 1k
tran 20n 0.6m 0 100n
meas tran iavg_sig avg vout#branch from=0.1m to=0.6m
set isig = $&iavg_sig
alter @vinp[sin] = [ 0 0 10k ]
alter @vinn[sin] = [ 0 0 10k ]
tran 20n 0.6m 0 100n
meas tran iavg_zero avg vout#branch from=0.1m to=0.6m
set izero = $&iavg_zero
meas tran da_min min v(xdut.da) from=0.1m to=0.6m
meas tran db_min min v(xdut.db) from=0.1m to=0.6m
let drain_min_mv = 1e3*min(da_min, db_min)
set drainmin = $&drain_min_mv
setplot op1
let iavg_na = ($izero - $isig)*1e9
let ideal_na = 2/pi*g_000_us*1e-6*20e-6*1e9
let rect_error_pct = 100*(iavg_na/ideal_na - 1)
echo "iavg_na = $&iavg_na"
echo "rect_error_pct = $&rect_error_pct"
echo "drain_min_mv = $drainmin"

.endc

.end
