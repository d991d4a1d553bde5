* model fit: preamplifier output swing, loops closed at its ports
vdd   vdd   0     {vdd}

* source, 500 Ohm a side
vicm  icm   0     dc 0.2
vsp   sp    icm   dc 0
vsn   sn    icm   dc 0
rsp   sp    inp   500
rsn   sn    inn   500

* bench instruments and load
vvcm  vcms  0     {vdd/2}
rvcm  vcms  vcm   100k
iib   ib    0     dc 10u
vbw   bws   0     {vdd}
rbw   bws   bw    10k
clp   outp  0     1p
cln   outn  0     1p

xdut  vdd 0 inp inn outp outn vcm ib bw outp outn outp outn foldp foldn foldp foldn lia_preamp

.control
save inp inn outp outn
dc vsp -0.1 0.1 0.001
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata preamp_clip.dat vin vout
.endc
.end
