# ============================================================================
# lia_tia.tcl  Transimpedance amplifier layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vdd 1000 vss 1000}
set pairs {{in vcm} {md x}}
set ports {vdd vss in out vcm ib fb}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# R_f as four equal sections between a dummy section at each end, and the
# feedback capacitor across it in a ring of its own.
proc feedback {} {
    set unit 24.15
    row feedback single [list \
        [list vss p [list \
            [list xrfd1 res0p35 $unit vss vss] \
            [list xrf1  res0p35 $unit fb  f1 ] \
            [list xrf2  res0p35 $unit f1  f2 ] \
            [list xrf3  res0p35 $unit f2  f3 ] \
            [list xrf4  res0p35 $unit f3  in ] \
            [list xrfd2 res0p35 $unit vss vss] \
        ]] \
        [list vss p [list {xcf mim 22 22 in fb}]]]
}

# Input pair ABBA in single fingers with a shorted dummy at each end, centred
# on the axis, with the tail reference beside it.
proc input_stage {} {
    #          name  model     w  l  nf m  d    g    s
    set a     {xm1   nfet_01v8 5  1  1  1  md   in   tail}
    set b     {xm2   nfet_01v8 5  1  1  1  x    vcm  tail}
    set dummy {xm1d  nfet_01v8 5  1  1  1  vss  vss  vss}
    set items [list \
        {xmnb  nfet_01v8 2  2  1  1  nb   nb   vss} \
        {xmnt  nfet_01v8 2  2  1  1  tail nb   vss} \
        [lreplace $dummy 0 0 xm1d_1] "|"]
    foreach letter {a b b a} {
        set spec [set $letter]
        lappend items [lreplace $spec 0 0 "[lindex $spec 0]_[incr count($letter)]"]
    }
    lappend items "|" [lreplace $dummy 0 0 xm1d_2]
    row input single [list [list vss p $items]]
}

# Mirror load in nf=2 units ABBA on the axis, the bias diode and its tail copy
# beside it.
proc loads {} {
    #          name  model     w  l  nf m  d    g    s
    set a     {xm3   pfet_01v8 5  1  2  1  md   md   vdd}
    set b     {xm4   pfet_01v8 5  1  2  1  x    md   vdd}
    set items [list \
        {xmpb  pfet_01v8 4  1  5  1  ib   ib   vdd} \
        {xmpt  pfet_01v8 4  1  2  1  nb   ib   vdd} "|"]
    foreach letter {a b b a} {
        set spec [set $letter]
        lappend items [lreplace $spec 0 0 "[lindex $spec 0]_[incr count($letter)]"]
    }
    lappend items "|"
    row loads single [list [list vdd n $items]]
}

# Second stage with its Miller network between the NMOS and the PMOS source.
proc output_stage {} {
    row output single [list \
        [list vss p {{xm5 nfet_01v8 5 0.5 4 1 out x vss}}] \
        [list vss p {
            {xrz  res0p35 2.2 x z}
            {xcc1 mim 22.4 22.4 z out}
            {xcc2 mim 22.4 22.4 z out}
            {xcc3 mim 22.4 22.4 z out}
            {xcc4 mim 22.4 22.4 z out}
        }] \
        [list vdd n {{xm6 pfet_01v8 4 1 18 1 out ib vdd}}]]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

draw_cell lia_tia {
    feedback
    input_stage
    loads
    output_stage
}
quit -noprompt
