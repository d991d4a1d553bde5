* ============================================================================
* lia_bias.spice  Bias mirror, references, supply detector and settle pulse
* ============================================================================

.subckt lia_bias vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle

* ----------------------------------------------------------------------------
* Current mirror
* ----------------------------------------------------------------------------
XMN0   ibias     ibias vss vss sky130_fd_pr__nfet_01v8 w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VGS near 0.6 V at 10 uA, long for matching
XMN1   ib_preamp ibias vss vss sky130_fd_pr__nfet_01v8 w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the preamplifier
XMN2   ib_gm     ibias vss vss sky130_fd_pr__nfet_01v8 w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the transconductor
XMN3   ib_tia    ibias vss vss sky130_fd_pr__nfet_01v8 w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy for the tia
XMN4   tref      ibias vss vss sky130_fd_pr__nfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2.5 uA into the PMOS mirror
XMP4   tref      tref  vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS diode, 2.5 uA, long against the supply

* ----------------------------------------------------------------------------
* Mid-supply reference
* ----------------------------------------------------------------------------
* Two equal res_high_po strings of 900 squares draw about 3 uA, each in six
* units so that the layout can interleave them. The MIM capacitor keeps the
* tia's gate kick off the node.
XRT1   vdd   vt1   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ sixth of 290 kOhm
XRT2   vt1   vt2   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRT3   vt2   vt3   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRT4   vt3   vt4   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRT5   vt4   vt5   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRT6   vt5   vcm   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRB1   vcm   vl1   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ matched to XRT1
XRB2   vl1   vl2   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRB3   vl2   vl3   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRB4   vl3   vl4   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRB5   vl4   vl5   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XRB6   vl5   vss   vss sky130_fd_pr__res_high_po_0p35 l=52.5   $ series unit
XCV1   vcm  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25      $ quarter of 5 pF, corner near 200 kHz with 145 kOhm
XCV2   vcm  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25      $ unit
XCV3   vcm  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25      $ unit
XCV4   vcm  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25      $ unit

* ----------------------------------------------------------------------------
* Preamplifier common-mode reference
* ----------------------------------------------------------------------------
* A copy of the bench current through a resistor and an NMOS diode gives a
* level that does not follow the supply. It moves with the bench current
* much as vb does, so a bench current still rising after the pulse moves the
* coupled nodes and vb together.
XMP9   cmref  tref  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 uA copy of XMP4
XRC1   cmref  vc0   vss sky130_fd_pr__res_high_po_0p35 l=37   $ 80 mV at 2.5 uA
XRC2   vc0    vc1   vss sky130_fd_pr__res_high_po_0p35 l=53   $ series unit
XRC3   vc1    vgc   vss sky130_fd_pr__res_high_po_0p35 l=53   $ series unit
XMC    vgc    vgc   vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ VGS near 0.6 V at 2.5 uA
XCC    cmref  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ 0.8 pF against the CMFB replica's kick

* ----------------------------------------------------------------------------
* Supply detector
* ----------------------------------------------------------------------------
* The supply is valid once the PTAT drop on XRN1 and XRN2 exceeds the
* difference of the emitters' VBE. XRL1 to XRL20 bleed a current proportional
* to dtop through XRS1 to XRS4, which scales the bandgap level up to the trip.
* XMH shorts the last part of the bleed while the supply is invalid, which
* lowers dtop and gives the hysteresis.
XRS1   vdd   ds1   vss sky130_fd_pr__res_high_po_0p35 l=58     $ quarter of 214 kOhm, scales the trip
XRS2   ds1   ds2   vss sky130_fd_pr__res_high_po_0p35 l=58     $ series unit
XRS3   ds2   ds3   vss sky130_fd_pr__res_high_po_0p35 l=58     $ series unit
XRS4   ds3   dtop  vss sky130_fd_pr__res_high_po_0p35 l=58     $ series unit
XRL1   dtop  dl1   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ twentieth of the 1.1 MOhm bleed
XRL2   dl1   dl2   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL3   dl2   dl3   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL4   dl3   dl4   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL5   dl4   dl5   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL6   dl5   dl6   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL7   dl6   dl7   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL8   dl7   dl8   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL9   dl8   dl9   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL10  dl9   dl10  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL11  dl10  dl11  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL12  dl11  dl12  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL13  dl12  dl13  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL14  dl13  dl14  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL15  dl14  dl15  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL16  dl15  dl16  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL17  dl16  dl17  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL18  dl17  dl18  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL19  dl18  dl19  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRL20  dl19  dhys  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit
XRH1   dhys  dh1   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ seventh of the hysteresis segment
XRH2   dh1   dh2   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XRH3   dh2   dh3   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XRH4   dh3   dh4   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XRH5   dh4   dh5   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XRH6   dh5   dh6   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XRH7   dh6   vss   vss sky130_fd_pr__res_high_po_0p35 l=54.3   $ series unit
XMH    dhys  pokb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ shorts XRH1 to XRH7 while invalid, long for a gentle operating point
XRPA1  dtop  pa1   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ sixteenth of R2 into the unit emitter
XRPA2  pa1   pa2   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA3  pa2   pa3   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA4  pa3   pa4   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA5  pa4   pa5   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA6  pa5   pa6   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA7  pa6   pa7   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA8  pa7   pa8   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA9  pa8   pa9   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA10 pa9   pa10  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA11 pa10  pa11  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA12 pa11  pa12  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA13 pa12  pa13  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA14 pa13  pa14  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA15 pa14  pa15  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPA16 pa15  da    vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPB
XRPB1  dtop  pb1   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ matched to XRPA1
XRPB2  pb1   pb2   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB3  pb2   pb3   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB4  pb3   pb4   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB5  pb4   pb5   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB6  pb5   pb6   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB7  pb6   pb7   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB8  pb7   pb8   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB9  pb8   pb9   vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB10 pb9   pb10  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB11 pb10  pb11  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB12 pb11  pb12  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB13 pb12  pb13  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB14 pb13  pb14  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB15 pb14  pb15  vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRPB16 pb15  db    vss sky130_fd_pr__res_high_po_0p35 l=54.25  $ series unit, interleaved with XRPA
XRN1   db    dn1   vss sky130_fd_pr__res_high_po_0p35 l=52     $ half of R1, 0.5 uA at the trip
XRN2   dn1   dq    vss sky130_fd_pr__res_high_po_0p35 l=52     $ series unit
XQA    vss vss da  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ unit emitter
XQB1   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB2   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB3   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB4   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB5   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB6   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB7   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units
XQB8   vss vss dq  sky130_fd_pr__pnp_05v5_W3p40L3p40          $ one of eight units

* comparator and output inverter
* dout is low while da is above db. It also rests low at a low supply, where
* the PMOS load cannot conduct, so the supply reads invalid there.
XMDA1  dmir  db    dtail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ half of 80 um2 against offset, weak inversion
XMDA2  dmir  db    dtail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second half, common centroid with XMDB
XMDB1  dout  da    dtail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to XMDA1
XMDB2  dout  da    dtail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to XMDA2
XRDT1  dtail dt1   vss sky130_fd_pr__res_high_po_0p35 l=65     $ sixth of the tail, near 0.5 uA from the emitter level
XRDT2  dt1   dt2   vss sky130_fd_pr__res_high_po_0p35 l=65     $ series unit
XRDT3  dt2   dt3   vss sky130_fd_pr__res_high_po_0p35 l=65     $ series unit
XRDT4  dt3   dt4   vss sky130_fd_pr__res_high_po_0p35 l=65     $ series unit
XRDT5  dt4   dt5   vss sky130_fd_pr__res_high_po_0p35 l=65     $ series unit
XRDT6  dt5   vss   vss sky130_fd_pr__res_high_po_0p35 l=65     $ series unit
XMDL   dmir  dmir  vdd   vdd sky130_fd_pr__pfet_01v8 w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, 64 um2 halves the trip's spread
XMDM   dout  dmir  vdd   vdd sky130_fd_pr__pfet_01v8 w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMDL

XMP10  pokb  dout  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current near the trip
XMN10  pokb  dout  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current near the trip

* ----------------------------------------------------------------------------
* Preamplifier common-mode sense
* ----------------------------------------------------------------------------
* A copy of the preamplifier's triode common-mode detector. The reference
* branch holds two triodes at cmref, as the preamplifier's replica does, and
* the sense branch six triodes on its outputs at the same current, so sdet
* falls once each output triode carries a third of a replica triode's current.
* The trip sits near 230 mV under cmref. The loop's own error, a current ratio
* in the same triodes, moves with it over the corners.
XMSA   sref  tref  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reference branch current, 64 um2 as the detector's loads
XMSB   sdet  tref  vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMSA
XMRD   sref  sref  sr    vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ replica of the loop's control device
XMRS   sdet  sref  ss    vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matched to XMRD
XTR1   sr    cmref vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ replica triode, near 0.1 V at the branch current
XTR2   sr    cmref vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ replica triode
XTS1   ss    senp  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on the preamplifier's outp
XTS2   ss    senp  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on outp
XTS3   ss    senp  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on outp
XTS4   ss    senn  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on the preamplifier's outn
XTS5   ss    senn  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on outn
XTS6   ss    senn  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ triode on outn

* cmok is high once the common mode is up
XMP12  cmok  sdet  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current
XMN12  cmok  sdet  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current
XMP13  cmokb cmok  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharpens the edge
XMN13  cmokb cmok  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ sharpens the edge

* ----------------------------------------------------------------------------
* Pulse limit
* ----------------------------------------------------------------------------
* A second timer runs from the supply detector alone, and settle falls once
* either timer is over. The sense can then no longer hold the pulse, so the DC
* operating point has settle low whatever the sense reads.
XMPL1  lc1   tref  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ six in series, about a tenth of XMP5's current
XMPL2  lc2   tref  lc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series unit
XMPL3  lc3   tref  lc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series unit
XMPL4  lc4   tref  lc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series unit
XMPL5  lc5   tref  lc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series unit
XMPL6  tlim  tref  lc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ series unit
XMNDL  tlim  pokb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ discharges the limit while the supply is low
XCL1   tlim  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ half of the 2.5 pF limit capacitor
XCL2   tlim  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ unit

* ----------------------------------------------------------------------------
* Settle timer
* ----------------------------------------------------------------------------
* The timer charges from a copy of the bench current once the supply is valid
* and the preamplifier's common mode is up. The discharge switches act on the
* capacitor itself, and XMPK holds it at the supply once the pulse is over.
* Both keep the chain's operating point from failing over to a transient one,
* which a weak node that the detector's hysteresis could flip did at ff_cold.
XMP5   tcap  tref  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1:110 down, charges the timer
XMND   tcap  pokb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ discharges the timer while the supply is low
XMNC   tcap  cmokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ discharges the timer while the common mode is low
XMPK   tcap  t1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper, weaker than either discharge path
XCT1   tcap  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ quarter of the 5 pF timing capacitor
XCT2   tcap  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ unit
XCT3   tcap  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ unit
XCT4   tcap  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25     $ unit

* gate chain, settle high while tcap and tlim are both low
* The limit enters behind the first inverter, so that the keeper still sees
* tcap alone. Gated from the limit, the keeper fought the sense's discharge
* switch and the chain's operating point was lost at ff_cold.
XMP6   t1 tcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMN6   t1 tcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMP14  tl tlim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMN14  tl tlim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, limits crowbar current on the slow edge
XMP7   t2 t1   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND, sharpens the edge
XMP15  t2 tl   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND, parallel to XMP7
XMN7   t2 t1   n7  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND, series half
XMN15  n7 tl   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND, series half
XMP8   settle t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the high-pass switch gates
XMN8   settle t2 vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the high-pass switch gates

.ends lia_bias
