* ============================================================================
* lia_highpass.spice  Ideal coupling with a 1 kHz corner, for tests
* ============================================================================
* 4 pF into 39.79 MOhm to vb puts the corner at 1.000 kHz.
.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle
cp    inp outp 4p
cn    inn outn 4p
rp    outp vb 39.79meg
rn    outn vb 39.79meg
.ends lia_highpass
