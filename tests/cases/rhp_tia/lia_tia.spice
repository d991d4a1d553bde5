* ============================================================================
* lia_tia.spice  Two-pole ideal amplifier, one pole unstable, for tests
* ============================================================================
* As the two-pole test cell, but the 100 Hz pole lies in the right half
* plane (negative resistor), so the loop phase rises to +65.5 degrees at the
* 0.910 MHz crossing. The margin is 180 + 65.5 - 360 = -114.5 degrees, and an
* unfolded reading would show 245.5.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in fb 100k
e1    n1 vss vcm in 1e4
r1    n1 n2 -1meg
c1    n2 vss 1.59155n
e2    n3 vss n2 vss 1
r2    n3 n4 1k
c2    n4 vss 79.577p
e3    n5 vss n4 vss 1
r3    n5 out 100
rib   vdd ib 100k

.ends lia_tia
