* noise_sweep: input-referred noise density from 10 Hz to 1 MHz, reference static, source noiseless
* ============================================================================
* noise_sweep.sp  Input-referred noise against frequency
* ============================================================================
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../../cells/lia.spice
.include ../include/chain.inc

.control
save all
op
.include ../include/op_check.ctl
destroy all

* inoise is referred to vexc, so it is scaled by the divider's ratio to the
* pins at every point. Both sweeps use the same points, and each solves its
* operating point on a freshly parsed circuit.
reset
ac dec 10 10 1meg
let ratio = mag(v(inp) - v(inn))
set ac_plot = $curplot

reset
noise v(out, vcm) vexc dec 10 10 1meg
setplot noise1
let vn_nv = inoise_spectrum * {$ac_plot}.ratio * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt vn_nv

* 10 kHz is point 30 of the sweep, printed to compare with the noise bench
let vn_10k = vn_nv[30]
let point_hz = real(frequency[30])
echo "point_hz = $&point_hz"
echo "vn_10k = $&vn_10k"
.endc
.end
