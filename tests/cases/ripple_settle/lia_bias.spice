* ============================================================================
* lia_bias.spice  Ideal bias that pulses settle below 1.69 V, for tests
* ============================================================================
* Every trough of 20 mV of ripple on 1.7 V gives one pulse.
.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle
evcm  vcm vss vdd vss 0.5
bcm   cmref vss v = min(0.8, 0.5 * v(vdd, vss))
rib   ibias vss 60k
rpre  ib_preamp vss 100k
rgm   ib_gm vss 100k
rtia  ib_tia vss 100k
bset  settle vss v = v(vdd, vss) < 1.69 ? v(vdd, vss) : 0
.ends lia_bias
