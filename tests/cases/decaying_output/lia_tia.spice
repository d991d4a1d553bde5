* ============================================================================
* lia_tia.spice  Ideal tia whose output offset decays to 10 mV at 300 us
* ============================================================================
* The offset sits outside the loop and is zero at the operating point. It
* falls from 40 mV at the start of the transient to zero at 400 us.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in x 100k
eamp  x vss vcm in 1e6
boff  out x v = time > 0 ? 40m * max(0, 1 - time/400u) : 0
rfb   fb vss 1meg
rib   vdd ib 100k
.ends lia_tia
