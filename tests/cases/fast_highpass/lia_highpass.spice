* ============================================================================
* lia_highpass.spice  Ideal coupling with a 4 us time constant, for tests
* ============================================================================
.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle
cp    inp outp 4p
cn    inn outn 4p
rp    outp vb 1meg
rn    outn vb 1meg
.ends lia_highpass
