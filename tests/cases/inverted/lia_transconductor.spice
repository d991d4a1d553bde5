* ============================================================================
* lia_transconductor.spice  Ideal transconductance with the reference sense swapped
* ============================================================================
* Deliberate test case: the sign is inverted against ref, as a swapped
* reference buffer would leave it.
.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout
vbias vb vss 0.95
bg    iout vss i = -2/1780*(v(inp)-v(inn))*(2*v(ref,vss)/v(vdd,vss)-1)*(1-(4*v(gain2,vss)+2*v(gain1,vss)+v(gain0,vss))/v(vdd,vss)/8)
rib   vdd ib 100k

* the loop ports carry no loop here, so they are only held
rga   ga vss 1meg
rgb   gb vss 1meg
rtune vtune vss 1meg
.ends lia_transconductor
