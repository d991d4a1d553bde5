* ============================================================================
* lia_transconductor.spice  Ideal followers with known window ends
* ============================================================================
* Each follower source follows the input shift u = v(inp) - v(vb) with slope
* f(u)/n, where f is a logistic step at u1 of width w, and each gate node
* rises as k exp(-(u + u2)/w2) at the lower end. The bench's upper end, where
* the slope falls to 0.9 of its value at vb, is
*   u = u1 + w ln((1 + exp(-u1/w))/0.9 - 1),
* and its lower end, where the gate moves by a tenth of the source, is
*   u = -u2 + w2 ln(n k/(0.1 w2)).
*
*   side   n      u1     u2     upper end    lower end
*   A      1.25   0.35   0.30   306.06 mV    254.19 mV
*   B      1.30   0.30   0.40   256.06 mV    352.22 mV
*
* With w = 20 mV, w2 = 50 mV and k = 10 mV the window is 254.19 mV (A) below
* vb and 256.06 mV (B) above it, and the slope factor of the pair is
* 2/(1/1.25 + 1/1.30) = 1.27451.
.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout
vbias  vb vss 1.0
bg     iout vss i = 2/1780*(v(inp)-v(inn))*(2*v(ref,vss)/v(vdd,vss)-1)*(1-(4*v(gain2,vss)+2*v(gain1,vss)+v(gain0,vss))/v(vdd,vss)/8)
rib    vdd ib 100k
vtune  vtune vss 1.3

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
bsa    sa vss v = 0.4 + (v(inp,vb) - 0.02*ln(1 + exp((v(inp,vb) - 0.35)/0.02)) + 0.02*ln(1 + exp(-0.35/0.02)))/1.25
bxa    xa vss v = 0.7 + 0.01*exp(-(v(inp,vb) + 0.30)/0.05)
bsb    sb vss v = 0.4 + (v(inn,vb) - 0.02*ln(1 + exp((v(inn,vb) - 0.30)/0.02)) + 0.02*ln(1 + exp(-0.30/0.02)))/1.30
bxb    xb vss v = 0.7 + 0.01*exp(-(v(inn,vb) + 0.40)/0.05)
rga    ga vss 1meg
rgb    gb vss 1meg

* ----------------------------------------------------------------------------
* Nodes that the bench reads
* ----------------------------------------------------------------------------
rpgate pgate vss 1meg
rda    da    vss 1meg
rdb    db    vss 1meg
rflip  flip  vss 1meg
rvcas  vcas  vss 1meg
rrtop  rtop  vss 1meg
rqtop  qtop  vss 1meg
rrbase rbase vss 1meg
.ends lia_transconductor
