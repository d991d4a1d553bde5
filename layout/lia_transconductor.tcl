# ============================================================================
# lia_transconductor.tcl  Transconductor layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vdd 1000 vss 1000}
set pairs {
    {inp inn} {xa  xb}  {ga  gb}  {sa  sb}  {da  db}  {psa psb}
}
set ports {vdd vss inp inn ref gain2 gain1 gain0 iout vb ib ga xa gb xb vtune oout}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Reference buffer and code inverters, each well in its own ring, at the far
# end from the input pair and the centre tap.
proc logic {} {
    #   name   model     w    l    nf m d     g     s
    row logic single [list \
        [list vdd n {
            {xi1p  pfet_01v8 1    0.15 1  1 refn  ref   vdd   small}
            {xi2p  pfet_01v8 1    0.15 1  1 refp  refn  vdd   small}
        }] \
        [list vss p {
            {xi1n  nfet_01v8 0.5  0.15 1  1 refn  ref   vss   small}
            {xi2n  nfet_01v8 0.5  0.15 1  1 refp  refn  vss   small}
            {xuh   nfet_01v8 2    0.15 1  1 vcas  refp  refh  small}
            {xdh   nfet_01v8 0.42 1    1  1 refh  refn  vss   small}
            {xul   nfet_01v8 2    0.15 1  1 vcas  refn  refl  small}
            {xdl   nfet_01v8 0.42 1    1  1 refl  refp  vss   small}
            {xg0n  nfet_01v8 0.5  0.15 1  1 on0   gain0 vss   small}
            {xg1n  nfet_01v8 0.5  0.15 1  1 on1   gain1 vss   small}
            {xg2n  nfet_01v8 0.5  0.15 1  1 on2   gain2 vss   small}
        }] \
        [list vtune n {
            {xg0p  pfet_01v8 1    0.15 1  1 on0   gain0 vtune small}
            {xg1p  pfet_01v8 1    0.15 1  1 on1   gain1 vtune small}
            {xg2p  pfet_01v8 1    0.15 1  1 on2   gain2 vtune small}
        }]]
}

# Steered cascodes mirrored about the axis, side A left, and the cascode bias.
proc cascodes {} {
    #   name   model     w    l    nf m d     g     s
    row cascode single [list [list vss p {
        {xcb   nfet_01v8 5    0.5  2  1 vcas  vcas  cbs}
        |
        {xc3   nfet_01v8 5    0.5  4  1 iout  refl  da}
        {xc2   nfet_01v8 5    0.5  4  1 flip  refh  da}
        {xc4   nfet_01v8 5    0.5  4  1 flip  refl  db}
        {xc1   nfet_01v8 5    0.5  4  1 iout  refh  db}
        |
    }]]
}

# Flip mirror interdigitated ABBA.
proc flip_mirror {} {
    #   name   model     w    l    nf m d     g     s
    row flip single [list [list vdd n {
        {xpo1  pfet_01v8 20   4    4  1 iout  flip  vdd}
        {xpf1  pfet_01v8 20   4    4  1 flip  flip  vdd}
        {xpf2  pfet_01v8 20   4    4  1 flip  flip  vdd}
        {xpo2  pfet_01v8 20   4    4  1 iout  flip  vdd}
    }]]
}

# Gain-2 mirrors in single-finger units: the copies (c) around their
# reference (m) on each side, and every device mirrored about the axis, so
# that each side's centroid is the row's centre.
proc mirrors {} {
    #         name  model     w  l  nf m d   g   s
    set cA   {xm3a  nfet_01v8 10 8  1  1 da  ga  vss}
    set cB   {xm3b  nfet_01v8 10 8  1  1 db  gb  vss}
    set mA   {xm2a  nfet_01v8 10 8  1  1 sa  ga  vss}
    set mB   {xm2b  nfet_01v8 10 8  1  1 sb  gb  vss}
    set dummy {xm2d nfet_01v8 10 8  1  1 vss vss vss}
    set items [list [lreplace $dummy 0 0 xm2d1] "|"]
    foreach letter {cA cB mA mB cA cB cB cA mB mA cB cA} {
        set spec [set $letter]
        lappend items [lreplace $spec 0 0 "[lindex $spec 0][incr count($letter)]"]
    }
    lappend items "|" [lreplace $dummy 0 0 xm2d2]
    row mirrors single [list [list vss p $items]]
}

# Degeneration array about the centre tap: the tuning replica on the axis,
# side A units to its left and side B units mirrored to its right, so that
# every code group is centred; a dummy unit at each end.
proc array_units {} {
    set gates {0 vtune 1 on0 2 on1 3 on1 4 on2 5 on2 6 on2 7 on2}
    set order {7 3 6 1 5 2 4 0}
    set items [list {xrx1 nfet_01v8 5 4 1 1 vss vss vss}]
    foreach unit $order {
        lappend items [list xr${unit}a nfet_01v8 5 4 1 1 sa [dict get $gates $unit] centre]
    }
    lappend items "|" {xrr nfet_01v8 5 4 1 1 rtop vtune rbase} "|"
    foreach unit [lreverse $order] {
        lappend items [list xr${unit}b nfet_01v8 5 4 1 1 sb [dict get $gates $unit] centre]
    }
    lappend items {xrx2 nfet_01v8 5 4 1 1 vss vss vss}
    row array single [list [list vss p $items]]
}

# Follower inputs and the vb replica in 80/5 units, ABRRBA, with a shorted
# dummy finger at each end.
proc input_pair {} {
    #          name  model     w  l nf m d   g   s
    set A     {xm1a  nfet_01v8 20 5 4  1 xa  inp sa}
    set B     {xm1b  nfet_01v8 20 5 4  1 xb  inn sb}
    set R     {xm1r  nfet_01v8 20 5 4  1 vb  vb  sr}
    set dummy {xm1d  nfet_01v8 20 5 1  1 vss vss vss}
    set items [list [lreplace $dummy 0 0 xm1d1] "|"]
    foreach letter {A B R R B A} {
        set spec [set $letter]
        lappend items [lreplace $spec 0 0 "[lindex $spec 0][incr count($letter)]"]
    }
    lappend items "|" [lreplace $dummy 0 0 xm1d2]
    row pair single [list [list vss p $items]]

    # sa inp inn sb, so that each input runs between the other input and
    # its own follower source
    swap_tracks pair inn sa
}

# Follower sources about their diode, the bias copies mirrored in pairs
# outside them.
proc pmos_sources {} {
    #   name   model     w    l    nf m d     g     s
    row sources single [list [list vdd n {
        {xpt   pfet_01v8 10   4    4  1 rtop  ib    vdd}
        {xpr   pfet_01v8 10   4    4  1 vb    ib    vdd}
        {xp0   pfet_01v8 10   4    4  1 ib    ib    vdd}
        {xpa   pfet_01v8 20   4    4  1 xa    pgate psa}
        |
        {xpd   pfet_01v8 20   4    4  1 pgate pgate psd}
        |
        {xpb   pfet_01v8 20   4    4  1 xb    pgate psb}
        {xpn   pfet_01v8 10   4    4  1 nbias ib    vdd}
        {xpc   pfet_01v8 10   4    4  1 vcas  ib    vdd}
        {xpq   pfet_01v8 10   4    4  1 qtop  ib    vdd}
    }]]
}

# Source resistors in series units, interleaved ADBBDA twice between dummies;
# the loop resistors and the vb capacitor beside them.
proc resistors {} {
    set unit 54.15
    set chains {A {vdd ra1 ra2 ra3 psa} B {vdd rb1 rb2 rb3 psb} D {vdd rd1 rd2 rd3 psd}}
    set items [list [list xrdd1 res2p85 $unit vss vss] "|"]
    foreach letter {A D B B D A A D B B D A} {
        set index [incr count($letter)]
        set nodes [dict get $chains $letter]
        set top [lindex $nodes [expr {$index - 1}]]
        set bottom [lindex $nodes $index]
        lappend items [list xr[string tolower $letter]$index res2p85 $unit $top $bottom]
    }
    lappend items "|" [list xrdd2 res2p85 $unit vss vss]
    row res single [list \
        [list vss p $items] \
        [list vss p {
            {xrs   res0p69 85    sr    vss}
            {xrc   res0p69 60    cbs   vss}
            {xrt   res0p69 36.25 rbase vss}
            {xrq1  res0p35 19.9  qtop  rbase}
            {xrq2  res0p35 19.9  qtop  rbase}
            {xrz1  res0p35 24.15 ogate z1}
            {xrz2  res0p35 24.15 z1    z2}
            {xrz3  res0p35 24.15 z2    z3}
            {xrz4  res0p35 24.15 z3    z4}
            {xrz5  res0p35 24.15 z4    zc}
            {xdb   mim     30    30    vb    vss}
        }]]
}

# Tuning amplifier: bias sinks, the native pair ABBA in its own ring, loads.
proc tuning_amplifier {} {
    #   name   model         w    l    nf m d     g     s
    row tuning single [list \
        [list vss p {
            {xn0   nfet_01v8     10   2    2  1 nbias nbias vss}
            {xn1   nfet_01v8     10   2    2  1 pgate nbias vss}
            {xat   nfet_01v8     2    4    1  1 otail nbias vss}
            {xos   nfet_01v8     2    4    1  1 oout  nbias vss}
        }] \
        [list vss p {
            {xa1a  nfet_03v3_nvt 10   0.9  4  1 omir  qtop  otail}
            {xa2a  nfet_03v3_nvt 10   0.9  4  1 ogate rtop  otail}
            {xa2b  nfet_03v3_nvt 10   0.9  4  1 ogate rtop  otail}
            {xa1b  nfet_03v3_nvt 10   0.9  4  1 omir  qtop  otail}
        }] \
        [list vdd n {
            {xal1  pfet_01v8     10   8    2  1 omir  omir  vdd}
            {xal2  pfet_01v8     10   8    2  1 ogate omir  vdd}
            {xo    pfet_01v8     10   8    4  1 oout  ogate vdd}
        }]]
}

# Miller capacitor units of the tuning loop and the vcas capacitor units.
proc capacitors {} {
    foreach name {lower upper} first {1 4} pair {{1 2} {3 4}} {
        set items {}
        foreach index [list $first [expr {$first + 1}] [expr {$first + 2}]] {
            lappend items [list xct$index mim 28.5 28.5 zc oout]
        }
        foreach index $pair { lappend items [list xdc$index mim 25 25 vcas vss] }
        row caps_$name single [list [list vss p $items]]
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

draw_cell lia_transconductor {
    logic
    cascodes
    flip_mirror
    mirrors
    array_units
    input_pair
    pmos_sources
    resistors
    tuning_amplifier
    capacitors
}
quit -noprompt
