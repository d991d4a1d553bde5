# ============================================================================
# rows.tcl  Row placement, channels and trunks for batch Magic
# ============================================================================

# A cell script sets wide_nets, pairs and ports, defines its rows and calls
# draw_cell. Every distance is in nm on the 5 nm grid.

# ----------------------------------------------------------------------------
# Geometry constants (nm, on the 5 nm grid)
# ----------------------------------------------------------------------------

set tab_reach      800   ;# room beside a device for its gate tab
set device_gap    1000
set ring_margin   1200   ;# ring centre line to the nearest device slot
set group_gap     3000   ;# ring centre lines of neighbouring wells
set ring_tap_rise  700   ;# ring contact to its via1
set stub_width     320
set pad_width      500   ;# metal2 to metal4 landing pads
set track_space    500
set trunk_space    500
set pin_pitch      550   ;# closest pins of different nets in one row
set res_jog        900   ;# bottom pin of a narrow resistor, beside its body
set mim_tab_rise  2000   ;# MIM plate top to its pins, clear of capm.11
set mim_margin    1000   ;# MIM plate to a neighbouring slot, capm.11

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc um {v} { format %.3fum [expr {$v / 1000.0}] }
proc on_grid {v} { expr {int(round($v / 5.0)) * 5} }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square m1 $x $y $::stub_width
    square m2 $x $y $::stub_width
    square via1 $x $y 260
}

proc via2 {x y} {
    square m2 $x $y $::pad_width
    square m3 $x $y $::pad_width
    square via2 $x $y 280
}

proc via3 {x y side} {
    square m3 $x $y [expr {$side + 180}]
    square m4 $x $y [expr {$side + 180}]
    square via3 $x $y $side
}

proc net_width {net} {
    if {[dict exists $::wide_nets $net]} { return [dict get $::wide_nets $net] }
    return $::pad_width
}

proc partner {net} {
    foreach pair $::pairs {
        if {[lindex $pair 0] eq $net} { return [lindex $pair 1] }
        if {[lindex $pair 1] eq $net} { return [lindex $pair 0] }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# A generated cell is written out once and read back, so that its metal1
# pins are known. Identical devices share one cell.
proc device_cell {model params} {
    set key "$model $params"
    if {[info exists ::cells($key)]} { return $::cells($key) }
    if {$params eq "fixed"} { return [fixed_cell $model] }
    box 0um -2000um 0um -2000um
    magic::gencell sky130::$model scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set ::cells($key) [read_cell $def]
    dict set ::cells($key) def $def

    # a MIM capacitor keeps its neighbours beyond the capm spacing
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        lassign [dict get $::cells($key) bbox] llx lly urx ury
        dict set ::cells($key) bbox [list [expr {$llx - $::mim_margin}] $lly [expr {$urx + $::mim_margin}] $ury]
    }
    return $::cells($key)
}

# Magic writes the rectangles of a .mag file in 5 nm units.
proc read_cell {def} {
    set handle [open $def.mag]
    set lines [split [read $handle] \n]
    close $handle
    set layer ""
    set metal {}
    set extents {}
    lassign {1e9 1e9 -1e9 -1e9} llx lly urx ury
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer eq "checkpaint"} continue
        lassign [lmap v [lrange $line 1 4] {expr {$v * 5}}] x1 y1 x2 y2
        set llx [expr {min($llx, $x1)}]
        set lly [expr {min($lly, $y1)}]
        set urx [expr {max($urx, $x2)}]
        set ury [expr {max($ury, $y2)}]
        if {$layer in {metal1 viali}} { lappend metal [list $x1 $y1 $x2 $y2] }
        if {$layer in {metal3 metal4 mimcapcontact}} {
            if {[dict exists $extents $layer]} {
                lassign [dict get $extents $layer] a1 b1 a2 b2
                set x1 [expr {min($x1, $a1)}]
                set y1 [expr {min($y1, $b1)}]
                set x2 [expr {max($x2, $a2)}]
                set y2 [expr {max($y2, $b2)}]
            }
            dict set extents $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return [dict create bbox [list $llx $lly $urx $ury] shapes [merge $metal] extents $extents]
}

# Touching rectangles are joined and each group is reduced to its bounds.
proc merge {rects} {
    set groups {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set joined [list $x1 $y1 $x2 $y2]
        set rest {}
        foreach g $groups {
            lassign $g a1 b1 a2 b2
            if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} {
                lassign $joined j1 k1 j2 k2
                set joined [list [expr {min($j1,$a1)}] [expr {min($k1,$b1)}] \
                                 [expr {max($j2,$a2)}] [expr {max($k2,$b2)}]]
            } else {
                lappend rest $g
            }
        }
        lappend rest $joined
        set groups $rest
    }
    # a second pass catches groups that the first one joined late
    if {[llength $groups] < [llength $rects]} { return [merge $groups] }
    return $groups
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# A pin on metal2 (level 2) is reached without a via1.
proc add_pin {row net x y {level 1}} {
    lappend ::pins($row) [list $net [on_grid $x] [on_grid $y] $level]
}

# Source and drain columns alternate from the left (source first); a mirrored
# device counts from the right, so that both halves of the cell match.
proc mos_pins {row spec cell x0 y0 mirrored} {
    lassign $spec name model w l nf m d g s
    set columns {}
    set bars {}
    foreach shape [dict get $cell shapes] {
        lassign $shape x1 y1 x2 y2
        if {$y2 - $y1 < 500} { lappend bars $shape } else { lappend columns $shape }
    }
    set xs [lsort -integer -unique [lmap c $columns {expr {([lindex $c 0] + [lindex $c 2]) / 2}}]]
    if {$mirrored} { set xs [lreverse $xs] }
    foreach c $columns {
        lassign $c x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set net [expr {[lsearch $xs $cx] % 2 ? $d : $s}]
        set x [expr {$x0 + $cx}]
        set top [expr {$y0 + $y2}]
        rect m1 [expr {$x - 160}] [expr {$top - $::stub_width}] [expr {$x + 160}] $top
        add_pin $row $net $x [expr {$top - 160}]
    }

    # gate contacts joined along each row of fingers, one tab beside the device
    set tab [expr {$mirrored ? [lindex $xs 0] + 650 : [lindex $xs 0] - 650}]
    foreach level [lsort -integer -unique [lmap b $bars {lindex $b 1}]] {
        set left 1e9
        set right -1e9
        foreach b $bars {
            if {[lindex $b 1] != $level} continue
            set left [expr {min($left, [lindex $b 0])}]
            set right [expr {max($right, [lindex $b 2])}]
        }
        set left [expr {min($left, $tab - 160)}]
        set right [expr {max($right, $tab + 160)}]
        rect m1 [expr {$x0 + $left}] [expr {$y0 + $level}] [expr {$x0 + $right}] [expr {$y0 + $level + $::stub_width}]
        add_pin $row $g [expr {$x0 + $tab}] [expr {$y0 + $level + 160}]
    }
}

# A single-finger device marked small (a tenth spec field) may have terminals
# shorter than a gate bar or closer together than the pin pitch. Its gate is
# the topmost shape, and a drain too close to the source rises from the end of
# a metal1 jog away from the source, which keeps the source's own column width.
proc small_mos_pins {row spec cell x0 y0 mirrored} {
    lassign $spec name model w l nf m d g s
    set shapes [lsort -integer -decreasing -index 1 [dict get $cell shapes]]
    lassign [lindex $shapes 0] b1 level b2
    set columns [lsort -integer -index 0 [lrange $shapes 1 end]]
    if {$mirrored} { set columns [lreverse $columns] }
    lassign [lindex $columns 0] x1 y1 x2 y2
    set xs [expr {$x0 + ($x1 + $x2) / 2}]
    set top [expr {$y0 + $y2}]
    rect m1 [expr {$xs - 160}] [expr {$top - $::stub_width}] [expr {$xs + 160}] $top
    add_pin $row $s $xs [expr {$top - 160}]

    lassign [lindex $columns 1] x1 y1 x2 y2
    set xd [expr {$x0 + ($x1 + $x2) / 2}]
    set side [expr {$xd > $xs ? 1 : -1}]
    set reach [expr {max(abs($xd - $xs), $::pin_pitch + 100)}]
    set pin [expr {$xs + $side * $reach}]
    set inner [expr {$x0 + ($side > 0 ? $x1 : $x2)}]
    rect m1 [expr {min($inner, $pin - 160)}] [expr {$top - $::stub_width}] [expr {max($inner, $pin + 160)}] $top
    add_pin $row $d $pin [expr {$top - 160}]

    set tab [expr {$xs - $side * 650}]
    rect m1 [expr {min($x0 + $b1, $tab - 160)}] [expr {$y0 + $level}] \
            [expr {max($x0 + $b2, $tab + 160)}] [expr {$y0 + $level + $::stub_width}]
    add_pin $row $g $tab [expr {$y0 + $level + 160}]
}

# The top terminal is taken right of centre and the bottom one left of it;
# the bottom stub climbs over the resistor body.
proc res_pins {row spec cell x0 y0} {
    lassign $spec name model l a b
    set shapes [lsort -integer -decreasing -index 1 [dict get $cell shapes]]
    foreach shape $shapes net [list $a $b] offset {1500 -1500} {
        lassign $shape x1 y1 x2 y2
        add_pin $row $net [expr {$x0 + ($x1 + $x2) / 2 + $offset}] [expr {$y0 + ($y1 + $y2) / 2}]
    }
}

# A resistor narrower than the stub spacing takes its top pin on the terminal
# and its bottom pin at the end of a metal1 jog to the left.
proc narrow_res_pins {row spec cell x0 y0 mirrored} {
    lassign $spec name model l a b
    set shapes [lsort -integer -decreasing -index 1 [dict get $cell shapes]]
    set side [expr {$mirrored ? 1 : -1}]
    lassign [lindex $shapes 0] x1 y1 x2 y2
    add_pin $row $a [expr {$x0 + ($x1 + $x2) / 2}] [expr {$y0 + ($y1 + $y2) / 2}]
    lassign [lindex $shapes 1] x1 y1 x2 y2
    set cx [expr {$x0 + ($x1 + $x2) / 2}]
    set cy [on_grid [expr {$y0 + ($y1 + $y2) / 2}]]
    set jog [expr {$cx + $side * $::res_jog}]
    rect m1 [expr {min($cx, $jog) - 160}] [expr {$cy - 160}] [expr {max($cx, $jog) + 160}] [expr {$cy + 160}]
    add_pin $row $b $jog $cy
}

# A MIM capacitor takes its pins on metal2 above the plates: the top plate
# through a metal4 tab, via3 and via2, the bottom plate through a metal3 tab and
# via2. A mirrored capacitor swaps the tabs' sides. The plates' metal4 is kept
# free of trunks.
proc mim_pins {row spec cell x0 y0 mirrored} {
    lassign $spec name model w l top bottom
    set extents [dict get $cell extents]
    lassign [dict get $extents metal3] p1 q1 p2 q2
    lassign [dict get $extents mimcapcontact] c1 d1 c2 d2
    set rise [expr {$y0 + $q2 + $::mim_tab_rise}]
    set top_x [expr {$x0 + ($mirrored ? $c2 - 900 : $c1 + 900)}]
    set bottom_x [expr {$x0 + ($mirrored ? $p1 + 900 : $p2 - 900)}]
    rect m4 [expr {$top_x - 400}] [expr {$y0 + $d2 - 600}] [expr {$top_x + 400}] [expr {$rise + 300}]
    via3 $top_x $rise 320
    via2 $top_x $rise
    add_pin $row $top $top_x $rise 2
    rect m3 [expr {$bottom_x - 400}] [expr {$y0 + $q2 - 200}] [expr {$bottom_x + 400}] [expr {$rise + 300}]
    via2 $bottom_x $rise
    add_pin $row $bottom $bottom_x $rise 2
    lappend ::obstacles [list [expr {$x0 + $p1 - 300}] [expr {$y0 + $q1 - 300}] \
                              [expr {$x0 + $p2 + 300}] [expr {$rise + 600}]]
}

# A fixed-layout device of the kit is instanced from the kit's own library,
# whose file is read for the pins and never written back.
proc fixed_cell {model} {
    set key "$model fixed"
    box 0um -2000um 0um -2000um
    magic::gencell sky130::$model scratch
    set def [instance list celldef scratch]
    select cell scratch
    delete
    set ::cells($key) [read_cell [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr mag $def]]
    dict set ::cells($key) def $def
    return $::cells($key)
}

# The 3.4 um vertical PNP has metal1 on its emitter only. Its base ring gets a
# contact at its top left corner, and its collector is the substrate under the
# row's ring.
proc pnp_pins {row spec cell x0 y0} {
    lassign $spec name model emitter base
    lassign [lindex [dict get $cell shapes] 0] x1 y1 x2 y2
    add_pin $row $emitter [expr {$x0 + ($x1 + $x2) / 2}] [expr {$y0 + $y2 - 160}]
    set x [expr {$x0 + 1300}]
    set y [expr {$y0 + 5575}]
    square mcon $x $y 170
    square m1 $x $y $::stub_width
    add_pin $row $base $x $y
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row holds groups {ring_net well_kind items}; items are device specs and
# "|" marks the block that is centred on the cell's axis. A ring may span two
# rows (mode begin, then end); its top side closes under the upper channel.
proc cell_params {spec} {
    set kind [lindex $spec 1]
    if {$kind eq "res"} {
        return [list sky130_fd_pr__res_high_po_5p73 [list w 5.73 l [lindex $spec 2] guard 0]]
    }
    if {[regexp {^res(\d)p(\d+)$} $kind -> whole fraction]} {
        return [list sky130_fd_pr__res_high_po_${whole}p$fraction [list l [lindex $spec 2] guard 0]]
    }
    if {$kind eq "mim"} {
        return [list sky130_fd_pr__cap_mim_m3_1 [list w [lindex $spec 2] l [lindex $spec 3]]]
    }
    if {$kind eq "pnp"} {
        return [list sky130_fd_pr__pnp_05v5_W3p40L3p40 fixed]
    }
    lassign $spec name model w l nf m
    return [list sky130_fd_pr__$model [list w $w l $l nf $nf m $m guard 0 topc 1 botc 0]]
}

proc row {name mode groups} {
    global tab_reach device_gap ring_margin group_gap
    lappend ::rows $name
    set ::pins($name) {}

    # horizontal slots
    set x 0
    set slots {}
    set marks {}
    set group_spans {}
    foreach group $groups {
        set group_left $x
        set x [expr {$x + $ring_margin}]
        foreach spec [lindex $group 2] {
            if {$spec eq "|"} { lappend marks $x; continue }
            if {$spec eq "tap"} {
                lappend slots [list tap [lrange $group 0 1] $x 330]
                set x [expr {$x + 330 + $device_gap}]
                continue
            }
            lassign [cell_params $spec] model params
            set cell [device_cell $model $params]
            lassign [dict get $cell bbox] llx lly urx ury
            set width [expr {$urx - $llx}]
            lappend slots [list $spec $cell $x $width]
            set x [expr {$x + $width + $tab_reach + $device_gap}]
        }
        set x [expr {$x - $device_gap + $ring_margin}]
        lappend group_spans [list $group_left $x]
        set x [expr {$x + $group_gap}]
    }
    set x [expr {$x - $group_gap}]
    if {[llength $marks] == 2} {
        set shift [expr {-([lindex $marks 0] + [lindex $marks 1] - $device_gap) / 2}]
    } else {
        set shift [expr {-$x / 2}]
    }
    set shift [on_grid $shift]

    # vertical start
    if {$mode in {single begin}} {
        set ring_bottom [expr {$::y_next + 500}]
        set y0 [expr {$ring_bottom + $ring_margin}]
    } else {
        set y0 $::y_next
    }

    # devices
    set top $y0
    foreach slot $slots {
        lassign $slot spec cell slot_x width
        if {$spec eq "tap"} continue
        lassign [dict get $cell bbox] llx lly urx ury
        set slot_x [expr {$slot_x + $shift}]
        set mirrored [expr {$slot_x + ($width + $tab_reach) / 2 > 0}]
        set left [expr {$mirrored ? $slot_x : $slot_x + $tab_reach}]
        # a MIM cell's slot is widened by mim_margin each side, so it is
        # placed that far in for its pins to land on its plates
        set inset [expr {[lindex $spec 1] eq "mim" ? $::mim_margin : 0}]
        box [um [expr {$left + $inset}]] [um $y0] [um [expr {$left + $inset}]] [um $y0]
        getcell [dict get $cell def]
        identify [lindex $spec 0]
        set x0 [expr {$left - $llx}]
        set dy [expr {$y0 - $lly}]
        set kind [lindex $spec 1]
        if {$kind eq "res"} {
            res_pins $name $spec $cell $x0 $dy
        } elseif {[string match res?p* $kind]} {
            narrow_res_pins $name $spec $cell $x0 $dy $mirrored
        } elseif {$kind eq "mim"} {
            mim_pins $name $spec $cell $x0 $dy $mirrored
            set ury [expr {$ury + $::mim_tab_rise + 600}]
        } elseif {$kind eq "pnp"} {
            pnp_pins $name $spec $cell $x0 $dy
        } elseif {[lindex $spec 9] eq "small"} {
            small_mos_pins $name $spec $cell $x0 $dy $mirrored
        } else {
            mos_pins $name $spec $cell $x0 $dy $mirrored
        }
        set top [expr {max($top, $dy + $ury + 100)}]
    }

    foreach slot $slots {
        lassign $slot spec tap slot_x width
        if {$spec ne "tap"} continue
        tap_strip $name {*}$tap [expr {$slot_x + $shift + $width / 2}] [expr {$y0 + 200}] [expr {$top - 1000}]
    }

    # rings
    set index 0
    foreach group $groups span $group_spans {
        lassign $group net kind
        lassign $span left right
        set left [expr {$left + $shift}]
        set right [expr {$right + $shift}]
        if {$mode eq "begin"} {
            set ::open_rings($index) [list $left $right $ring_bottom]
        } else {
            if {$mode eq "end"} {
                lassign $::open_rings($index) left2 right2 ring_bottom
                set left [expr {min($left, $left2)}]
                set right [expr {max($right, $right2)}]
            }
            set ring_top [expr {$top + $ring_margin}]
            ring $name $net $kind $left $ring_bottom $right $ring_top
        }
        incr index
    }

    # routing channel
    if {$mode eq "begin"} {
        set base [expr {$top + $ring_margin}]
    } else {
        set base [expr {$top + $ring_margin + $::ring_tap_rise + 700}]
    }
    set ::y_next [channel $name $base]
    if {$mode eq "begin"} { set ::y_next [expr {$::y_next + 500}] }
}

proc tap_types {kind} {
    if {$kind eq "n"} { return {plus_diff_type nsd plus_contact_type nsc sub_type nwell} }
    return {plus_diff_type psd plus_contact_type psc sub_type psub}
}

# A tap strip between fingers keeps every diffusion within the latch-up
# distance of a tap where the fingers are too tall for the ring alone.
proc tap_strip {row net kind x y1 y2} {
    set x [on_grid $x]
    set types [tap_types $kind]
    set diff [dict get $types plus_diff_type]
    rect $diff [expr {$x - 85}] $y1 [expr {$x + 85}] $y2
    rect li [expr {$x - 85}] $y1 [expr {$x + 85}] $y2
    set cy [on_grid [expr {($y1 + $y2) / 2}]]
    box [um $x] [um $cy] [um $x] [um $cy]
    sky130::draw_contact 0 [expr {($y2 - $y1) / 1000.0 - 0.62}] 0 0.08 0.17 \
        $diff [dict get $types plus_contact_type] li vert
    square mcon $x [expr {$y2 - 85}] 170
    rect m1 [expr {$x - 160}] [expr {$y2 - 300}] [expr {$x + 160}] [expr {$y2 + 400}]
    add_pin $row $net $x [expr {$y2 + 240}]
}

proc ring {row net kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 700}] [expr {$y1 - 700}] [expr {$x2 + 700}] [expr {$y2 + 700}]
    }
    set params [dict merge $sky130::ruleset [tap_types $kind] {full_metal 1}]
    set cx [on_grid [expr {($x1 + $x2) / 2}]]
    set cy [on_grid [expr {($y1 + $y2) / 2}]]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    sky130::guard_ring [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] $params

    # the ring generator leaves its extent as the cell's fixed bounding box,
    # which would be written to the GDS as a stray boundary
    property FIXED_BBOX ""

    # tap near the left corner, lifted to the channel like any pin
    set x [expr {$cx - ($x2 - $x1) / 2 + 600}]
    set y [expr {$cy + ($y2 - $y1) / 2}]
    square li $x $y 330
    square mcon $x $y 170
    rect m1 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + $::ring_tap_rise + 160}]
    add_pin $row $net $x [expr {$y + $::ring_tap_rise}]
}

# ----------------------------------------------------------------------------
# Channels, tracks and trunks
# ----------------------------------------------------------------------------

# Every pin is lifted by a metal2 stub into the channel above its own row,
# where each net has one metal3 track. Nets that reach several channels are
# joined by a metal4 trunk, which may pass over any device.

proc channel {row base} {
    # pins too close for their stubs are a placement error
    set sorted [lsort -integer -index 1 $::pins($row)]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {[lindex $a 0] ne [lindex $b 0] && [lindex $b 1] - [lindex $a 1] < $::pin_pitch} {
            error "row $row: pins $a and $b are too close"
        }
    }

    # power first, then each differential pair on neighbouring tracks
    set nets [lsort -unique [lmap p $::pins($row) {lindex $p 0}]]
    set order {}
    foreach net {vss vdd tail} { if {$net in $nets} { lappend order $net } }
    foreach net $nets {
        if {$net in $order} continue
        lappend order $net
        set other [partner $net]
        if {$other ne "" && $other in $nets && $other ni $order} { lappend order $other }
    }

    set y $base
    foreach net $order {
        set width [net_width $net]
        set y [expr {$y + $::track_space}]
        set ::track($row,$net) [expr {$y + $width / 2}]
        set y [expr {$y + $width}]
        set xs [lmap p $::pins($row) {if {[lindex $p 0] ne $net} continue; lindex $p 1}]
        set ::span($row,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return [expr {$y + $::track_space}]
}

# Tracks of a pair are given mirrored spans, so that both nets see the same
# length of wire.
proc balance_pairs {} {
    foreach pair $::pairs {
        lassign $pair p n
        foreach row $::rows {
            if {![info exists ::span($row,$p)] || ![info exists ::span($row,$n)]} continue
            lassign $::span($row,$p) p1 p2
            lassign $::span($row,$n) n1 n2
            set lo [expr {min($p1, -$n2)}]
            set hi [expr {max($p2, -$n1)}]
            set ::span($row,$p) [list $lo $hi]
            set ::span($row,$n) [list [expr {-$hi}] [expr {-$lo}]]
        }
    }
}

proc trunk_free {x width y1 y2} {
    foreach t $::trunks {
        lassign $t tx twidth ty1 ty2
        if {$ty2 + 1000 < $y1 || $y2 + 1000 < $ty1} continue
        if {abs($x - $tx) < ($width + $twidth) / 2 + $::trunk_space} { return 0 }
    }
    foreach o $::obstacles {
        lassign $o ox1 oy1 ox2 oy2
        if {$oy2 < $y1 - 250 || $y2 + 250 < $oy1} continue
        if {$x + $width / 2 + $::trunk_space > $ox1 && $x - $width / 2 - $::trunk_space < $ox2} { return 0 }
    }
    return 1
}

proc trunk_rows {net} {
    lmap row $::rows {if {![info exists ::track($row,$net)]} continue; set row}
}

proc trunk_extent {net} {
    set ys [lmap row [trunk_rows $net] {set ::track($row,$net)}]
    list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc pin_mean {net} {
    set sum 0
    set count 0
    foreach row $::rows {
        foreach p $::pins($row) {
            if {[lindex $p 0] eq $net} { incr count; set sum [expr {$sum + [lindex $p 1]}] }
        }
    }
    expr {$sum / $count}
}

# Columns are searched outward from the mean of the net's pins; a pair takes
# mirrored columns.
proc free_column {start width y1 y2 mirrored} {
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 500}]
        if {$mirrored && abs($x) < $width} continue
        if {![trunk_free $x $width $y1 $y2]} continue
        if {$mirrored && ![trunk_free [expr {-$x}] $width $y1 $y2]} continue
        return $x
    }
    error "no free trunk column near $start"
}

proc place_trunks {} {
    set ::trunks {}
    set nets {}
    foreach row $::rows { foreach p $::pins($row) { lappend nets [lindex $p 0] } }
    set done {}
    foreach net [lsort -unique $nets] {
        if {$net in $done || [llength [trunk_rows $net]] < 2} continue
        set other [partner $net]
        set width [net_width $net]
        lassign [trunk_extent $net] y1 y2
        if {$other ne "" && [llength [trunk_rows $other]] >= 2} {
            lassign [trunk_extent $other] o1 o2
            set y1 [expr {min($y1, $o1)}]
            set y2 [expr {max($y2, $o2)}]
            set offset [expr {([pin_mean $net] - [pin_mean $other]) / 2}]
            set x [free_column [on_grid $offset] $width $y1 $y2 1]
            lappend ::trunks [list $x $width $y1 $y2 $net] [list [expr {-$x}] $width $y1 $y2 $other]
            lappend done $net $other
        } else {
            set x [free_column [on_grid [pin_mean $net]] $width $y1 $y2 0]
            lappend ::trunks [list $x $width $y1 $y2 $net]
            lappend done $net
        }
    }

    # tracks reach out to their trunks
    foreach t $::trunks {
        lassign $t x width y1 y2 net
        foreach row [trunk_rows $net] {
            lassign $::span($row,$net) lo hi
            set ::span($row,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
    }
}

proc draw_wiring {} {
    foreach row $::rows {
        foreach p $::pins($row) {
            lassign $p net x y level
            set ty $::track($row,$net)
            if {$level == 1} { via1 $x $y }
            set half [expr {$::stub_width / 2}]
            rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $ty
            via2 $x $ty
        }
    }
    foreach key [array names ::span] {
        lassign [split $key ,] row net
        lassign $::span($key) lo hi
        set half [expr {[net_width $net] / 2}]
        set ty $::track($key)
        rect m3 [expr {$lo - 250}] [expr {$ty - $half}] [expr {$hi + 250}] [expr {$ty + $half}]
    }
    foreach t $::trunks {
        lassign $t x width y1 y2 net
        set half [expr {$width / 2}]
        rect m4 [expr {$x - $half}] [expr {$y1 - 250}] [expr {$x + $half}] [expr {$y2 + 250}]
        set side [expr {min($width, [net_width $net]) - 180}]
        foreach row [trunk_rows $net] { via3 $x $::track($row,$net) $side }
    }
}

# Ports are labelled on the trunk where there is one, else on the track.
proc label_ports {} {
    foreach net $::ports {
        set trunk [lsearch -inline -index 4 $::trunks $net]
        if {$trunk ne ""} {
            lassign $trunk x width y1 y2
            set y [expr {($y1 + $y2) / 2}]
            square m4 $x $y 300
            label $net c metal4
        } else {
            set row [lindex [trunk_rows $net] 0]
            lassign $::span($row,$net) lo hi
            square m3 [expr {($lo + $hi) / 2}] $::track($row,$net) 300
            label $net c metal3
        }
        port make
    }
}

# ----------------------------------------------------------------------------
# Shields and pass-through ports
# ----------------------------------------------------------------------------

# Two tracks of equal width in one channel trade places, which sets a net's
# neighbours, for example a quiet net between a sensitive and a switching one.
proc swap_tracks {row a b} {
    if {[net_width $a] != [net_width $b]} { error "row $row: $a and $b differ in width" }
    set y $::track($row,$a)
    set ::track($row,$a) $::track($row,$b)
    set ::track($row,$b) $y
}

# A port that no device of the cell uses, such as a supply passed through, is
# labelled on a metal3 pad above the last channel.
proc lone_port {net} {
    square m3 0 [expr {$::y_next + 500}] 500
    label $net c metal3
    port make
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Generated device cells are written into cells/ beside the GDS and read back.
proc draw_cell {name body} {
    file mkdir cells
    cd cells
    load $name -force
    select top cell
    set ::rows {}
    set ::obstacles {}
    set ::y_next 0
    uplevel #0 $body
    balance_pairs
    place_trunks
    draw_wiring
    label_ports
    cd ..
    gds write $name.gds
}
