# ============================================================================
# lia_bias.tcl  Bias block layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vdd 1000 vss 1000}
set pairs {{senp senn} {da db}}
set ports {vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Timer, mid-supply and common-mode reference capacitors.
proc capacitors {} {
    row caps_vcm single [list [list vss p {
        {xcv1 mim 25 25 vcm   vss}
        {xcv2 mim 25 25 vcm   vss}
        {xcv3 mim 25 25 vcm   vss}
        {xcv4 mim 25 25 vcm   vss}
        {xcc  mim 20 20 cmref vss}
    }]]
    row caps_timer single [list [list vss p {
        {xct1 mim 25 25 tcap  vss}
        {xct2 mim 25 25 tcap  vss}
        {xct3 mim 25 25 tcap  vss}
        {xct4 mim 25 25 tcap  vss}
    }]]
}

# A chain of equal units named PREFIX1..COUNT from net FIRST to net LAST, with
# nets MIDDLE1.. between them.
proc chain {prefix count unit first last middle} {
    set nets [list $first]
    for {set k 1} {$k < $count} {incr k} { lappend nets $middle$k }
    lappend nets $last
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [list $prefix[expr {$k + 1}] res0p35 $unit [lindex $nets $k] [lindex $nets [expr {$k + 1}]]]
    }
    return $units
}

proc interleave {a b} {
    set items {}
    foreach x $a y $b { lappend items $x $y }
    return $items
}

# The vcm divider's strings and the detector's R2 pair interleaved unit by
# unit, each row between shorted dummy units.
proc matched_resistors {} {
    set items [list {xrvd1 res0p35 52.5 vss vss}]
    lappend items {*}[interleave [chain xrt 6 52.5 vdd vcm vt] [chain xrb 6 52.5 vcm vss vl]]
    lappend items {xrvd2 res0p35 52.5 vss vss}
    row divider single [list [list vss p $items]]

    set items [list {xrpd1 res0p35 54.25 vss vss}]
    lappend items {*}[interleave [chain xrpa 16 54.25 dtop da pa] [chain xrpb 16 54.25 dtop db pb]]
    lappend items {xrpd2 res0p35 54.25 vss vss}
    row r2 single [list [list vss p $items]]
}

# Trip scaling, bleed and R1 in one row, then the hysteresis segment, the
# comparator tail and the common-mode reference.
proc other_resistors {} {
    set items [chain xrs 4 52 vdd dtop ds]
    lappend items {*}[chain xrn 2 52 db dq dn]
    lappend items {*}[chain xrl 20 54.25 dtop dhys dl]
    row bleed single [list [list vss p $items]]

    set items [chain xrh 7 54.3 dhys vss dh]
    lappend items {*}[chain xrdt 6 65 dtail vss dt]
    lappend items {xrc1 res0p35 37 cmref vref} {xrc2 res0p35 53 vref vc1} {xrc3 res0p35 53 vc1 vgc}
    row reference single [list [list vss p $items]]
}

# The unit emitter in the middle of its eight neighbours.
proc bipolars {} {
    set b {xqb pnp dq vss}
    foreach name {lower middle upper} {
        set items {}
        foreach k {1 2 3} {
            if {$name eq "middle" && $k == 2} {
                lappend items | {xqa pnp da vss} |
            } else {
                lappend items [lreplace $b 0 0 xqb[incr count]]
            }
        }
        row pnp_$name single [list [list vss p $items]]
    }
}

# Mirror diode in the middle of its copies, a shorted dummy at each end.
proc mirror {} {
    #   name      model     w    l   nf m  d          g      s
    row mirror single [list [list vss p {
        {xmn4     nfet_01v8 2    4   1  1  tref       ibias  vss}
        {xmnd1    nfet_01v8 8    4   1  1  vss        vss    vss}
        {xmn1     nfet_01v8 8    4   1  1  ib_preamp  ibias  vss}
        {xmn2     nfet_01v8 8    4   1  1  ib_gm      ibias  vss}
        |
        {xmn0     nfet_01v8 8    4   1  1  ibias      ibias  vss}
        |
        {xmn3     nfet_01v8 8    4   1  1  ib_tia     ibias  vss}
        {xmnd2    nfet_01v8 8    4   1  1  vss        vss    vss}
        {xmnd3    nfet_01v8 8    4   1  1  vss        vss    vss}
        {xmc      nfet_01v8 8    2   1  1  vgc        vgc    vss}
        {xmn9     nfet_01v8 0.42 4   1  1  stail      ibias  vss   small}
    }]]
}

# Comparator pair ABBA between dummies, the common-mode sense pair with its
# reference halves inside, and the switches and gates.
proc comparators {} {
    #   name      model     w    l   nf m  d          g      s
    row pairs single [list [list vss p {
        {xmsp     nfet_01v8 2    2   1  1  sout       senp   stail}
        {xmsr1    nfet_01v8 2    2   1  1  smir       vref   stail}
        {xmsr2    nfet_01v8 2    2   1  1  smir       vref   stail}
        {xmsn     nfet_01v8 2    2   1  1  sout       senn   stail}
        {xmdd1    nfet_01v8 10   4   1  1  vss        vss    vss}
        |
        {xmda1    nfet_01v8 10   4   1  1  dmir       db     dtail}
        {xmdb1    nfet_01v8 10   4   1  1  dout       da     dtail}
        {xmdb2    nfet_01v8 10   4   1  1  dout       da     dtail}
        {xmda2    nfet_01v8 10   4   1  1  dmir       db     dtail}
        |
        {xmdd2    nfet_01v8 10   4   1  1  vss        vss    vss}
    }]]
    row gates_n single [list [list vss p {
        {xmh      nfet_01v8 0.42 4    1 1  dhys       pokb   vss   small}
        {xmn10    nfet_01v8 0.42 2    1 1  pokb       dout   vss   small}
        {xmnd     nfet_01v8 0.42 0.5  1 1  tcap       pokb   vss   small}
        {xmnc     nfet_01v8 0.42 0.5  1 1  tcap       cmokb  vss   small}
        {xmn12    nfet_01v8 0.42 2    1 1  cmok       sout   vss   small}
        {xmn13    nfet_01v8 0.5  0.15 1 1  cmokb      cmok   vss   small}
        {xmn6     nfet_01v8 0.42 2    1 1  t1         tcap   vss   small}
        {xmn7     nfet_01v8 0.5  0.15 1 1  t2         t1     vss   small}
        {xmn8     nfet_01v8 1    0.15 1 1  settle     t2     vss   small}
    }]]
}

# PMOS mirror and loads, then the gates.
proc pmos {} {
    #   name      model     w    l   nf m  d          g      s
    row loads single [list [list vdd n {
        {xmp4     pfet_01v8 8    2   1  1  tref       tref   vdd}
        {xmp9     pfet_01v8 8    2   1  1  cmref      tref   vdd}
        {xmdl     pfet_01v8 8    8   1  1  dmir       dmir   vdd}
        {xmdm     pfet_01v8 8    8   1  1  dout       dmir   vdd}
        {xmsl     pfet_01v8 1    4   1  1  smir       smir   vdd}
        {xmsm     pfet_01v8 1    4   1  1  sout       smir   vdd}
        {xmp5     pfet_01v8 0.42 12  1  1  tcap       tref   vdd   small}
    }]]
    row gates_p single [list [list vdd n {
        {xmp10    pfet_01v8 0.42 2    1 1  pokb       dout   vdd   small}
        {xmp12    pfet_01v8 0.42 2    1 1  cmok       sout   vdd   small}
        {xmp13    pfet_01v8 1    0.15 1 1  cmokb      cmok   vdd   small}
        {xmpk     pfet_01v8 0.42 4    1 1  tcap       t1     vdd   small}
        {xmp6     pfet_01v8 0.42 2    1 1  t1         tcap   vdd   small}
        {xmp7     pfet_01v8 1    0.15 1 1  t2         t1     vdd   small}
        {xmp8     pfet_01v8 2    0.15 1 1  settle     t2     vdd   small}
    }]]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

draw_cell lia_bias {
    capacitors
    matched_resistors
    other_resistors
    bipolars
    mirror
    comparators
    pmos
}
quit -noprompt
