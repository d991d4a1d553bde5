* preamp_pair_noise: input noise of nfet_01v8 and pfet_01v8 pairs
* ============================================================================
* preamp_pair_noise.sp  Input pair noise, nfet_01v8 against pfet_01v8
* ============================================================================

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* nfet_01v8 pair, 720/5 um, 80 uA a side, input common mode 1.0 V
* ----------------------------------------------------------------------------
vcmn   gcmn 0   dc 1.0
vinn_p gnp  gcmn dc 0 ac 1
xmn1   dnp gnp  sn 0 sky130_fd_pr__nfet_01v8 w=720 l=5 nf=8 ad=26.1 as=26.1 pd=182.32 ps=182.32
xmn2   dnn gcmn sn 0 sky130_fd_pr__nfet_01v8 w=720 l=5 nf=8 ad=26.1 as=26.1 pd=182.32 ps=182.32
itailn sn  0    dc 160u
rdnp   vdd dnp  2k noisy=0
rdnn   vdd dnn  2k noisy=0

* ----------------------------------------------------------------------------
* pfet_01v8 pair, 720/5 um, 80 uA a side, input common mode 0.2 V
* ----------------------------------------------------------------------------
* The n-well is tied to the tail, as in the preamplifier, because body effect
* would add about 0.1 V to the source-gate voltage.
vcmp   gcmp 0   dc 0.2
vinp_p gpp  gcmp dc 0 ac 1
xmp1   dpp gpp  sp sp  sky130_fd_pr__pfet_01v8 w=720 l=5 nf=8 ad=26.1 as=26.1 pd=182.32 ps=182.32
xmp2   dpn gcmp sp sp  sky130_fd_pr__pfet_01v8 w=720 l=5 nf=8 ad=26.1 as=26.1 pd=182.32 ps=182.32
itailp vdd sp   dc 160u
rdpp   dpp 0    2k noisy=0
rdpn   dpn 0    2k noisy=0

.control
op
let vgs_n = v(gcmn) - v(sn)
let vsg_p = v(sp) - v(gcmp)
echo "vgs_nfet = $&vgs_n"
echo "vsg_pfet = $&vsg_p"
let gm_nfet = @m.xmn1.msky130_fd_pr__nfet_01v8[gm]
let gm_pfet = @m.xmp1.msky130_fd_pr__pfet_01v8[gm]
echo "gm_nfet_ua = $&gm_nfet"
echo "gm_pfet_ua = $&gm_pfet"
let vos_nfet_mv = (v(dnp) - v(dnn)) / (2k * gm_nfet) * 1e3
let vos_pfet_mv = (v(dpn) - v(dpp)) / (2k * gm_pfet) * 1e3
echo "vos_nfet_mv = $&vos_nfet_mv"
echo "vos_pfet_mv = $&vos_pfet_mv"

* points at 10 kHz, 100 kHz and 1 MHz, flicker part against the 1 MHz floor
noise v(dnp, dnn) vinn_p dec 1 10k 1meg
setplot previous
let vn = inoise_spectrum * 1e9
let vn_nfet_10k = vn[0]
let vn_nfet_1meg = vn[2]
let vflicker_nfet_10k = sqrt(vn[0]^2 - vn[2]^2)
echo "vn_nfet_10k = $&vn_nfet_10k"
echo "vn_nfet_1meg = $&vn_nfet_1meg"
echo "vflicker_nfet_10k = $&vflicker_nfet_10k"

noise v(dpp, dpn) vinp_p dec 1 10k 1meg
setplot previous
let vn = inoise_spectrum * 1e9
let vn_pfet_10k = vn[0]
let vn_pfet_1meg = vn[2]
let vflicker_pfet_10k = sqrt(vn[0]^2 - vn[2]^2)
echo "vn_pfet_10k = $&vn_pfet_10k"
echo "vn_pfet_1meg = $&vn_pfet_1meg"
echo "vflicker_pfet_10k = $&vflicker_pfet_10k"
.endc
.end
