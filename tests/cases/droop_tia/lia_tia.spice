* ============================================================================
* lia_tia.spice  Ideal tia with a 2% droop at 100 kHz, for tests
* ============================================================================
* 100 kOhm beside 3.2317 pF puts the feedback pole at 492.5 kHz, so |Rt| at
* 100 kHz is 0.980 of its value at 1 kHz.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in fb 100k
cf    in fb 3.2317p
eamp  out vss vcm in 1e6
rib   vdd ib 100k
.ends lia_tia
