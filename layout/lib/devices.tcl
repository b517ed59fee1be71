# ============================================================================
# devices.tcl          MOS units, MiM capacitor and resistor placement
# ============================================================================

namespace eval ::layout {
    variable devices [dict create]
    variable prototypes [dict create]
    variable passives {}
}

# Finger count above one with a gate shorter than this makes the generator
# alternate the gate contacts between the top and the bottom of the device.
set ::layout::alternate_below 0.26

proc ::layout::mos {name model w l nf units nets} {
    variable devices
    foreach key {d g s} {
        if {![dict exists $nets $key]} {
            fail "device $name has no $key net"
        }
    }
    dict set devices $name [dict create model $model w $w l $l nf $nf \
        units $units nets $nets placed 0]
}

proc ::layout::alternating {spec} {
    variable alternate_below
    return [expr {[dict get $spec nf] > 1 && [dict get $spec l] < $alternate_below}]
}

# ----------------------------------------------------------------------------
# MOS unit
# ----------------------------------------------------------------------------
# The first unit of each size is drawn by the generator and later ones are
# copies of its cell, because the generator names a cell by a hash of its
# parameters and refuses to draw the same cell twice.

proc ::layout::mos_unit {instance spec x y} {
    variable prototypes
    variable polycont_centre
    set key [list [dict get $spec model] [dict get $spec w] [dict get $spec l] [dict get $spec nf]]
    if {[dict exists $prototypes $key]} {
        set def [dict get $prototypes $key]
        lassign [place $def $instance $x $y] dx dy
    } else {
        lassign [odd_sizes $spec] odd_w odd_l
        set w [format %.3f [expr {[dict get $spec w] - 0.005 * $odd_w}]]
        set l [format %.3f [expr {[dict get $spec l] - 0.005 * $odd_l}]]
        set extra {}
        if {$odd_w} {
            lappend extra gate_to_polycont [expr {[dict get $polycont_centre \
                [dict get $spec model]] + 0.005}]
        }
        box values ${x}i ${y}i ${x}i ${y}i
        magic::gencell sky130::[dict get $spec model] $instance \
            w $w l $l nf [dict get $spec nf] m 1 \
            guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 {*}$extra
        set def [instance list celldef $instance]
        if {$def eq ""} {
            fail "generator drew no cell for $instance ([dict get $spec model])"
        }
        dict set prototypes $key $def
        if {$odd_w || $odd_l} {
            # the grown cell is larger, so the instance is placed again
            grow_gates $def [dict get $spec model] $odd_w $odd_l
            select clear
            select cell $instance
            delete
            lassign [place $def $instance $x $y] dx dy
        } else {
            lassign [placed $def $instance $x $y] dx dy
        }
    }
    return [dict merge [mos_terminals $def $dx $dy] [dict create junction [junction $def]]]
}

# Drain and source areas and perimeters of one unit in um2 and um, taken
# from the generated cell: each diffusion strip runs from a gate edge to the
# next gate or to the diffusion's end, and the strips alternate from the
# drain at the left. A strip's perimeter is counted whole, gate edges
# included, as Magic counts it.
proc ::layout::junction {def} {
    set rects [cell_rects $def]
    set gates [lsort -integer -index 0 [concat [layer_rects $rects nmos] [layer_rects $rects pmos]]]
    set diffusion [union [concat [layer_rects $rects ndiff] [layer_rects $rects ndiffc] \
        [layer_rects $rects pdiff] [layer_rects $rects pdiffc]]]
    if {$gates eq {} || $diffusion eq {}} {
        fail "cell $def has no gate or no diffusion"
    }
    lassign $diffusion left -> right
    lassign [lindex $gates 0] -> low -> high
    set height [expr {($high - $low) * 0.005}]
    set edges [list $left]
    foreach gate $gates {
        lappend edges [lindex $gate 0] [lindex $gate 2]
    }
    lappend edges $right
    set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    set k 0
    foreach {start end} $edges {
        set width [expr {($end - $start) * 0.005}]
        if {$width <= 0} {
            fail "cell $def has a diffusion strip of width $width um"
        }
        if {$k % 2 == 0} {
            lassign {ad pd} area perimeter
        } else {
            lassign {as ps} area perimeter
        }
        dict set sums $area [expr {[dict get $sums $area] + $width * $height}]
        dict set sums $perimeter [expr {[dict get $sums $perimeter] + 2.0 * ($width + $height)}]
        incr k
    }
    return $sums
}

# ----------------------------------------------------------------------------
# Sizes off the 10 nm grid
# ----------------------------------------------------------------------------
# The generator centres every gate on the cell origin, so a width or length
# of an odd number of 5 nm steps comes out 5 nm too large. Such a device is
# drawn 5 nm smaller and each gate then grows by 5 nm: downwards for the
# width, with the poly contacts moved 5 nm out to keep their spacing to the
# diffusion, and to the right for the length.

# poly contact centre to diffusion edge, as set in sky130A.tcl
set ::layout::polycont_centre {
    sky130_fd_pr__nfet_01v8 0.275
    sky130_fd_pr__pfet_01v8 0.32
}

proc ::layout::odd_sizes {spec} {
    set result {}
    foreach key {w l} {
        lappend result [expr {[u [dict get $spec $key]] % 2}]
    }
    return $result
}

proc ::layout::grow_gates {def model odd_w odd_l} {
    if {[string match *nfet* $model]} {
        lassign {nmos ndiff ndiffc} gate diffusion contact
    } else {
        lassign {pmos pdiff pdiffc} gate diffusion contact
    }
    set rects [cell_rects $def]
    forget $def
    set gates [layer_rects $rects $gate]
    set diffusion_box [union [concat $gates [layer_rects $rects $diffusion] \
        [layer_rects $rects $contact]]]
    set polys [concat $gates [layer_rects $rects poly] [layer_rects $rects polycont]]

    # paint inside the cell is not part of any row
    variable captured
    if {[info exists captured]} {
        set kept $captured
        unset captured
    }
    magic::pushstack $def
    foreach g $gates {
        lassign $g x1 y1 x2 y2
        set low $y1
        set high $y2
        foreach p $polys {
            lassign $p px1 py1 px2 py2
            if {$px2 > $x1 && $px1 < $x2} {
                set low [expr {min($low, $py1)}]
                set high [expr {max($high, $py2)}]
            }
        }
        if {$odd_w} {
            rect poly $x1 [expr {$low - 1}] $x2 $low
            incr low -1
        }
        if {$odd_l} {
            rect poly $x2 $low [expr {$x2 + 1}] $high
        }
    }
    if {$odd_w} {
        lassign $diffusion_box dx1 dy1 dx2
        set bottom [lindex [union $gates] 1]
        rect $diffusion $dx1 [expr {$bottom - 1}] $dx2 $bottom
    }
    magic::popstack
    if {[info exists kept]} {
        set captured $kept
    }
}

# Strips, gate pads and outline of a placed MOS cell, in top coordinates.
# Contacts inside the gate's diffusion rows are source and drain strips,
# counted from the left with the drain first; the others are gate contacts.
proc ::layout::mos_terminals {def dx dy} {
    set rects [cell_rects $def]
    set gates [concat [layer_rects $rects nmos] [layer_rects $rects pmos]]
    if {$gates eq {}} {
        fail "cell $def has no gate"
    }
    lassign [union $gates] -> gy1 -> gy2

    set strips {}
    set top {}
    set bottom {}
    foreach r [layer_rects $rects viali] {
        lassign $r x1 y1 x2 y2
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$cy >= $gy1 && $cy <= $gy2} {
            lappend strips [shift [list [expr {$x1 - 6}] [expr {$y1 - 12}] \
                [expr {$x2 + 6}] [expr {$y2 + 12}]] $dx $dy]
        } else {
            set padbox [shift [list [expr {$x1 - 12}] [expr {$y1 - 6}] \
                [expr {$x2 + 12}] [expr {$y2 + 6}]] $dx $dy]
            if {$cy > $gy2} {
                lappend top $padbox
            } else {
                lappend bottom $padbox
            }
        }
    }
    if {[llength $strips] < 2 || $top eq {}} {
        fail "cell $def has [llength $strips] diffusion strips and [llength $top] top gate contacts"
    }
    set strips [lsort -integer -index 0 $strips]
    set top [lsort -integer -index 0 $top]
    set bottom [lsort -integer -index 0 $bottom]
    set outline [shift [lindex [dict get $rects bbox] 0] $dx $dy]
    return [dict create strips $strips top $top bottom $bottom outline $outline]
}

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------

proc ::layout::resistor {instance model l x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    magic::gencell sky130::$model $instance l $l guard 0
    set def [instance list celldef $instance]
    if {$def eq ""} {
        fail "generator drew no cell for $instance ($model)"
    }
    lassign [placed $def $instance $x $y] dx dy
    set rects [cell_rects $def]
    set heads {}
    foreach r [layer_rects $rects viali] {
        lassign $r x1 y1 x2 y2
        lappend heads [shift [list [expr {$x1 - 6}] [expr {$y1 - 12}] \
            [expr {$x2 + 6}] [expr {$y2 + 12}]] $dx $dy]
    }
    if {[llength $heads] != 2} {
        fail "resistor $instance has [llength $heads] contact heads, not 2"
    }
    set heads [lsort -integer -index 1 $heads]
    set outline [shift [lindex [dict get $rects bbox] 0] $dx $dy]
    passive $instance resistor $outline $outline
    return [dict create bottom [lindex $heads 0] top [lindex $heads 1] outline $outline]
}

# ----------------------------------------------------------------------------
# MiM capacitor
# ----------------------------------------------------------------------------
# magic::gencell leaves the box in the new cell for this generator under
# -dnull and places nothing, so the cell is made first and then placed.

proc ::layout::capacitor {instance model w l x y} {
    set limit [expr {max(30.0, $w, $l)}]
    set def [magic::gencell_makecell sky130::$model w $w l $l \
        wmax $limit lmax $limit]
    if {$def eq ""} {
        fail "generator drew no cell for $instance ($model)"
    }
    lassign [place $def $instance $x $y] dx dy
    set rects [cell_rects $def]
    set plates [layer_rects $rects mimcapcontact]
    if {[llength $plates] != 1} {
        fail "capacitor $instance has [llength $plates] top plates, not 1"
    }
    set drawn [dict create top [shift [lindex $plates 0] $dx $dy] \
        bottom [shift [union [layer_rects $rects metal3]] $dx $dy] \
        outline [shift [lindex [dict get $rects bbox] 0] $dx $dy] \
        plate [shift [union [layer_rects $rects mimcap]] $dx $dy] \
        contact [shift [union [layer_rects $rects metal4]] $dx $dy]]
    passive $instance capacitor [dict get $drawn outline] [dict get $drawn plate]
    return $drawn
}

# The plates' own metal, for the parasitics report
proc ::layout::plates {drawn top bottom} {
    on $bottom {
        note m3 {*}[dict get $drawn bottom]
    }
    on $top {
        note m4 {*}[dict get $drawn contact]
    }
}

# Passives drawn so far, for the area report
proc ::layout::passive {instance kind outline body} {
    variable passives
    lappend passives [list $instance $kind $outline $body]
}
