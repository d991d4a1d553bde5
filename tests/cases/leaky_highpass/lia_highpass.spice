* ============================================================================
* lia_highpass.spice  Ideal coupling whose two sides leak unequally, for tests
* ============================================================================
* 10 pA out of outp and 2.5 pA out of outn, each through 40 MOhm to vb, put
* outp 0.4 mV and outn 0.1 mV below vb.
.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle
cp    inp outp 4p
cn    inn outn 4p
rp    outp vb 40meg
rn    outn vb 40meg
ilp   outp vss 10p
iln   outn vss 2.5p
.ends lia_highpass
