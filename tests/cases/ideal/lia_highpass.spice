* ============================================================================
* lia_highpass.spice  Ideal 1 Hz coupling for measurement tests, not the product
* ============================================================================
.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle
cp    inp outp 4p
cn    inn outn 4p
rp    outp vb 40g
rn    outn vb 40g
.ends lia_highpass
