* ============================================================================
* lia_tia.spice  Ideal tia without gain, whose transimpedance is the source's
* ============================================================================
* in returns through 200 kOhm and out follows it, so the transimpedance is
* the bench's source beside 200 kOhm.
.subckt lia_tia vdd vss in out vcm ib fb
rin   in vss 200k
eout  out vss in vss 1
rfb   fb vss 1meg
rib   vdd ib 100k
.ends lia_tia
