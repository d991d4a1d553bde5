* ============================================================================
* lia_transconductor.spice  Ideal steered transconductance, not the product
* ============================================================================
* G(D) = 2 (8 - D) / (8 R_deg) with R_deg = 1.78 kOhm, sign from ref.
* vtune is held, so the startup measure finds the tuning node settled.
.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout
vbias vb vss 0.95
bg    iout vss i = 2/1780*(v(inp)-v(inn))*(2*v(ref,vss)/v(vdd,vss)-1)*(1-(4*v(gain2,vss)+2*v(gain1,vss)+v(gain0,vss))/v(vdd,vss)/8)
rib   vdd ib 100k
vtune vtune vss 1.3

* the loop ports carry no loop here, so they are only held
rga   ga vss 1meg
rgb   gb vss 1meg
.ends lia_transconductor
