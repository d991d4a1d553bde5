* model fit: transconductance per code, offset and vb of lia_transconductor
.include ../include/transconductor_fixture.inc

.control
save vdd vout#branch vb
op
let vhigh = v(vdd)
set vh = $&vhigh
let iout_dc_a = -i(vout)
let vb_v = v(vb)
echo "iout_dc_a = $&iout_dc_a"
echo "vb_v = $&vb_v"
destroy all

* current into the iout pin is -i(vout)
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
  let g = -real(vout#branch)
  echo "code = $code"
  echo "g_s = $&g"
  destroy all
end

* sign with ref low, code 000
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
alter vrefs dc = 0
ac lin 1 10k 10k
let g_reflow_s = -real(vout#branch)
echo "g_reflow_s = $&g_reflow_s"
.endc
.end
