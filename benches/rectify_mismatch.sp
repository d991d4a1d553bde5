* rectify_mismatch: averaged output for 35 uV at 10 kHz, one mismatch sample a run
.param f_sig=10k exc_amp=70u ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc
.include include/edges.inc

.control
set freqs = ( 10k )
set points = ( 50 )
set exc_peak = 70u
.endc
.include include/rectify.ctl
.end
