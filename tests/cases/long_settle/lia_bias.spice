* ============================================================================
* lia_bias.spice  Ideal bias whose settle pulse falls to half supply at 200 us
* ============================================================================
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm settle
evcm  vcm vss vdd vss 0.5
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
bset  settle vss v = v(vdd, vss) * max(0, 1 - time/400u)
.ends lia_bias
