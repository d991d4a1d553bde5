tia block bench
* ============================================================================
* tia.sp  Transimpedance amplifier block testbench
* ============================================================================

.include ../cells/lia_tia.spice

.include include/tia_fixture.inc

* holds out at mid-supply while the output source is read, open otherwise
vhold  hold 0    {vdd/2}
rhold  out  hold 1e15

.control
save v(out) v(vcm) v(in) v(ib) v(mid) i(vdd) i(vhold) v(xdut.x) v(xdut.md) v(xdut.tail) v(xdut.nb)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
print v(in) v(out) v(vcm) v(ib) v(xdut.x) v(xdut.md) v(xdut.tail) v(xdut.nb)
let out_dc_mv = 1000*(v(out) - v(vcm))
let idd_ua    = -1e6*i(vdd)
let ib_v      = v(ib)
echo "out_dc_mv = $&out_dc_mv"
echo "idd_ua = $&idd_ua"
echo "ib_v = $&ib_v"

* ----------------------------------------------------------------------------
* Transimpedance
* ----------------------------------------------------------------------------

ac dec 50 100 10meg
let rt = mag(v(out))
meas ac rt_1k find rt at=1k
meas ac rt_10k find rt at=10k
meas ac rt_100k find rt at=100k
meas ac f3db when rt=0.7071*rt_1k fall=1
let rt_10k_kohm    = rt_10k/1000
let rt_100k_kohm   = rt_100k/1000
let droop_100k_pct = 100*(1 - rt_100k/rt_1k)
let peak_db        = 20*log10(vecmax(rt)/rt_1k)
let f3db_khz       = f3db/1000
echo "rt_10k_kohm = $&rt_10k_kohm"
echo "rt_100k_kohm = $&rt_100k_kohm"
echo "droop_100k_pct = $&droop_100k_pct"
echo "peak_db = $&peak_db"
echo "f3db_khz = $&f3db_khz"

* ----------------------------------------------------------------------------
* Output swing
* ----------------------------------------------------------------------------

dc iin -12u 12u 0.5u
let out_max_v = vecmax(v(out))
let out_min_v = vecmin(v(out))
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"

* Drive out to vcm +- 0.6 V by the small-signal transimpedance and report
* the compression of that swing.
let ifs = 0.6/ac1.rt_1k
alter iin dc = $&ifs
op
let out_high = v(out)
let ifs_neg = -0.6/ac1.rt_1k
alter iin dc = $&ifs_neg
op
let swing_err_pct = 100*((op2.out_high - v(out))/1.2 - 1)
echo "swing_err_pct = $&swing_err_pct"

* ----------------------------------------------------------------------------
* Output source current
* ----------------------------------------------------------------------------

* With out held at mid-supply and in pulled 0.2 V low, XM5 is off, so the
* PMOS source's current leaves through the hold and through R_f. R_f carries
* what iin draws less what the source resistor supplies.
alter rhold = 1
alter iin dc = 2u
op
let i_rf = 2u - (v(mid) - v(in))/@rsrc[resistance]
let isrc_ua = 1e6*(i(vhold) + i_rf)
let x_off_v = v(xdut.x)
echo "isrc_ua = $&isrc_ua"
echo "x_off_v = $&x_off_v"
.endc
.end
