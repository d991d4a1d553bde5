* ============================================================================
* lia_bias.spice  Ideal bias whose detector never trips, for tests
* ============================================================================
* The switch would close only above 2.1 V, beyond the bench's supply.
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
rvcmt vdd vcm 100k
rvcmb vcm vss 100k
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
vset  settle vss 0
rpok  vdd pokb 1meg
spok  pokb vss vdd vss detector
.model detector sw vt=2.1 vh=0.025 ron=1 roff=1e12
.ends lia_bias
