# ============================================================================
# groups.tcl           device rows, dummies and tap rings
# ============================================================================
# A row holds its source and drain buses (metal 2) below the devices and its
# gate buses above them, one bus per net. Every bus runs to its net's
# trunk in the channel; a rail bus also drops onto the left side of the ring.

namespace eval ::layout {
    variable groups {}
    variable buses {}
    variable dummies 0
    variable units_right 0
    variable top_floor 0
    variable next_ring {}
    variable last_tap {}

    # Internal units (5 nm)
    variable ring_half    29
    variable ring_left    0
    variable bus_height   60
    variable bus_pitch    112
    variable gap_plain    100
    variable gap_hop      200
    variable gap_gate     100
    variable row_gap      60
    variable unit_gap     80
    variable hop_reserve  100
    variable side_margin  120
    variable end_margin   100
    variable well_margin  40
    variable ptap_space   80
    variable well_space   260
}

proc ::layout::net_rank {net} {
    variable netorder
    set rank [lsearch -exact $netorder $net]
    if {$rank < 0} {
        fail "net $net is not in the net order"
    }
    return $rank
}

proc ::layout::ordered {nets} {
    set unique [lsort -unique $nets]
    return [lsort -command [list apply {{a b} {
        expr {[::layout::net_rank $a] - [::layout::net_rank $b]}
    }}] $unique]
}

# ----------------------------------------------------------------------------
# Units of a row
# ----------------------------------------------------------------------------
# A dummy takes the size of its nearest device in the row and ties every
# terminal to the rail.

proc ::layout::row_units {tokens rail} {
    variable devices
    variable dummies
    set units {}
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]
        if {$token ne "dummy"} {
            if {![dict exists $devices $token]} {
                fail "row names unknown device $token"
            }
            set spec [dict get $devices $token]
            dict set devices $token placed [expr {[dict get $spec placed] + 1}]
            lappend units [dict create instance X${token}_[dict get $devices $token placed] \
                spec $spec nets [dict get $spec nets]]
            continue
        }
        set neighbour ""
        foreach step {-1 1} {
            for {set k [expr {$i + $step}]} {$k >= 0 && $k < $count} {incr k $step} {
                if {[lindex $tokens $k] ne "dummy"} {
                    set neighbour [lindex $tokens $k]
                    break
                }
            }
            if {$neighbour ne ""} break
        }
        if {$neighbour eq "" || ![dict exists $devices $neighbour]} {
            fail "dummy in row {$tokens} has no device to copy"
        }
        incr dummies
        lappend units [dict create instance XDUMMY_$dummies \
            spec [dict get $devices $neighbour] nets [list d $rail g $rail s $rail]]
    }
    return $units
}

# ----------------------------------------------------------------------------
# One row
# ----------------------------------------------------------------------------

proc ::layout::row {tokens rail yb} {
    variable buses
    variable units_right
    variable ring_left
    variable ring_half
    variable side_margin
    variable bus_height
    variable bus_pitch
    variable gap_plain
    variable gap_hop
    variable gap_gate
    variable unit_gap
    variable hop_reserve

    set units [row_units $tokens $rail]
    variable captured {}
    set sd {}
    set gate {}
    set hop 0
    foreach unit $units {
        lappend sd [dict get $unit nets d] [dict get $unit nets s]
        lappend gate [dict get $unit nets g]
        if {[alternating [dict get $unit spec]]} {
            set hop 1
        }
    }
    set sd [ordered $sd]
    set gate [ordered $gate]
    set half [expr {$bus_height / 2}]
    set sd_y [dict create]
    set i 0
    foreach net $sd {
        dict set sd_y $net [expr {$yb + $half + $i * $bus_pitch}]
        incr i
    }
    set gap [expr {$hop ? $gap_hop : $gap_plain}]
    set yd [expr {$yb + ([llength $sd] - 1) * $bus_pitch + $bus_height + $gap}]

    # placement
    set x [expr {$ring_left + $ring_half + $side_margin}]
    set placed {}
    set height 0
    foreach unit $units {
        if {[alternating [dict get $unit spec]]} {
            incr x $hop_reserve
        }
        set terminals [mos_unit [dict get $unit instance] [dict get $unit spec] $x $yd]
        lassign [dict get $terminals outline] -> -> x2 y2
        set height [expr {max($height, $y2 - $yd)}]
        set x [expr {$x2 + $unit_gap}]
        set units_right [expr {max($units_right, $x2)}]
        lappend placed [dict merge $unit $terminals]
    }

    set gate_y [dict create]
    set i 0
    foreach net $gate {
        dict set gate_y $net [expr {$yd + $height + $gap_gate + $half + $i * $bus_pitch}]
        incr i
    }

    # wiring of each unit
    variable shapes
    variable junctions
    set first_shape [llength $shapes]
    set sd_x [dict create]
    set gate_x [dict create]
    foreach unit $placed {
        set nets [dict get $unit nets]
        set top [union [dict get $unit top]]
        set outline [dict get $unit outline]
        set alternate [expr {[dict get $unit bottom] ne {}}]
        if {![string match XDUMMY_* [dict get $unit instance]]} {
            set name [regsub {^X(.*)_\d+$} [dict get $unit instance] {\1}]
            if {[dict exists $junctions $name] && [dict get $junctions $name] ne [dict get $unit junction]} {
                fail "units of $name differ in their diffusion"
            }
            dict set junctions $name [dict get $unit junction]
        }

        # gate pads, stub and via to its bus
        on [dict get $nets g] {
            foreach pad [concat [dict get $unit top] [dict get $unit bottom]] {
                note li {*}$pad
            }
            if {$alternate} {
                set link_x2 [expr {[lindex $outline 0] - 28}]
                set link_x1 [expr {$link_x2 - 52}]
                set bottom [union [dict get $unit bottom]]
                lset top 0 $link_x1
                lset bottom 0 $link_x1
                rect m1 {*}$bottom
                rect m1 $link_x1 [lindex $bottom 1] $link_x2 [lindex $top 3]
            }
            rect m1 {*}$top
            lassign [lindex [dict get $unit top] 0] px1 -> px2
            set gx [expr {($px1 + $px2) / 2}]
            set gy [dict get $gate_y [dict get $nets g]]
            rect m1 [expr {$gx - 26}] [expr {([lindex $top 1] + [lindex $top 3]) / 2}] \
                [expr {$gx + 26}] [expr {$gy + 36}]
            via1 $gx $gy v h
        }
        dict lappend gate_x [dict get $nets g] $gx

        # source and drain strips to their buses
        set k 0
        foreach strip [dict get $unit strips] {
            lassign $strip sx1 sy1 sx2 sy2
            set net [dict get $nets [expr {$k % 2 == 0 ? "d" : "s"}]]
            set by [dict get $sd_y $net]
            set sx [expr {($sx1 + $sx2) / 2}]
            on $net {
                note li {*}$strip
                note m1 {*}$strip
                if {$alternate} {
                    # Bottom gate contacts block the strip, so it hops over
                    # them on metal 2 and comes back down to metal 1.
                    set sy [expr {($sy1 + $sy2) / 2}]
                    set land [expr {$yd - 70}]
                    via1 $sx $sy v v
                    rect m2 [expr {$sx - 26}] $land [expr {$sx + 26}] $sy
                    via1 $sx $land v v
                    rect m1 $sx1 [expr {$by - 36}] $sx2 $land
                } else {
                    rect m1 $sx1 [expr {$by - 36}] $sx2 [expr {$sy1 + 10}]
                }
                via1 $sx $by v h
            }
            dict lappend sd_x $net $sx
            incr k
        }
    }

    set first [llength $buses]
    foreach {positions xs} [list $sd_y $sd_x $gate_y $gate_x] {
        dict for {net y} $positions {
            lappend buses [dict create net $net y $y xs [dict get $xs $net] \
                rail [expr {$net eq $rail}]]
        }
    }
    set top [expr {$yd + $height + $gap_gate + ([llength $gate] - 1) * $bus_pitch + $bus_height}]
    variable last_row [dict create x2 [expr {$x - $unit_gap}] rects $captured \
        devices [unit_areas $placed] \
        instances [lmap unit $placed {dict get $unit instance}] \
        buses [lrange [lsearch -all $buses *] $first end] \
        shapes [list $first_shape [expr {[llength $shapes] - 1}]]]
    unset captured
    return $top
}

# Outline area of the units of each device in a row, dummies left out
proc ::layout::unit_areas {placed} {
    set areas [dict create]
    foreach unit $placed {
        if {[string match XDUMMY_* [dict get $unit instance]]} {
            continue
        }
        lassign [dict get $unit outline] x1 y1 x2 y2
        set name [regsub {^X(.*)_\d+$} [dict get $unit instance] {\1}]
        dict set areas $name [expr {([dict exists $areas $name] ? [dict get $areas $name] : 0) + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $areas
}

# ----------------------------------------------------------------------------
# Group of rows inside one tap ring
# ----------------------------------------------------------------------------

# A column group stacks on the one below it, left of the channel. The top
# group goes above the column and the compensation network and spans the
# whole cell.
proc ::layout::group {name tap rail rows {where column} {align left}} {
    variable groups
    variable next_ring
    variable last_tap
    variable units_right
    variable top_floor
    variable ring_half
    variable end_margin
    variable row_gap
    variable well_margin
    variable ptap_space
    variable well_space

    if {$tap ni {ptap ntap}} {
        fail "group $name has tap $tap, not ptap or ntap"
    }
    if {$where ni {column top}} {
        fail "group $name is placed at $where, not column or top"
    }
    if {$align ni {left right} || ($align eq "right" && $where ne "column")} {
        fail "group $name is aligned $align, but only a column group may be aligned right"
    }
    if {$next_ring eq {}} {
        set bottom $ring_half
    } elseif {$tap eq "ptap" && $last_tap eq "ptap"} {
        set bottom [expr {$next_ring + 2 * $ring_half + $ptap_space}]
    } elseif {$tap eq "ntap" && $last_tap eq "ntap"} {
        # two wells, each grown past its ring, keep the well spacing
        set bottom [expr {$next_ring + 2 * $ring_half + $well_space + 2 * $well_margin}]
    } else {
        set bottom [expr {$next_ring + 2 * $ring_half + $well_space + $well_margin}]
    }
    if {$where eq "top"} {
        set bottom [expr {max($bottom, $top_floor + $ring_half + $well_margin)}]
    }

    # A tap rung between rows keeps every diffusion near a tap (LU.2, LU.3).
    set units_right 0
    set y [expr {$bottom + $ring_half + $end_margin}]
    set rungs {}
    set drawn {}
    set first 1
    foreach tokens $rows {
        if {!$first} {
            set rung [expr {$y + $row_gap + $ring_half}]
            lappend rungs $rung
            set y [expr {$rung + $ring_half + $row_gap}]
        }
        set y [row $tokens $rail $y]
        variable last_row
        lappend drawn $last_row
        set first 0
    }
    set top [expr {$y + $end_margin + $ring_half}]
    lappend groups [dict create name $name tap $tap rail $rail bottom $bottom top $top \
        rungs $rungs where $where units_right $units_right align $align rows $drawn]
    set next_ring $top
    set last_tap $tap
}

# ----------------------------------------------------------------------------
# Tap ring
# ----------------------------------------------------------------------------
# Given by the centre lines of its sides and of its rungs. Contacts stop
# short of the corners so that no two contact strips meet.

proc ::layout::ring {tap x1 y1 x2 y2 {rungs {}}} {
    if {$tap eq "ptap"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    foreach {layer half} [list $diffusion 29 li 17 m1 29] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        foreach y $rungs {
            rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
    }
    set inset 80
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 - 17}] [expr {$x2 - $inset}] [expr {$y1 + 17}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - 17}] [expr {$x2 - $inset}] [expr {$y2 + 17}]
        rect $layer [expr {$x1 - 17}] [expr {$y1 + $inset}] [expr {$x1 + 17}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - 17}] [expr {$y1 + $inset}] [expr {$x2 + 17}] [expr {$y2 - $inset}]
        foreach y $rungs {
            rect $layer [expr {$x1 + $inset}] [expr {$y - 17}] [expr {$x2 - $inset}] [expr {$y + 17}]
        }
    }
}
