* rectify: averaged output for 20 uV in phase at 10 kHz against 2 A Vin / pi
.param f_sig=10k exc_amp=40u ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc
.include include/edges.inc

.control
set freqs = ( 10k )
set points = ( 50 )
set exc_peak = 40u
.endc
.include include/rectify.ctl
.end
