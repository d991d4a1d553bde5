* ============================================================================
* lia_bias.spice  Ideal bias with a switch for a supply detector, for tests
* ============================================================================
* pokb is pulled to vss above 1.55 V of rising supply and released below
* 1.50 V of falling supply. With vcm driven at the supply, the 1 MOhm pull-up
* is the only load on vdd.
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
.model detector sw vt=1.525 vh=0.025 ron=1 roff=1e12
.ends lia_bias
