* preamp: lia_preamp gain, bandwidth, noise and bias
* ============================================================================
* preamp.sp  Preamplifier block testbench
* ============================================================================

.include ../cells/lia_preamp.spice

.include include/preamp_fixture.inc

.control
save vdd vdd#branch inp inn outp outn ib foldp foldn xdut.tail xdut.vcp xdut.topp xdut.gcp xdut.degp xdut.t2a xdut.cmp
op
let idd_ua = -i(vdd) * 1e6
let vout_cm = (v(outp) + v(outn)) / 2
let vout_dm_mv = (v(outp) - v(outn)) * 1e3
let vfoldp = v(foldp)
let vfoldn = v(foldn)
let vtail = v(xdut.tail)
let vib = v(ib)
let vcp = v(xdut.vcp)
let vtopp = v(xdut.topp)
let vgcp = v(xdut.gcp)
let vdegp = v(xdut.degp)
let vt2a = v(xdut.t2a)
let vcmp = v(xdut.cmp)
echo "idd_ua = $&idd_ua"
echo "vout_cm = $&vout_cm"
echo "vout_offset_mv = $&vout_dm_mv"
echo "vfoldp = $&vfoldp"
echo "vfoldn = $&vfoldn"
echo "vtail = $&vtail"
echo "vib = $&vib"
echo "vcp = $&vcp"
echo "vtopp = $&vtopp"
echo "vgcp = $&vgcp"
echo "vdegp = $&vdegp"
echo "vt2a = $&vt2a"
echo "vcmp = $&vcmp"
let vddv = v(vdd)
set vddval = $&vddv

* ----------------------------------------------------------------------------
* Gain and bandwidth, bw = 0 then bw = 1
* ----------------------------------------------------------------------------
ac dec 20 100 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gdb = db(h)
meas ac gain_bw0_db find gdb at=10k
let g1k = gdb[20]
let g3 = g1k - 3
meas ac f3db_bw0 when gdb=g3 fall=1
let f3db_bw0_khz = f3db_bw0 / 1e3
echo "f3db_bw0_khz = $&f3db_bw0_khz"

alter vbw dc = $vddval
ac dec 20 100 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gdb = db(h)
let vpin = mag(v(inp) - v(inn))
meas ac gain_bw1_db find gdb at=10k
meas ac vpin_10k_v find vpin at=10k
meas ac gain_5k_db find gdb at=5k
set gain10 = $&gain_bw1_db
set gain5 = $&gain_5k_db
let g1k = gdb[20]
let g3 = g1k - 3
meas ac f3db_bw1 when gdb=g3 fall=1
let f3db_bw1_khz = f3db_bw1 / 1e3
echo "f3db_bw1_khz = $&f3db_bw1_khz"
let ph = 180 / pi * vp(h)
meas ac phase_100k_deg find ph at=100k

* ----------------------------------------------------------------------------
* Input-referred noise, bw = 1, divided by the pin gain
* ----------------------------------------------------------------------------
save all
noise v(outp, outn) vsp lin 2 5k 10k
setplot previous
let vn_5k = onoise_spectrum[0] / 10^($gain5 / 20) * 1e9
let vn_10k = onoise_spectrum[1] / 10^($gain10 / 20) * 1e9
echo "vn_5k = $&vn_5k"
echo "vn_10k = $&vn_10k"
.endc
.end
