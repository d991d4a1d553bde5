* ============================================================================
* lia_highpass.spice  MIM high-pass coupling with tunable pseudo-resistors
* ============================================================================

.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle

* ----------------------------------------------------------------------------
* Series capacitors
* ----------------------------------------------------------------------------
* Top plate on the transconductor side, so the bottom plate's substrate
* capacitance loads the preamplifier output and not the high-impedance node.
* Each 10 pF capacitor (about 12x the follower input capacitance of 0.85 pF)
* is eight equal units, because the kit's MIM generator draws plates of at
* most 30 um a side and both capacitors share one common-centroid array.
XCP1   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP2   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP3   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP4   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP5   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP6   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP7   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCP8   outp inp sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN1   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN2   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN3   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN4   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN5   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN6   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN7   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units
XCN8   outn inn sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ one of eight 1.27 pF units

* ----------------------------------------------------------------------------
* Pseudo-resistors
* ----------------------------------------------------------------------------
* Each n-well sits on the middle node, because a well at vdd would leak into
* outp and outn and pull them out of the follower window.
XMPA   midp midp outp midp sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long diode, leaks below gmin at zero bias
XMPB   midp midp vb   midp sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ back to back with XMPA
XMNA   midn midn outn midn sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XMPA
XMNB   midn midn vb   midn sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XMPB

* Parallel devices in subthreshold set the corner from vaj
XMPT   outp vaj vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ subthreshold, well on vb so its junctions sit at zero bias
XMNT   outn vaj vb vb sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XMPT

* ----------------------------------------------------------------------------
* Settle switches
* ----------------------------------------------------------------------------
* Native devices, because vb sits near 1.1 V and a body-biased nfet_01v8 with
* its gate at a 1.7 V supply leaves hundreds of megaohms there.
XMSP   outp settle vb vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ longest native bin, about 5 kOhm on, off at settle = 0
XMSN   outn settle vb vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMSP

.ends lia_highpass
