# ============================================================================
# lia_highpass.tcl  High-pass coupling layout, placed and wired in batch Magic
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

set wide_nets {vss 1000}
set pairs {{inp inn} {outp outn} {midp midn}}
set ports {vss inp inn outp outn vb vaj settle}

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Both capacitors as one array of equal units, ABBA over BAAB in four rows.
proc capacitors {} {
    set a {xcp mim 25 25 outp inp}
    set b {xcn mim 25 25 outn inn}
    foreach name {1 2 3 4} pattern {{a b b a} {b a a b} {a b b a} {b a a b}} {
        set items {}
        foreach letter $pattern {
            set spec [set $letter]
            lappend items [lreplace $spec 0 0 "[lindex $spec 0][incr count($letter)]"]
        }
        row caps_$name single [list [list vss p $items]]

        # inp outp outn inn, so that each coupled node has its own input
        # beside it and the two cross terms are equal
        swap_tracks caps_$name inn inp
        swap_tracks caps_$name inn outp
    }
}

# Pseudo-resistor strings in wells on their middle nodes, mirrored about the
# parallel devices, whose well is on vb.
proc pseudo_resistors {} {
    #   name   model     w    l   nf m  d     g     s
    row pseudo single [list \
        [list midp n {
            {xmpa  pfet_01v8 0.42 10  1  1  midp  midp  outp  small}
            {xmpb  pfet_01v8 0.42 10  1  1  midp  midp  vb    small}
        }] \
        [list vb n {
            {xmpt  pfet_01v8 0.42 8   1  1  outp  vaj   vb    small}
            {xmnt  pfet_01v8 0.42 8   1  1  outn  vaj   vb    small}
        }] \
        [list midn n {
            {xmnb  pfet_01v8 0.42 10  1  1  midn  midn  vb    small}
            {xmna  pfet_01v8 0.42 10  1  1  midn  midn  outn  small}
        }]]

    # midp outp outn midn, as in the capacitor rows
    swap_tracks pseudo midn midp
    swap_tracks pseudo midn outp
}

# Settle switches mirrored about the axis.
proc settle_switches {} {
    #   name   model         w  l    nf m  d     g       s
    row settle single [list [list vss p {
        {xmsp  nfet_03v3_nvt 1  0.9  1  1  outp  settle  vb}
        {xmsn  nfet_03v3_nvt 1  0.9  1  1  outn  settle  vb}
    }]]

    # vb shields the coupled nodes' tracks from settle
    swap_tracks settle settle vb
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

draw_cell lia_highpass {
    capacitors
    pseudo_resistors
    settle_switches

    # vdd passes through the cell for the level above
    lone_port vdd
}
quit -noprompt
