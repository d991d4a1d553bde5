* ============================================================================
* lia_bias.spice  Ideal bias whose settle pulse falls to half supply at 200 us
* ============================================================================
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
evcm  vcm vss vdd vss 0.5
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
* Low at the operating point, as the product's is
bset  settle vss v = time > 0 ? v(vdd, vss) * max(0, 1 - time/400u) : 0
.ends lia_bias
