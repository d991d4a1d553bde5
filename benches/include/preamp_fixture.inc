* ============================================================================
* preamp_fixture.inc  Preamplifier source, bench instruments and load
* ============================================================================

vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Source, 500 Ohm a side, noiseless
* ----------------------------------------------------------------------------
vicm  icm   0     dc 0.2
vsp   sp    icm   dc 0 ac 0.5
vsn   sn    icm   dc 0 ac 0.5 180
rsp   sp    inp   500 noisy=0
rsn   sn    inn   500 noisy=0

* ----------------------------------------------------------------------------
* Bench instruments and load
* ----------------------------------------------------------------------------
vvcm  vcms  0     {vdd/2}
rvcm  vcms  vcm   100k
iib   ib    0     dc 10u
vbw   bws   0     dc 0
rbw   bws   bw    10k
clp   outp  0     1p
cln   outn  0     1p

* loops closed at the ports, as in the top cell
xdut  vdd 0 inp inn outp outn vcm ib bw outp outn outp outn foldp foldn foldp foldn lia_preamp
