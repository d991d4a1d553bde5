* ============================================================================
* lia_preamp.spice  Folded-cascode preamplifier, gain gm1/gm2
* ============================================================================

.subckt lia_preamp vdd vss inp inn outp outn vcm ib bw cmsp cmsn g2p g2n foldp foldn bgp bgn

* The three local loops are opened at ports (cmsp/cmsn to outp/outn, g2p/g2n
* to outp/outn, bgp/bgn to foldp/foldn) and closed in the cell above, where
* the stability bench can probe them. The cell holds kit devices only, so that
* its layout can be checked against it.

* ----------------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------------
xpb      ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=40   l=2    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ unit diode, 10 uA
xpnb     nb      ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=40   l=2    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ unit copy into the sink reference
xpcr     cmfb    ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=40   l=2    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ unit copy into the CMFB replica
xpg2     g2b     ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=20   l=2          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half unit into the gm2 tail reference
xnb      nb      nb      nbs     vss   sky130_fd_pr__nfet_01v8 w=20   l=4          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink reference, 1/8 of a sink
xrnb1    nbs     nbr1    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ four 5 kOhm units, eight times a sink
xrnb2    nbr1    nbr2    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrnb1
xrnb3    nbr2    nbr3    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrnb1
xrnb4    nbr3    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrnb1
xpcb     vcp     vcp     vdd     vdd   sky130_fd_pr__pfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow diode, one saturation voltage below the top sources
xnvc     vcp     nb      vcs     vss   sky130_fd_pr__nfet_01v8 w=20   l=4          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit sink for the cascode bias
xrvc1    vcs     vcr1    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ 20 kOhm in four units, as the xrnb chain
xrvc2    vcr1    vcr2    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrvc1
xrvc3    vcr2    vcr3    vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrvc1
xrvc4    vcr3    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrvc1
xn2r     g2b     g2b     vss     vss   sky130_fd_pr__nfet_01v8 w=18   l=4          ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm2 tail reference, 5 uA

* ----------------------------------------------------------------------------
* Input pair, n-well on the tail
* ----------------------------------------------------------------------------
xpt      tail    ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=640  l=2    nf=32 ad=185.6 as=185.6 pd=1299 ps=1299 $ 16 units, 160 uA, low saturation voltage
xp1p     foldn   inp     tail    tail  sky130_fd_pr__pfet_01v8 w=720  l=5    nf=8  ad=208.8 as=208.8 pd=1445 ps=1445 $ flicker-limited pair, gm1 near 1 mA/V
xp1n     foldp   inn     tail    tail  sky130_fd_pr__pfet_01v8 w=720  l=5    nf=8  ad=208.8 as=208.8 pd=1445 ps=1445 $ matched to xp1p

* ----------------------------------------------------------------------------
* Folding sinks
* ----------------------------------------------------------------------------
xnsp     foldp   nb      degp    vss   sky130_fd_pr__nfet_01v8 w=160  l=4    nf=8  ad=46.4 as=46.4 pd=324.6 ps=324.6 $ 80 uA, degenerated for noise and match
xnsn     foldn   nb      degn    vss   sky130_fd_pr__nfet_01v8 w=160  l=4    nf=8  ad=46.4 as=46.4 pd=324.6 ps=324.6 $ matched to xnsp
xrsp1    degp    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ two 5 kOhm units, 0.2 V at 80 uA, wide for 0.1 % match
xrsp2    degp    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ as xrsp1
xrsn1    degn    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ matched to xrsp1
xrsn2    degn    vss     vss   sky130_fd_pr__res_high_po_5p73 l=87.4 $ matched to xrsp1

* ----------------------------------------------------------------------------
* Common-mode feedback, triode sense
* ----------------------------------------------------------------------------
xncp     foldp   cmfb    cmp     vss   sky130_fd_pr__nfet_01v8 w=20   l=2          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA under CMFB control
xncn     foldn   cmfb    cmn     vss   sky130_fd_pr__nfet_01v8 w=20   l=2          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xncp
xtpp     cmp     cmsp    vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, senses outp
xtpn     cmp     cmsn    vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, senses outn
xtnp     cmn     cmsp    vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, senses outp
xtnn     cmn     cmsn    vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, senses outn
xncr     cmfb    cmfb    cmr     vss   sky130_fd_pr__nfet_01v8 w=20   l=2          ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of xncp
xtr1     cmr     vcm     vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica triode at vcm
xtr2     cmr     vcm     vss     vss   sky130_fd_pr__nfet_01v8 w=2    l=3          ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica triode at vcm

* ----------------------------------------------------------------------------
* Regulated cascodes on the folding nodes
* ----------------------------------------------------------------------------
xbp      gcp     bgp     vss     vss   sky130_fd_pr__nfet_01v8 w=4    l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster, weak inversion at 2.5 uA
xbn      gcn     bgn     vss     vss   sky130_fd_pr__nfet_01v8 w=4    l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xbp
xplp     gcp     ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=10   l=2          ad=2.9 as=2.9 pd=20.58 ps=20.58 $ booster load, quarter unit
xpln     gcn     ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=10   l=2          ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xplp
xkp      vss     gcp     vss     vss   sky130_fd_pr__nfet_01v8 w=12   l=12         ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.2 pF, sets the booster loop near 5 MHz
xkn      vss     gcn     vss     vss   sky130_fd_pr__nfet_01v8 w=12   l=12         ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xkp
xcp      outp    gcp     foldp   vss   sky130_fd_pr__nfet_01v8 w=40   l=1    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode, low saturation voltage
xcn      outn    gcn     foldn   vss   sky130_fd_pr__nfet_01v8 w=40   l=1    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matched to xcp

* ----------------------------------------------------------------------------
* PMOS cascode sources
* ----------------------------------------------------------------------------
xpsp     topp    ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=40   l=2    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ unit, 10 uA
xpsn     topn    ib      vdd     vdd   sky130_fd_pr__pfet_01v8 w=40   l=2    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matched to xpsp
xpcp     outp    vcp     topp    vdd   sky130_fd_pr__pfet_01v8 w=40   l=1    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ plain cascode
xpcn     outn    vcp     topn    vdd   sky130_fd_pr__pfet_01v8 w=40   l=1    nf=2  ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matched to xpcp

* ----------------------------------------------------------------------------
* gm2 doublet, gates on the outputs
* ----------------------------------------------------------------------------
xga1a    outp    g2p     t2a     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair a, wide side, four units of the narrow side for a 4:1 ratio
xga1b    outp    g2p     t2a     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xga1a
xga1c    outp    g2p     t2a     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xga1a
xga1d    outp    g2p     t2a     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xga1a
xga2     outn    g2n     t2a     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair a, narrow side
xgb1     outp    g2p     t2b     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair b, narrow side
xgb2a    outn    g2n     t2b     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair b, wide side, four units of the narrow side for a 4:1 ratio
xgb2b    outn    g2n     t2b     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgb2a
xgb2c    outn    g2n     t2b     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgb2a
xgb2d    outn    g2n     t2b     vss   sky130_fd_pr__nfet_01v8 w=4    l=2          ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgb2a
xn2a     t2a     g2b     vss     vss   sky130_fd_pr__nfet_01v8 w=3    l=4          ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail a, 1/6 of xn2r
xn2b     t2b     g2b     vss     vss   sky130_fd_pr__nfet_01v8 w=3    l=4          ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail b, matched to xn2a

* ----------------------------------------------------------------------------
* Bandwidth capacitors
* ----------------------------------------------------------------------------
xip      bwb     bw      vdd     vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.5        ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
xin      bwb     bw      vss     vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5        ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmcp     capp    outp    capp    capp  sky130_fd_pr__pfet_01v8 w=160  l=20   nf=8  ad=46.4 as=46.4 pd=324.6 ps=324.6 $ accumulation capacitor in its own n-well, about 26 pF
xmcn     capn    outn    capn    capn  sky130_fd_pr__pfet_01v8 w=160  l=20   nf=8  ad=46.4 as=46.4 pd=324.6 ps=324.6 $ matched to xmcp
xswp     capp    bwb     vss     vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5        ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closed for bw = 0
xswn     capn    bwb     vss     vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5        ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closed for bw = 0

.ends lia_preamp
