* rectify_100k: averaged output at 100 kHz, wide bandwidth, at the slow corners
.param f_sig=100k exc_amp=40u ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc
.include include/edges.inc

.control
set freqs = ( 100k )
set points = ( 200 )
set exc_peak = 40u
.endc
.include include/rectify.ctl
.end
