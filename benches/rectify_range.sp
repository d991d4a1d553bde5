* rectify_range: averaged output at 5 kHz and 100 kHz, wide bandwidth
.param f_sig=10k exc_amp=40u ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc
.include include/edges.inc

.control
set freqs = ( 5k 100k )
set points = ( 50 200 )
set exc_peak = 40u
.endc
.include include/rectify.ctl
.end
