* model fit: preamplifier output swing, loops closed at its ports
.include ../include/preamp_fixture.inc

.control
save vdd inp inn outp outn
op
let vsup = v(vdd)
set vsupply = $&vsup
alter vbw dc = $vsupply
dc vsp -0.1 0.1 0.001
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata preamp_clip.dat vin vout
.endc
.end
