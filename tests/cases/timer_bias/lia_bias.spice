* ============================================================================
* lia_bias.spice  Ideal bias with a timer node for the start-up cases
* ============================================================================
* The start-up cases read the timer node, so it sits at half the supply here.
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
evcm  vcm vss vdd vss 0.5
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
vset  settle vss 0
rtop  vdd tcap 1meg
rbot  tcap vss 1meg
.ends lia_bias
