* ============================================================================
* lia_transconductor.spice  Ideal transconductor whose follower B never reaches unity
* ============================================================================
* Deliberate test case: the cell of two_pole_follower with follower B's
* source gain cut from 40 to 0.6, so its loop gain is at most 0.3 at code
* 000 and 0.9 at code 111. Follower A keeps its 76.94 and 57.87 degrees.
.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout
vbias  vb vss 0.95
bg     iout vss i = 2/1780*(v(inp)-v(inn))*(2*v(ref,vss)/v(vdd,vss)-1)*(1-(4*v(gain2,vss)+2*v(gain1,vss)+v(gain0,vss))/v(vdd,vss)/8)
rib    vdd ib 100k

* ----------------------------------------------------------------------------
* Follower loops around 0.5 V
* ----------------------------------------------------------------------------
vgref  gref vss 0.5
bk     k vss v = v(gain2,vss) > 0.5*v(vdd,vss) ? 3 : 1

ba0    a0 vss v = 200*v(k)*(v(gref) - v(ga))
ra1    a0 a1 1k
ca1    a1 vss 15.91549n
ea2    a2 vss a1 vss 1
ra3    a2 a3 1k
ca3    a3 vss 39.78874p
ea4    a4 gref a3 vss 1
rxa    a4 xa 1k
rga    ga gref 1k

bb0    b0 vss v = 0.6*v(k)*(v(gref) - v(gb))
rb1    b0 b1 1k
cb1    b1 vss 15.91549n
eb2    b2 vss b1 vss 1
rb3    b2 b3 1k
cb3    b3 vss 159.1549p
eb4    b4 gref b3 vss 1
rxb    b4 xb 1k
rgb    gb gref 1k

* no tuning loop here, so its ports are only held
vtune  vtune vss 1.3

.ends lia_transconductor
