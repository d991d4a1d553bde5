* ============================================================================
* lia_preamp.spice  Ideal preamplifier whose gm2 loop never reaches unity
* ============================================================================
* Deliberate test case: the cell of three_loop_preamp with the gm2 source
* gain cut from 9e3 to 1.5, so its loop gain is at most 0.5. The
* common-mode and cascode loops keep their 72.38 and 60.66 degrees.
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
* gm2 loop, below unity
* ----------------------------------------------------------------------------
bdm    dm0 vss v = 1.5*((v(g2p) - v(g2n))/2 - 50*(v(inp) - v(inn)))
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
