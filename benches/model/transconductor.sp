* model fit: transconductance per code, offset and vb of lia_transconductor
vdd vdd 0 {vdd}
xdut vdd 0 inp inn ref gain2 gain1 gain0 iout vb ib lia_transconductor
iib ib 0 dc 10u

* inputs around vb
ecm  cm  0  vb 0 1
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* tia virtual ground
vout iout 0 {vdd/2}

vrefs  refs 0 {vdd}
rrefs  refs ref 10k
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
rg2 g2 gain2 10k
rg1 g1 gain1 10k
rg0 g0 gain0 10k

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
