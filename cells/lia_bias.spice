* ============================================================================
* lia_bias.spice  Bias mirror, mid-supply reference and settle pulse
* ============================================================================

.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm settle

* ----------------------------------------------------------------------------
* Current mirror
* ----------------------------------------------------------------------------
* One diode takes the 10 uA bench current, and each block gets its own sunk
* copy. Separate instances keep the copies' mismatch draws independent.
XMN0   ibias     ibias vss vss sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VGS near 0.6 V at 10 uA, long for matching
XMN1   ib_preamp ibias vss vss sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the preamplifier
XMN2   ib_gm     ibias vss vss sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the transconductor
XMN3   ib_tia    ibias vss vss sky130_fd_pr__nfet_01v8 w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the tia
XMN4   tref      ibias vss vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2.5 uA for the settle timer

* ----------------------------------------------------------------------------
* Mid-supply reference
* ----------------------------------------------------------------------------
* Two equal res_high_po strings of 900 squares draw about 3 uA. The MIM
* capacitor keeps the preamplifier's and tia's gate kick off the node.
XRT    vdd  vcm vss sky130_fd_pr__res_high_po_0p35 l=315  $ 900 squares, about 290 kOhm
XRB    vcm  vss vss sky130_fd_pr__res_high_po_0p35 l=315  $ matched to XRT
XCV    vcm  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50      $ 5 pF, corner near 200 kHz with 145 kOhm

* ----------------------------------------------------------------------------
* Settle timer
* ----------------------------------------------------------------------------
* The timing capacitor charges from a copy of ibias, so the pulse cannot end
* before the bench current is there. About 45 nA into 5 pF crosses the
* inverter threshold near 50 us after ibias starts to flow.
XMP4   tref tref vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the timer mirror
XMP5   tcap tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1:57 down, charges the timer
XCT    tcap vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50      $ 5 pF timing capacitor

* Inverter chain, settle high while tcap is low
XMP6   t1 tcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMN6   t1 tcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMP7   t2 t1   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharpens the edge
XMN7   t2 t1   vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ sharpens the edge
XMP8   settle t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the high-pass switch gates
XMN8   settle t2 vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the high-pass switch gates

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_ibias   ibias  vss 10f
cw_tref    tref   vss 2f
cw_tcap    tcap   vss 2f
cw_t1      t1     vss 2f
cw_t2      t2     vss 2f
cw_settle  settle vss 20f
cw_vcm     vcm    vss 20f

.ends lia_bias
