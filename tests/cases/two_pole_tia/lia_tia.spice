* ============================================================================
* lia_tia.spice  Two-pole ideal amplifier with 100 kOhm feedback, for tests
* ============================================================================
* Loop gain 1e4 with poles at 100 Hz and 2 MHz and a feedback factor of one,
* so unity gain falls at 0.910 MHz with a phase margin of 65.5 degrees. The
* 100 Ohm output resistance keeps the current injection finite.
.subckt lia_tia vdd vss in out vcm ib fb
rf    in fb 100k
e1    n1 vss vcm in 1e4
r1    n1 n2 1meg
c1    n2 vss 1.59155n
e2    n3 vss n2 vss 1
r2    n3 n4 1k
c2    n4 vss 79.577p
e3    n5 vss n4 vss 1
r3    n5 out 100
rib   vdd ib 100k

.ends lia_tia
