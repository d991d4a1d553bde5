* ============================================================================
* lia_transconductor.spice  Rectifying FVF transconductor with gain code
* ============================================================================

.subckt lia_transconductor vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout

* The follower loops (xa to ga, xb to gb) and the tuning loop (oout to vtune)
* are opened at ports and closed in the cell above, where the stability
* benches probe them.

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* diode for the sunk 10 uA
XP0  ib   ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ W/L 10 keeps ib above 0.4 V at ss_cold

XPR  vb   ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of XP0 for the vb replica
XPC  vcas ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of XP0 for the cascode bias
XPN  nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of XP0 into the NMOS diode
XPT  rtop ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of XP0 into the tuning replica
XPQ  qtop ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of XP0 into the tuning reference

XN0  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion, low V_DSAT
XN1  pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stays saturated with pgate near 0.2 V at ss_cold

* degenerated follower sources
* The follower current sets V_GS of the input device, so its mismatch is
* input offset. Source resistors cut the PMOS share by about four, and the
* diode is fed from its own branch to keep the ib pin above 0.3 V.
* Each source resistor is four series units, so that the three can be
* interleaved in one row.
XRD1 vdd  rd1  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ quarter of 25.1 kOhm, 0.25 V at 10 uA, gm*R near 3
XRD2 rd1  rd2  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRD3 rd2  rd3  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRD4 rd3  psd  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XPD  pgate pgate psd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 320 um2, gm/I near 13
XRA1 vdd  ra1  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ matched to XRD1, 0.08 % sigma for the four
XRA2 ra1  ra2  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRA3 ra2  ra3  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRA4 ra3  psa  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XPA  xa   pgate psa vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ copy of XPD, sets the follower current
XRB1 vdd  rb1  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ matched to XRD1, 0.08 % sigma for the four
XRB2 rb1  rb2  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRB3 rb2  rb3  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XRB4 rb3  psb  vss sky130_fd_pr__res_high_po_2p85 l=54.15 $ series unit
XPB  xb   pgate psb vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ copy of XPD, sets the follower current

* ----------------------------------------------------------------------------
* Flipped voltage followers
* ----------------------------------------------------------------------------

* The input devices are drawn as two 80/5 units each and the mirror devices
* as 10/8 single fingers, the units of the common-centroid rows. Each keeps
* the finger width of the device it replaces, so both simulate alike.
XM1A1 xa  inp  sa  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ half of 800 um2, input offset sigma near 190 uV
XM1A2 xa  inp  sa  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ second half
XM2A1 sa  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of 160 um2, mirror reference matched to 0.35 %
XM2A2 sa  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half

XM1B1 xb  inn  sb  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matched to XM1A1
XM1B2 xb  inn  sb  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matched to XM1A2
XM2B1 sb  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM2A1
XM2B2 sb  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM2A2

* ----------------------------------------------------------------------------
* Degeneration array
* ----------------------------------------------------------------------------

* Every unit is two series triode devices with the middle on the centre tap,
* so R_deg(D) is the half from one follower source to the centre.

* always on
XR0A sa   vtune centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, 5 um wide so vtune stays 1.24 to 1.42 V over corners
XR0B sb   vtune centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, 5 um wide so vtune stays 1.24 to 1.42 V over corners

* gain0 group, one unit
XR1A sa   on0  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR1B sb   on0  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit

* gain1 group, two units
XR2A sa   on1  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR2B sb   on1  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR3A sa   on1  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR3B sb   on1  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit

* gain2 group, four units
XR4A sa   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR4B sb   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR5A sa   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR5B sb   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR6A sa   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR6B sb   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR7A sa   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit
XR7B sb   on2  centre vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal unit

* code inverters, a 1 turns the group off
* The PMOS sources and wells sit on vtune, so an enabled group's gates take
* the tuned level.
XG0P on0  gain0 vtune vtune sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XG0N on0  gain0 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XG1P on1  gain1 vtune vtune sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XG1N on1  gain1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XG2P on2  gain2 vtune vtune sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XG2N on2  gain2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* ----------------------------------------------------------------------------
* Tuning loop
* ----------------------------------------------------------------------------

* The loop sets vtune so that one array device matches a res_high_po
* reference of the tia feedback resistor's width. Both branches return
* through XRT, which places the replica's midpoint at 10 uA times XRS, the
* level of the follower sources, because a triode device's chord resistance
* equals its small-signal resistance at the mid voltage.
XRR  rtop vtune rbase vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of one array device, same size and body
XRQ1 qtop rbase vss sky130_fd_pr__res_high_po_0p35 l=19.9 $ two 20.8 kOhm sections in parallel, R_f's width, set G(000) near 1.2 mS at tt
XRQ2 qtop rbase vss sky130_fd_pr__res_high_po_0p35 l=19.9 $ second section, lowers the mismatch by a factor of 1.4
XRT  rbase vss  vss sky130_fd_pr__res_high_po_0p69 l=36.25 $ 20 uA puts the replica midpoint at the follower source level

* error amplifier, native input pair for its 0.45 V common mode
XAT  otail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA tail, a twentieth of XN0
XA1A omir  qtop otail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ longest native bin, half of 72 um2 for offset
XA1B omir  qtop otail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ second half, the pair drawn ABBA
XA2A ogate rtop otail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to XA1A
XA2B ogate rtop otail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to XA1B
XAL1 omir  omir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 160 um2, load mismatch under 0.5 mV
XAL2 ogate omir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to XAL1

* output stage, at the load's current density so ogate balances at omir
XO   oout ogate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ twice XAL2 at twice its current
XOS  oout nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XAT, 0.5 uA

* Miller capacitor with a nulling resistor above 1/gm of XO at every corner,
* so the feedforward zero stays in the left half plane
* The kit's MIM generator draws plates of at most 30 um, so the larger
* capacitors are written as equal units.
XCT1 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ sixth of 9.9 pF, loop crossing 28 to 80 kHz over corners
XCT2 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ unit
XCT3 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ unit
XCT4 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ unit
XCT5 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ unit
XCT6 zc   oout sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ unit
XRZ1 ogate z1 vss sky130_fd_pr__res_high_po_0p35 l=24.15 $ five 25 kOhm sections of R_f's geometry
XRZ2 z1   z2   vss sky130_fd_pr__res_high_po_0p35 l=24.15 $ series section
XRZ3 z2   z3   vss sky130_fd_pr__res_high_po_0p35 l=24.15 $ series section
XRZ4 z3   z4   vss sky130_fd_pr__res_high_po_0p35 l=24.15 $ series section
XRZ5 z4   zc   vss sky130_fd_pr__res_high_po_0p35 l=24.15 $ series section

* ----------------------------------------------------------------------------
* Gain-2 mirrors
* ----------------------------------------------------------------------------

* two copies of XM2A and of XM2B, in the same single-finger units
XM3A1 da  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2A, own instance for matching
XM3A2 da  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2A, own instance for matching
XM3A3 da  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2A, own instance for matching
XM3A4 da  ga   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2A, own instance for matching
XM3B1 db  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2B, own instance for matching
XM3B2 db  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2B, own instance for matching
XM3B3 db  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2B, own instance for matching
XM3B4 db  gb   vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XM2B, own instance for matching

* ----------------------------------------------------------------------------
* Steered cascodes and flip mirror
* ----------------------------------------------------------------------------

* ref high sends side B to iout and side A to the flip mirror
XC1  iout refh db  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for a small V_DSAT under the flip node
XC2  flip refh da  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for a small V_DSAT under the flip node
XC3  iout refl da  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for a small V_DSAT under the flip node
XC4  flip refl db  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for a small V_DSAT under the flip node

XPF1 flip flip vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ wide, flip node stays near 0.5 V at ss_cold
XPF2 flip flip vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ wide, flip node stays near 0.5 V at ss_cold
XPO1 iout flip vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ copy of XPF1, own instance for matching
XPO2 iout flip vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ copy of XPF2, own instance for matching

* ----------------------------------------------------------------------------
* Cascode bias and vb replica
* ----------------------------------------------------------------------------

XCB  vcas vcas cbs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of a cascode at half its current
XRC  cbs  vss  vss sky130_fd_pr__res_high_po_0p69 l=60 $ 10 uA puts the mirror drains near 0.28 V
XDC1 vcas vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, holds vcas while the gates switch
XDC2 vcas vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XDC3 vcas vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XDC4 vcas vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

XM1R1 vb  vb   sr  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ replica of XM1A1 at the same current
XM1R2 vb  vb   sr  vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ replica of XM1A2
XRS  sr   vss  vss sky130_fd_pr__res_high_po_0p69 l=85 $ 10 uA puts the follower sources near 0.4 V, mid window
XDB  vb   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against high-pass settle charge

* ----------------------------------------------------------------------------
* Reference buffer
* ----------------------------------------------------------------------------

XI1P refn ref  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XI1N refn ref  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XI2P refp refn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XI2N refp refn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* The gates swing from vss to vcas through NMOS pull-ups, because a PMOS with
* its source at vcas is below threshold. Strong pull-ups and weak pull-downs
* make each edge rise before the other falls, so a mirror drain never floats.
XUH  vcas refp refh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise to vcas
XDH  refh refn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall for overlap
XUL  vcas refn refl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise to vcas
XDL  refl refp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall for overlap

.ends lia_transconductor
