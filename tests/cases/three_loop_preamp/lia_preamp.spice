* ============================================================================
* lia_preamp.spice  Ideal preamplifier with three two-pole loops, for tests
* ============================================================================
* Each loop gain is T0/((1 + s/w1)(1 + s/w2)) as seen at its probe. The known
* answers are the root of |T| = 1 and 180 degrees plus the phase of T there.
*
*   loop                T0     f1       f2       unity       margin
*   common mode         1e4    100 Hz   3 MHz    953.1 kHz   72.38 deg
*   gm2, differential   3e3    100 Hz   500 kHz  265.1 kHz   62.09 deg
*   regulated cascode   100    100 kHz  15 MHz   8.660 MHz   60.66 deg
*
* For the common-mode loop, (1 + (f/f1)^2)(1 + (f/f2)^2) = T0^2 gives
* f = 953.1 kHz, and 180 - atan(f/f1) - atan(f/f2) = 180 - 89.99 - 17.62
* = 72.38 degrees. The gm2 loop loses 89.98 and 27.93 degrees, the cascode
* loop 89.34 and 30.00. The loops are kept apart in frequency and margin,
* so a figure taken from the wrong loop is seen. The bw pin is ignored.
*
* Every driver has 1 kOhm of output resistance and every sense port 1 kOhm
* to an AC ground, so that the current injection carries as much weight as
* the voltage injection and a slip in either is seen. An output drives two
* sense ports and keeps a third of its source gain (3e4 and 9e3), and a fold
* node drives one and keeps half of it (200).
.subckt lia_preamp vdd vss inp inn outp outn vcm ib bw cmsp cmsn g2p g2n foldp foldn bgp bgn
rib    vdd ib 100k

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
bcm    cm0 vss v = 3e4*((v(cmsp) + v(cmsn))/2 - v(vcm))
rcm1   cm0 cm1 1k
ccm1   cm1 vss 1.591549u
ecm2   cm2 vss cm1 vss 1
rcm3   cm2 cm3 1k
ccm3   cm3 vss 53.05165p
ecm    ycm vss cm3 vss 1

* ----------------------------------------------------------------------------
* gm2 loop, closed-loop gain of 100 from the inputs
* ----------------------------------------------------------------------------
bdm    dm0 vss v = 9e3*((v(g2p) - v(g2n))/2 - 50*(v(inp) - v(inn)))
rdm1   dm0 dm1 1k
cdm1   dm1 vss 1.591549u
edm2   dm2 vss dm1 vss 1
rdm3   dm2 dm3 1k
cdm3   dm3 vss 318.3099p
edm    ydm vss dm3 vss 1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
ep1    op1 vcm ycm vss -1
ep2    op2 op1 ydm vss -1
rop    op2 outp 1k
en1    on1 vcm ycm vss -1
en2    on2 on1 ydm vss 1
ron    on2 outn 1k

rcsp   cmsp vcm 1k
rcsn   cmsn vcm 1k
rg2p   g2p  vcm 1k
rg2n   g2n  vcm 1k

* ----------------------------------------------------------------------------
* Regulated cascodes around 0.6 V
* ----------------------------------------------------------------------------
vfold  fref vss 0.6

ecp0   cp0 vss fref bgp 200
rcp1   cp0 cp1 1k
ccp1   cp1 vss 1.591549n
ecp2   cp2 vss cp1 vss 1
rcp3   cp2 cp3 1k
ccp3   cp3 vss 10.61033p
ecp4   cp4 fref cp3 vss 1
rcp    cp4 foldp 1k
rbgp   bgp fref 1k

ecn0   cn0 vss fref bgn 200
rcn1   cn0 cn1 1k
ccn1   cn1 vss 1.591549n
ecn2   cn2 vss cn1 vss 1
rcn3   cn2 cn3 1k
ccn3   cn3 vss 10.61033p
ecn4   cn4 fref cn3 vss 1
rcn    cn4 foldn 1k
rbgn   bgn fref 1k
.ends lia_preamp
