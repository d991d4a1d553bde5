* ============================================================================
* lia_bias.spice  Ideal bias whose supply current steps at 100 us, for tests
* ============================================================================
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
evcm  vcm vss vdd vss 0.5
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
vset  settle vss 0

* Deliberate test case: 20 uA more supply current from 100 us on, so the
* supply is the last quantity to settle.
bstep vdd vss i = time > 100u ? 20u : 0
.ends lia_bias
