# ============================================================================
# lia_preamp.tcl  Preamplifier layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vdd 1000 vss 1000 tail 1000}
set pairs {
    {outp  outn}  {foldp foldn} {inp   inn}   {gcp   gcn}
    {cmsp  cmsn}  {g2p   g2n}   {bgp   bgn}   {topp  topn}
    {degp  degn}  {capp  capn}  {cmp   cmn}   {t2a   t2b}
}
set ports {vdd vss inp inn outp outn vcm ib bw cmsp cmsn g2p g2n foldp foldn bgp bgn}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Bias chains outside, degeneration units in common-centroid order inside.
proc resistors {} {
    set unit 87.4
    row res single [list [list vss p [list \
        [list xrnb1 res $unit nbs  nbr1] \
        [list xrnb2 res $unit nbr1 nbr2] \
        [list xrnb3 res $unit nbr2 nbr3] \
        [list xrnb4 res $unit nbr3 vss ] \
        [list xrsd1 res $unit vss  vss ] \
        [list xrsp1 res $unit degp vss ] \
        [list xrsn1 res $unit degn vss ] \
        [list xrsn2 res $unit degn vss ] \
        [list xrsp2 res $unit degp vss ] \
        [list xrsd2 res $unit vss  vss ] \
        [list xrvc4 res $unit vcr3 vss ] \
        [list xrvc3 res $unit vcr2 vcr3] \
        [list xrvc2 res $unit vcr1 vcr2] \
        [list xrvc1 res $unit vcs  vcr1] \
    ]]]
}

# Sink fingers interdigitated ABBA, the reference and cascode-bias sinks of the
# same size at the ends.
proc sinks {} {
    #        name     model     w    l  nf m  d      g    s
    set a   {xnsp     nfet_01v8 20   4  1  1  foldp  nb   degp}
    set b   {xnsn     nfet_01v8 20   4  1  1  foldn  nb   degn}
    set items [list \
        {xnb      nfet_01v8 20   4  1  1  nb     nb   nbs} \
        {xnsd1    nfet_01v8 20   4  1  1  vss    vss  vss} "|"]
    set index 0
    foreach letter {a b b a a b b a a b b a a b b a} {
        set spec [set $letter]
        lappend items [lreplace $spec 0 0 "[lindex $spec 0]_[incr index]"]
    }
    lappend items "|" \
        {xnsd2    nfet_01v8 20   4  1  1  vss    vss  vss} \
        {xnvc     nfet_01v8 20   4  1  1  vcp    nb   vcs}
    row sinks single [list [list vss p $items]]
}

# Regulated cascodes, their boosters and the triode sense devices, mirrored
# about the axis; the CMFB replica sits on it.
proc cascodes {} {
    #   name      model     w    l  nf m  d      g    s
    row cascode single [list [list vss p {
        {xkp      nfet_01v8 12  12  1  1  vss    gcp  vss}
        {xbp      nfet_01v8  4   1  1  1  gcp    bgp  vss}
        {xcp      nfet_01v8 20   1  2  1  outp   gcp  foldp}
        {xncp     nfet_01v8 20   2  1  1  foldp  cmfb cmp}
        {xtpp     nfet_01v8  2   3  1  1  cmp    cmsp vss}
        {xtpn     nfet_01v8  2   3  1  1  cmp    cmsn vss}
        |
        {xtr1     nfet_01v8  2   3  1  1  cmr    vcm  vss}
        {xncr     nfet_01v8 20   2  1  1  cmfb   cmfb cmr}
        {xtr2     nfet_01v8  2   3  1  1  cmr    vcm  vss}
        |
        {xtnp     nfet_01v8  2   3  1  1  cmn    cmsp vss}
        {xtnn     nfet_01v8  2   3  1  1  cmn    cmsn vss}
        {xncn     nfet_01v8 20   2  1  1  foldn  cmfb cmn}
        {xcn      nfet_01v8 20   1  2  1  outn   gcn  foldn}
        {xbn      nfet_01v8  4   1  1  1  gcn    bgn  vss}
        {xkn      nfet_01v8 12  12  1  1  vss    gcn  vss}
    }]]
}

# The gm2 doublet in 4/2 units: wide sides a1 and b2 (four units each) on the
# diagonals, narrow sides a2 and b1 stacked on the axis.
proc gm2_quad {} {
    #        name model     w  l  nf m  d    g   s
    set a1  {xga1 nfet_01v8 4  2  1  1  outp g2p t2a}
    set a2  {xga2 nfet_01v8 4  2  1  1  outn g2n t2a}
    set b1  {xgb1 nfet_01v8 4  2  1  1  outp g2p t2b}
    set b2  {xgb2 nfet_01v8 4  2  1  1  outn g2n t2b}
    foreach name {lower upper} pattern {{a1 b2 a2 b2 a1} {b2 a1 b1 a1 b2}} {
        set quad {}
        foreach letter $pattern {
            set spec [set $letter]
            lappend quad [lreplace $spec 0 0 "[lindex $spec 0]_[incr count($letter)]"]
        }
        if {$name eq "lower"} {
            set items [list \
                {xswp nfet_01v8  4   0.5 1 1 capp bwb vss} \
                {xn2a nfet_01v8  3   4   1 1 t2a  g2b vss} | {*}$quad | \
                {xn2b nfet_01v8  3   4   1 1 t2b  g2b vss} \
                {xswn nfet_01v8  4   0.5 1 1 capn bwb vss}]
        } else {
            set items [list \
                {xn2r nfet_01v8 18   4   1 1 g2b  g2b vss} | {*}$quad | \
                {xin  nfet_01v8  1   0.5 1 1 bwb  bw  vss}]
        }
        row gm2_$name single [list [list vss p $items]]
    }
}

# Bias mirrors on the axis, cascode sources and booster loads mirrored.
proc pmos_sources {} {
    #   name      model     w    l  nf m  d      g    s
    row sources single [list [list vdd n {
        {xplp     pfet_01v8 10   2  1  1  gcp    ib   vdd}
        {xpsp     pfet_01v8 20   2  2  1  topp   ib   vdd}
        {xpcp     pfet_01v8 20   1  2  1  outp   vcp  topp}
        |
        {xpb      pfet_01v8 20   2  2  1  ib     ib   vdd}
        {xpnb     pfet_01v8 20   2  2  1  nb     ib   vdd}
        {xpcr     pfet_01v8 20   2  2  1  cmfb   ib   vdd}
        {xpg2     pfet_01v8 20   2  1  1  g2b    ib   vdd}
        {xpcb     pfet_01v8  4   2  1  1  vcp    vcp  vdd}
        {xip      pfet_01v8  2   0.5 1 1  bwb    bw   vdd}
        |
        {xpcn     pfet_01v8 20   1  2  1  outn   vcp  topn}
        {xpsn     pfet_01v8 20   2  2  1  topn   ib   vdd}
        {xpln     pfet_01v8 10   2  1  1  gcn    ib   vdd}
    }]]
    row tail single [list [list vdd n {
        {xpt      pfet_01v8 20   2 32  1  tail   ib   vdd}
    }]]
}

# Input pair: unit fingers ABBA over BAAB in one n-well on the tail, with a
# shorted dummy finger at each end of both rows and a tap strip beside every
# finger pair.
proc input_pair {} {
    #          name  model     w  l nf m d     g    s
    set a     {xp1p  pfet_01v8 90 5 1 1 foldn inp  tail}
    set b     {xp1n  pfet_01v8 90 5 1 1 foldp inn  tail}
    set dummy {xp1d  pfet_01v8 90 5 1 1 tail  tail tail}
    foreach name {lower upper} pattern {{a b b a a b b a} {b a a b b a a b}} mode {begin end} {
        set items [list [lreplace $dummy 0 0 xp1d_[incr count(d)]] "|" tap]
        foreach letter $pattern {
            set spec [set $letter]
            lappend items [lreplace $spec 0 0 "[lindex $spec 0]_[incr count($letter)]"]
            if {[incr count(fingers)] % 2 == 0} { lappend items tap }
        }
        lappend items "|" [lreplace $dummy 0 0 xp1d_[incr count(d)]]
        row pair_$name $mode [list [list tail n $items]]
    }
}

# Each bandwidth capacitor is two nf=4 halves in its own well on its plate.
proc capacitors {} {
    foreach name {lower upper} half {a b} {
        row caps_$name single [list \
            [list capp n [list [list xmcp_$half pfet_01v8 20 20 4 1 capp outp capp]]] \
            [list capn n [list [list xmcn_$half pfet_01v8 20 20 4 1 capn outn capn]]]]
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# picture for the documents: layout/render.py (make layout-picture)
draw_cell lia_preamp {
    resistors
    sinks
    cascodes
    gm2_quad
    pmos_sources
    input_pair
    capacitors
}
quit -noprompt
