* ============================================================================
* lia_tia.spice  Ideal tia whose output is 20 mV off until 150 us, for tests
* ============================================================================
* The offset sits outside the loop, and fb only carries the top cell's probe.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in x 100k
eamp  x vss vcm in 1e6
boff  out x v = time > 0 && time < 150u ? 20m : 0
rfb   fb vss 1meg
rib   vdd ib 100k
.ends lia_tia
