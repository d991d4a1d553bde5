* ============================================================================
* lia_tia.spice  Two-stage Miller transimpedance amplifier
* ============================================================================

.subckt lia_tia vdd vss in out vcm ib fb

* The feedback network's top, fb, is a port that the cell above joins to out
* through the loop probe.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMPB   ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9   $ takes the 10 uA of ib, 2 uA per 4 um unit
XMPT   nb   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 4 uA reference for the tail
XMNB   nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail reference diode
XMNT   tail nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA tail, bandwidth for under 1% droop at 100 kHz

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

XM1    md   in   tail vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2   $ weak inversion, gm/I near 23
XM2    x    vcm  tail vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2   $ matched to XM1
XM3    md   md   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3   $ wide, so md sits high and XM1 stays saturated
XM4    x    md   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3   $ matched to XM3

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

XM5    out  x    vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3  $ common source, gm near 0.6 mS at 36 uA
XM6    out  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=20.9 as=20.9 pd=154.4 ps=154.4 $ 18 units, 36 uA fixed source

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

XRZ    x    z    vss  sky130_fd_pr__res_high_po_0p35 l=2.2          $ about 3 kOhm, moves the Miller zero into the left half plane
* The 4 pF Miller capacitor is four equal units, because the kit's MIM
* generator draws plates of at most 30 um a side.
XCC1   z    out  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ a quarter of 4 pF
XCC2   z    out  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ a quarter of 4 pF
XCC3   z    out  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ a quarter of 4 pF
XCC4   z    out  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ a quarter of 4 pF

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------

XRF1   fb   f1   vss  sky130_fd_pr__res_high_po_0p35 l=24.15        $ four 25 kOhm sections, R_f = 100 kOhm
XRF2   f1   f2   vss  sky130_fd_pr__res_high_po_0p35 l=24.15        $ equal section
XRF3   f2   f3   vss  sky130_fd_pr__res_high_po_0p35 l=24.15        $ equal section
XRF4   f3   in   vss  sky130_fd_pr__res_high_po_0p35 l=24.15        $ equal section
XCF    in   fb   sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ about 1 pF, zero in the feedback factor for phase margin

.ends lia_tia
