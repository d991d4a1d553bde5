* ============================================================================
* lia_tia.spice  Ideal transimpedance of 100 kOhm, not the product
* ============================================================================
.subckt lia_tia vdd vss in out vcm ib fb
rf    in fb 100k
eamp  out vss vcm in 1e6
rib   vdd ib 100k
.ends lia_tia
