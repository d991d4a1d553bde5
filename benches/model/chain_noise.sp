* model fit: preamplifier input noise density in the chain, reference static
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../include/chain.inc

.control
save inp inn xdut.pre_p xdut.pre_n vdd xdut.settle
op
.include ../include/op_check.ctl
destroy all

* each operating point on a freshly parsed circuit
reset
ac dec 10 10 1meg
let hpre = mag((v(xdut.pre_p) - v(xdut.pre_n)) / (v(inp) - v(inn)))

* onoise over the pin gain gives the density at the pins
reset
noise v(xdut.pre_p, xdut.pre_n) vexc dec 10 10 1meg
setplot noise1
let vn = onoise_spectrum / ac1.hpre
wrdata preamp_noise.dat vn
.endc
.end
