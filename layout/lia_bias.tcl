# ============================================================================
# lia_bias.tcl  Bias block layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vdd 1000 vss 1000}
set pairs {{senp senn} {da db}}
set ports {vdd vss ibias ib_preamp ib_gm ib_tia vcm cmref senp senn settle}

# ----------------------------------------------------------------------------
# Resistor unit lengths (um)
# ----------------------------------------------------------------------------

array set unit_length {
    xrt   52.5
    xrb   52.5
    xrpa  54.25
    xrpb  54.25
    xrs   58
    xrn   52
    xrl   54.25
    xrh   54.3
    xrdt  65
    xrc1  37
    xrc2  53
    xrc3  53
}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Mid-supply and common-mode reference capacitors, then the settle timer.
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

# A chain of equal units named PREFIX1..COUNT, each of the length listed for
# PREFIX, from net FIRST to net LAST with nets MIDDLE1.. between them.
proc chain {prefix count first last middle} {
    set nets [list $first]
    for {set k 1} {$k < $count} {incr k} { lappend nets $middle$k }
    lappend nets $last
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [list $prefix[expr {$k + 1}] res0p35 $::unit_length($prefix) \
                           [lindex $nets $k] [lindex $nets [expr {$k + 1}]]]
    }
    return $units
}

proc interleave {a b} {
    set items {}
    foreach x $a y $b { lappend items $x $y }
    return $items
}

proc dummy_resistor {name prefix} {
    list $name res0p35 $::unit_length($prefix) vss vss
}

# The vcm divider's strings and the detector's R2 pair interleaved unit by
# unit, each row between shorted dummy units.
proc matched_resistors {} {
    set items [list [dummy_resistor xrvd1 xrt]]
    lappend items {*}[interleave [chain xrt 6 vdd vcm vt] [chain xrb 6 vcm vss vl]]
    lappend items [dummy_resistor xrvd2 xrt]
    row divider single [list [list vss p $items]]

    set items [list [dummy_resistor xrpd1 xrpa]]
    lappend items {*}[interleave [chain xrpa 16 dtop da pa] [chain xrpb 16 dtop db pb]]
    lappend items [dummy_resistor xrpd2 xrpa]
    row r2 single [list [list vss p $items]]
}

# Trip scaling, bleed and R1 in one row, then the hysteresis segment, the
# comparator tail and the common-mode reference beside the pulse limit's
# capacitors.
proc other_resistors {} {
    set items [chain xrs 4 vdd dtop ds]
    lappend items {*}[chain xrn 2 db dq dn]
    lappend items {*}[chain xrl 20 dtop dhys dl]
    row bleed single [list [list vss p $items]]

    set items [chain xrh 7 dhys vss dh]
    lappend items {*}[chain xrdt 6 dtail vss dt]
    foreach name {xrc1 xrc2 xrc3} a {cmref vc0 vc1} b {vc0 vc1 vgc} {
        lappend items [list $name res0p35 $::unit_length($name) $a $b]
    }
    row reference single [list [list vss p $items] [list vss p {
        {xcl1 mim 25 25 tlim  vss}
        {xcl2 mim 25 25 tlim  vss}
    }]]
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
    }]]
}

# Sense replica pair side by side and the comparator pair ABBA between
# dummies, then the switches and gates.
proc comparators {} {
    #   name      model     w    l   nf m  d          g      s
    row pairs single [list [list vss p {
        {xmrd     nfet_01v8 4    4   1  1  sref       sref   sr}
        {xmrs     nfet_01v8 4    4   1  1  sdet       sref   ss}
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
        {xmndl    nfet_01v8 0.42 0.5  1 1  tlim       pokb   vss   small}
        {xmnc     nfet_01v8 0.42 0.5  1 1  tcap       cmokb  vss   small}
        {xmn12    nfet_01v8 0.42 2    1 1  cmok       sdet   vss   small}
        {xmn13    nfet_01v8 0.5  0.15 1 1  cmokb      cmok   vss   small}
        {xmn14    nfet_01v8 0.42 2    1 1  tl         tlim   vss   small}
        {xmn6     nfet_01v8 0.42 2    1 1  t1         tcap   vss   small}
        {xmn7     nfet_01v8 1    0.15 1 1  t2         t1     n7    small}
        {xmn15    nfet_01v8 1    0.15 1 1  n7         tl     vss   small}
        {xmn8     nfet_01v8 1    0.15 1 1  settle     t2     vss   small}
    }]]
}

# PMOS mirror, loads and sense branch currents, the gates, then the pulse
# limit's series string.
proc pmos {} {
    #   name      model     w    l   nf m  d          g      s
    row loads single [list [list vdd n {
        {xmp4     pfet_01v8 8    2   1  1  tref       tref   vdd}
        {xmp9     pfet_01v8 8    2   1  1  cmref      tref   vdd}
        {xmdl     pfet_01v8 8    8   1  1  dmir       dmir   vdd}
        {xmdm     pfet_01v8 8    8   1  1  dout       dmir   vdd}
        {xmsa     pfet_01v8 8    8   1  1  sref       tref   vdd}
        {xmsb     pfet_01v8 8    8   1  1  sdet       tref   vdd}
        {xmp5     pfet_01v8 0.42 12  1  1  tcap       tref   vdd   small}
    }]]
    row gates_p single [list [list vdd n {
        {xmp10    pfet_01v8 0.42 2    1 1  pokb       dout   vdd   small}
        {xmp12    pfet_01v8 0.42 2    1 1  cmok       sdet   vdd   small}
        {xmp13    pfet_01v8 1    0.15 1 1  cmokb      cmok   vdd   small}
        {xmp14    pfet_01v8 0.42 2    1 1  tl         tlim   vdd   small}
        {xmpk     pfet_01v8 0.42 4    1 1  tcap       t1     vdd   small}
        {xmp6     pfet_01v8 0.42 2    1 1  t1         tcap   vdd   small}
        {xmp7     pfet_01v8 1    0.15 1 1  t2         t1     vdd   small}
        {xmp15    pfet_01v8 1    0.15 1 1  t2         tl     vdd   small}
        {xmp8     pfet_01v8 2    0.15 1 1  settle     t2     vdd   small}
    }]]
    row limit single [list [list vdd n {
        {xmpl1    pfet_01v8 0.42 20   1 1  lc1        tref   vdd   small}
        {xmpl2    pfet_01v8 0.42 20   1 1  lc2        tref   lc1   small}
        {xmpl3    pfet_01v8 0.42 20   1 1  lc3        tref   lc2   small}
        {xmpl4    pfet_01v8 0.42 20   1 1  lc4        tref   lc3   small}
        {xmpl5    pfet_01v8 0.42 20   1 1  lc5        tref   lc4   small}
        {xmpl6    pfet_01v8 0.42 20   1 1  tlim       tref   lc5   small}
    }]]
}

# Common-mode sense triodes with the two replica units in the middle and the
# senp and senn units mirrored about them, between shorted dummies. The order
# puts each input's centroid within a sixth of a pitch of the replicas'. The
# row is drawn last to keep its channel on top, clear of the trunks of sdet,
# tcap, tlim and settle.
proc triodes {} {
    #   name      model     w    l   nf m  d          g      s
    row triodes single [list [list vss p {
        {xtd1     nfet_01v8 0.5  12   1 1  vss        vss    vss   small}
        {xts1     nfet_01v8 0.5  12   1 1  ss         senp   vss   small}
        {xts4     nfet_01v8 0.5  12   1 1  ss         senn   vss   small}
        {xts5     nfet_01v8 0.5  12   1 1  ss         senn   vss   small}
        {xtr1     nfet_01v8 0.5  12   1 1  sr         cmref  vss   small}
        {xtr2     nfet_01v8 0.5  12   1 1  sr         cmref  vss   small}
        {xts2     nfet_01v8 0.5  12   1 1  ss         senp   vss   small}
        {xts3     nfet_01v8 0.5  12   1 1  ss         senp   vss   small}
        {xts6     nfet_01v8 0.5  12   1 1  ss         senn   vss   small}
        {xtd2     nfet_01v8 0.5  12   1 1  vss        vss    vss   small}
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
    triodes
}
quit -noprompt
