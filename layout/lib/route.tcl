# ============================================================================
# route.tcl            rings, channel trunks, compensation and ports
# ============================================================================
# The channel right of the device column holds one metal 3 trunk per net, in
# the given order, with the compensation capacitor's bottom plate net last so
# that its strap to the plate crosses no other trunk. That capacitor and the
# resistor sit right of the channel, and a plate capacitor above them. A top
# group lies above all of them, and the trunks reach up into it. Metal 4
# carries only the capacitors and the straps of the plate capacitor.

namespace eval ::layout {
    variable trunk_y [dict create]
    variable trunk_pitch 160
    variable trunk_width 80
    variable compensation_right 0
}

proc ::layout::begin {cell order} {
    variable netorder
    set netorder $order
    cellname create $cell
    load $cell
    units internal
    snap internal
}

proc ::layout::trunk_x {net} {
    variable channel_x
    variable trunk_order
    variable trunk_pitch
    set index [lsearch -exact $trunk_order $net]
    if {$index < 0} {
        fail "net $net has no trunk"
    }
    return [expr {$channel_x + $index * $trunk_pitch}]
}

proc ::layout::trunk_add {net args} {
    variable trunk_y
    foreach y $args {
        dict lappend trunk_y $net $y
    }
}

# ----------------------------------------------------------------------------
# Rings and buses
# ----------------------------------------------------------------------------

# Sets the right side of every ring and draws the n-wells. Each ring is
# drawn by its own call to guard, so that a ring can be left out.
proc ::layout::wells {} {
    variable groups
    variable ring_left
    variable ring_right
    variable ring_half
    variable side_margin
    variable well_margin
    variable compensation_right
    set closed {}
    foreach group $groups {
        set right $ring_right
        if {[dict get $group where] eq "top"} {
            set right [expr {max($right, $compensation_right,
                [dict get $group units_right] + $side_margin + $ring_half)}]
        }
        dict set group right $right
        if {[dict get $group tap] eq "ntap"} {
            set grow [expr {$ring_half + $well_margin}]
            rect nwell [expr {$ring_left - $grow}] [expr {[dict get $group bottom] - $grow}] \
                [expr {$right + $grow}] [expr {[dict get $group top] + $grow}]
        }
        lappend closed $group
    }
    set groups $closed
}

proc ::layout::guard {name} {
    variable groups
    variable ring_left
    foreach group $groups {
        if {[dict get $group name] eq $name} {
            on [dict get $group rail] {
                ring [dict get $group tap] $ring_left [dict get $group bottom] \
                    [dict get $group right] [dict get $group top] [dict get $group rungs]
            }
            return
        }
    }
    fail "no group $name to guard"
}

proc ::layout::draw_buses {} {
    variable buses
    variable ring_left
    variable bus_height
    foreach bus $buses {
        set net [dict get $bus net]
        set y [dict get $bus y]
        set tx [trunk_x $net]
        set xs [dict get $bus xs]
        if {[dict get $bus rail]} {
            set x1 [expr {$ring_left - 36}]
        } else {
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 36, $tx - 38)}]
        }
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 36, $tx + 38)}]
        set half [expr {$bus_height / 2}]
        on $net {
            if {[dict get $bus rail]} {
                via1 $ring_left $y v h
            }
            rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            via2 $tx $y h
        }
        trunk_add $net $y
    }
}

# ----------------------------------------------------------------------------
# Compensation network
# ----------------------------------------------------------------------------
# The resistor stands right of the capacitor. Its lower head (net $from)
# reaches its trunk by a metal 2 track under the capacitor's bottom edge, and
# its upper head meets the top plate through a metal 4 tab above the plate.

proc ::layout::compensation {resistor capacitor from plate_net} {
    variable trunk_order
    variable trunk_width
    variable groups
    variable ring_half
    variable bus_height

    set bottom_net [lindex $trunk_order end]
    set edge [expr {[trunk_x $bottom_net] + $trunk_width / 2}]
    set floor [expr {[dict get [lindex $groups 0] bottom] - $ring_half}]

    # capacitor
    set cap [capacitor XCC [dict get $capacitor model] [dict get $capacitor w] \
        [dict get $capacitor l] [expr {$edge + 280}] $floor]
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    plates $cap $plate_net $bottom_net
    on $bottom_net {
        rect m3 [expr {$edge - $trunk_width}] [expr {$by1 + 100}] [expr {$bx1 + 100}] [expr {$by1 + 500}]
    }
    trunk_add $bottom_net [expr {$by1 + 100}] [expr {$by1 + 500}]

    # resistor
    lassign [dict get $cap outline] -> -> cx2
    set res [resistor XRZ [dict get $resistor model] [dict get $resistor l] \
        [expr {$cx2 + 320}] $floor]

    # lower head to its trunk
    lassign [dict get $res bottom] hx1 hy1 hx2 hy2
    set hx [expr {($hx1 + $hx2) / 2}]
    set hy [expr {($hy1 + $hy2) / 2}]
    set track [expr {$by1 - 120 - $bus_height / 2}]
    set half [expr {$bus_height / 2}]
    set fx [trunk_x $from]
    on $from {
        note li $hx1 $hy1 $hx2 $hy2
        via1 $hx $hy v v
        rect m2 [expr {$hx - 26}] [expr {$track - $half}] [expr {$hx + 26}] $hy
        rect m2 [expr {$fx - 38}] [expr {$track - $half}] [expr {$hx + 26}] [expr {$track + $half}]
        via2 $fx $track h
    }
    trunk_add $from $track

    # upper head to the top plate
    lassign [dict get $res top] hx1 hy1 hx2 hy2
    set hx [expr {($hx1 + $hx2) / 2}]
    set hy [expr {($hy1 + $hy2) / 2}]
    set level [expr {max($by2 + 320, $hy - 60)}]
    set vx [expr {$tx2 - 200}]
    on $plate_net {
        note li $hx1 $hy1 $hx2 $hy2
        via1 $hx [expr {$hy + 60}] v v
        rect m2 [expr {$hx - 26}] [expr {$hy - 60}] [expr {$hx + 26}] [expr {$hy + 60}]
        via2 $hx [expr {$hy - 60}] v
        rect m3 [expr {$hx - 40}] [expr {$hy - 60}] [expr {$hx + 40}] $level
        rect m3 [expr {$vx - 42}] [expr {$level - 40}] [expr {$hx + 40}] [expr {$level + 40}]
        via3 $vx $level
        rect m4 [expr {$vx - 60}] [expr {$ty2 - 20}] [expr {$vx + 60}] [expr {$level + 40}]
    }

    # clearance for the top group
    variable top_floor
    variable compensation_right
    lassign [dict get $res outline] -> -> rx2 ry2
    set top_floor [expr {max($level + 40, $ry2, [lindex [dict get $cap outline] 3]) + 300}]
    set compensation_right [expr {$rx2 + 120}]
}

# ----------------------------------------------------------------------------
# Plate capacitor
# ----------------------------------------------------------------------------
# A small MiM stands right of the channel, above the compensation network,
# and no lower than the buses of the net named near where the column holds
# them, so that the trunk of that net stays short. Each plate reaches its
# trunk by a metal 4 strap, which crosses the trunks between without
# touching them.

proc ::layout::plate {instance capacitor top bottom near} {
    variable trunk_order
    variable trunk_width
    variable groups
    variable ring_half
    variable buses
    variable top_floor
    variable compensation_right

    set ys {}
    foreach bus $buses {
        if {[dict get $bus net] eq $near} {
            lappend ys [dict get $bus y]
        }
    }
    set edge [expr {[trunk_x [lindex $trunk_order end]] + $trunk_width / 2}]
    set floor [expr {[dict get [lindex $groups 0] bottom] - $ring_half}]
    set y [expr {max($floor, $top_floor)}]
    if {$ys ne {}} {
        set target [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        set y [expr {max($y, $target - 200)}]
    }

    set cap [capacitor $instance [dict get $capacitor model] [dict get $capacitor w] \
        [dict get $capacitor l] [expr {$edge + 560}] $y]
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    plates $cap $top $bottom

    # bottom plate: a metal 3 tab out of its left side
    set yb [expr {$by1 + 50}]
    set vx [expr {$bx1 - 180}]
    set sx [trunk_x $bottom]
    on $bottom {
        rect m3 [expr {$vx - 70}] $by1 [expr {$bx1 + 20}] [expr {$by1 + 100}]
        via3 $vx $yb
        rect m4 [expr {$sx - 40}] [expr {$yb - 40}] [expr {$vx + 40}] [expr {$yb + 40}]
        via3 $sx $yb
    }
    trunk_add $bottom $yb

    # top plate
    set yt [expr {($ty1 + $ty2) / 2}]
    set px [trunk_x $top]
    on $top {
        rect m4 [expr {$px - 40}] [expr {$yt - 40}] [expr {$tx1 + 40}] [expr {$yt + 40}]
        via3 $px $yt
    }
    trunk_add $top $yt

    lassign [dict get $cap outline] -> -> cx2 cy2
    set top_floor [expr {max($top_floor, $cy2 + 300)}]
    set compensation_right [expr {max($compensation_right, $cx2 + 120)}]
}

# ----------------------------------------------------------------------------
# Channel, trunks and ports
# ----------------------------------------------------------------------------

proc ::layout::channel {order} {
    variable trunk_order
    variable channel_x
    variable groups
    variable ring_right
    variable ring_half
    variable side_margin
    variable well_margin
    variable trunk_width
    set right 0
    foreach group $groups {
        set right [expr {max($right, [dict get $group units_right])}]
    }
    foreach group $groups {
        if {[dict get $group align] eq "right"} {
            align_rows [dict get $group rows] $right
        }
    }
    set ring_right [expr {$right + $side_margin + $ring_half}]
    set trunk_order $order
    set channel_x [expr {$ring_right + $ring_half + $well_margin + 160 + $trunk_width / 2}]
}

# A row aligned right is moved whole, before any bus is drawn, so that its
# last unit stands next to the channel and the buses of its units stay short.
proc ::layout::align_rows {rows right} {
    variable buses
    foreach row $rows {
        set dx [expr {$right - [dict get $row x2]}]
        if {$dx <= 0} {
            continue
        }
        foreach r [dict get $row rects] {
            lassign $r layer x1 y1 x2 y2
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            erase $layer
        }
        foreach r [dict get $row rects] {
            lassign $r layer x1 y1 x2 y2
            rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        }
        # rightmost first, so that no unit lands on an identical one
        foreach instance [lreverse [dict get $row instances]] {
            select clear
            select cell $instance
            move e ${dx}i
        }
        select clear
        variable shapes
        lassign [dict get $row shapes] first last
        for {set i $first} {$i <= $last} {incr i} {
            lassign [lindex $shapes $i] net layer x1 y1 x2 y2
            lset shapes $i [list $net $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        foreach index [dict get $row buses] {
            set bus [lindex $buses $index]
            dict set bus xs [lmap x [dict get $bus xs] {expr {$x + $dx}}]
            lset buses $index $bus
        }
    }
}

proc ::layout::draw_trunks {} {
    variable trunk_y
    variable trunk_order
    variable trunk_width
    variable trunks [dict create]
    foreach net $trunk_order {
        if {![dict exists $trunk_y $net]} {
            fail "trunk $net connects to nothing"
        }
        set ys [dict get $trunk_y $net]
        set x [trunk_x $net]
        set half [expr {$trunk_width / 2}]
        # at least 0.8 um long, above the metal 3 minimum area
        set low [expr {[tcl::mathfunc::min {*}$ys] - 50}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 50, $low + 160)}]
        set r [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
        on $net {
            rect m3 {*}$r
        }
        dict set trunks $net $r
    }
}

# ports: list of {name class use}
proc ::layout::ports {ports} {
    variable trunks
    set index 0
    foreach port $ports {
        lassign $port name class use
        if {![dict exists $trunks $name]} {
            fail "port $name has no trunk"
        }
        incr index
        box values {*}[lmap v [dict get $trunks $name] {set v ${v}i}]
        label $name c m3
        port make $index
        port class $class
        port use $use
    }
}

proc ::layout::check_units {} {
    variable devices
    dict for {name spec} $devices {
        if {[dict get $spec placed] != [dict get $spec units]} {
            fail "device $name has [dict get $spec units] units but [dict get $spec placed] were placed"
        }
    }
}

proc ::layout::outline {} {
    select top cell
    set r [box values]
    select clear
    return $r
}

# ----------------------------------------------------------------------------
# Area report
# ----------------------------------------------------------------------------
# One line for the cell's box, one for each group (its ring, or its well
# where it has one) with the outline area of each device's units in it,
# and one for each passive with its outline and its body (the MiM plate or
# the whole resistor), in um and um2.

proc ::layout::report {path} {
    variable groups
    variable passives
    variable ring_left
    variable ring_half
    variable well_margin
    set um [list apply {{values} {lmap v $values {format %.3f [expr {$v * 0.005}]}}}]
    set lines [list "cell [{*}$um [outline]]"]
    foreach group $groups {
        set grow $ring_half
        if {[dict get $group tap] eq "ntap"} {
            incr grow $well_margin
        }
        set box [list [expr {$ring_left - $grow}] [expr {[dict get $group bottom] - $grow}] \
            [expr {[dict get $group right] + $grow}] [expr {[dict get $group top] + $grow}]]
        set areas [dict create]
        foreach row [dict get $group rows] {
            dict for {name area} [dict get $row devices] {
                dict set areas $name [expr {([dict exists $areas $name] ? [dict get $areas $name] : 0) + $area}]
            }
        }
        set units {}
        foreach name [lsort [dict keys $areas]] {
            lappend units $name [format %.3f [expr {[dict get $areas $name] * 0.005 * 0.005}]]
        }
        lappend lines "group [dict get $group name] [{*}$um $box] [list $units]"
    }
    foreach passive $passives {
        lassign $passive instance kind outline body
        lappend lines "passive $instance $kind [{*}$um $outline] [{*}$um $body]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Parasitics record
# ----------------------------------------------------------------------------
# The floorplan the script was written with, the units placed of each
# device with the junctions of one unit (um2, um), and every conductor
# drawn on a net (internal units).
# adasize turns the record into the parasitics report.

proc ::layout::floorplan {width places} {
    variable plan_record [list $width $places]
}

proc ::layout::record {path} {
    variable plan_record
    variable junctions
    variable shapes
    if {![info exists plan_record]} {
        fail "the script sets no floorplan"
    }
    set lines [list [list floorplan {*}$plan_record]]
    variable devices
    foreach name [lsort [dict keys $junctions]] {
        set values [dict get $junctions $name]
        lappend lines [list junction $name [dict get $devices $name placed] {*}[lmap key {ad as pd ps} {
            format %.6f [dict get $values $key]
        }]]
    }
    foreach shape $shapes {
        lappend lines [list shape {*}$shape]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
