* ============================================================================
* lia_preamp.spice  Ideal gain of 100 for measurement tests, not the product
* ============================================================================
.subckt lia_preamp vdd vss inp inn outp outn vcm ib bw cmsp cmsn g2p g2n foldp foldn bgp bgn
ep    outp vcm inp inn 50
en    outn vcm inn inp 50
rib   vdd ib 100k

* loop ports, loaded so that every net has a DC path
rcsp  cmsp  vss 1meg
rcsn  cmsn  vss 1meg
rg2p  g2p   vss 1meg
rg2n  g2n   vss 1meg
rfp   foldp vss 1meg
rfn   foldn vss 1meg
rbgp  bgp   vss 1meg
rbgn  bgn   vss 1meg
.ends lia_preamp
