* ============================================================================
* lia_tia.spice  Ideal tia with a steady 30 mV output offset, for tests
* ============================================================================
* The offset sits outside the loop and holds at the operating point too.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in x 100k
eamp  x vss vcm in 1e6
voff  out x dc 30m
rfb   fb vss 1meg
rib   vdd ib 100k
.ends lia_tia
