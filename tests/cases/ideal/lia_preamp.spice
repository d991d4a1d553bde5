* ============================================================================
* lia_preamp.spice  Ideal gain of 100 for measurement tests, not the product
* ============================================================================
.subckt lia_preamp vdd vss inp inn outp outn vcm ib bw
ep    outp vcm inp inn 50
en    outn vcm inn inp 50
rib   vdd ib 100k

* folding nodes that the chain decks print
rfp   foldp vss 1meg
rfn   foldn vss 1meg
.ends lia_preamp
