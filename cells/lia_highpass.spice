* ============================================================================
* lia_highpass.spice  MIM high-pass coupling with tunable pseudo-resistors
* ============================================================================

.subckt lia_highpass vdd vss inp inn outp outn vb vaj settle

* ----------------------------------------------------------------------------
* Series capacitors
* ----------------------------------------------------------------------------
* Top plate on the transconductor side, so the bottom plate's substrate
* capacitance loads the preamplifier output and not the high-impedance node.
XCP    outp inp sky130_fd_pr__cap_mim_m3_1 w=71 l=71   $ 10 pF, about 12x the follower input capacitance of 0.85 pF
XCN    outn inn sky130_fd_pr__cap_mim_m3_1 w=71 l=71   $ matched to XCP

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

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_inp   inp  vss 1p
cw_inn   inn  vss 1p
cw_outp  outp vss 10f
cw_outn  outn vss 10f
cw_midp  midp vss 2f
cw_midn  midn vss 2f

.ends lia_highpass
