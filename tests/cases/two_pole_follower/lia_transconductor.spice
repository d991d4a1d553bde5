* ============================================================================
* lia_transconductor.spice  Ideal transconductor with two-pole follower loops
* ============================================================================
* Each follower loop gain is k T0/((1 + s/w1)(1 + s/w2)), with k = 3 when
* gain2 is high and 1 otherwise. The followers differ on purpose, so a figure
* taken from the wrong follower or the wrong code is seen.
*
*   loop           T0    f1      f2       unity       margin
*   A, code 000    100   10 kHz  4 MHz    971.7 kHz   76.94 deg
*   B, code 000    20    10 kHz  1 MHz    196.0 kHz   81.83 deg
*   A, code 111    300   10 kHz  4 MHz    2.534 MHz   57.87 deg
*   B, code 111    60    10 kHz  1 MHz    530.0 kHz   63.16 deg
*
* Unity solves (1 + (f/f1)^2)(1 + (f/f2)^2) = (k T0)^2 and the margin is
* 180 - atan(f/f1) - atan(f/f2), for A at code 000 180 - 89.41 - 13.65
* = 76.94 degrees.
*
* Each x node is driven through 1 kOhm and each gate has 1 kOhm to an AC
* ground, so that the current injection carries as much weight as the
* voltage injection. The loop keeps half of the source gain (200 and 40).
*
* The tuning loop from oout to vtune is built the same way, with T0 = 50
* (150 at code 111), f1 = 1 kHz and f2 = 200 kHz: unity at 48.58 kHz with
* 77.53 degrees, and at code 111 126.7 kHz with 58.10 degrees.
.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout
vbias  vb vss 0.95
bg     iout vss i = 2/1780*(v(inp)-v(inn))*(2*v(ref,vss)/v(vdd,vss)-1)*(1-(4*v(gain2,vss)+2*v(gain1,vss)+v(gain0,vss))/v(vdd,vss)/8)
rib    vdd ib 100k

* ----------------------------------------------------------------------------
* Follower loops around 0.5 V
* ----------------------------------------------------------------------------
vgref  gref vss 0.5
bk     k vss v = v(gain2,vss) > 0.5*v(vdd,vss) ? 3 : 1

ba0    a0 vss v = 200*v(k)*(v(gref) - v(ga))
ra1    a0 a1 1k
ca1    a1 vss 15.91549n
ea2    a2 vss a1 vss 1
ra3    a2 a3 1k
ca3    a3 vss 39.78874p
ea4    a4 gref a3 vss 1
rxa    a4 xa 1k
rga    ga gref 1k

bb0    b0 vss v = 40*v(k)*(v(gref) - v(gb))
rb1    b0 b1 1k
cb1    b1 vss 15.91549n
eb2    b2 vss b1 vss 1
rb3    b2 b3 1k
cb3    b3 vss 159.1549p
eb4    b4 gref b3 vss 1
rxb    b4 xb 1k
rgb    gb gref 1k

* ----------------------------------------------------------------------------
* Tuning loop around 1.3 V
* ----------------------------------------------------------------------------
vtref  tref vss 1.3
bt0    t0 vss v = 100*v(k)*(v(tref) - v(vtune))
rt1    t0 t1 1k
ct1    t1 vss 159.1549n
et2    t2 vss t1 vss 1
rt3    t2 t3 1k
ct3    t3 vss 795.7747p
et4    t4 tref t3 vss 1
rxt    t4 oout 1k
rgt    vtune tref 1k

.ends lia_transconductor
