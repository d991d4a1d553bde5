* ============================================================================
* lia_bias.spice  Ideal bias whose ib_gm copy moves 5 % at 250 us, for tests
* ============================================================================
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
evcm  vcm vss vdd vss 0.5
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
bcopy ib_gm vss i = time > 250u ? 0.5u : 0
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
bset  settle vss v = time < 150u ? v(vdd, vss) : 0
.ends lia_bias
