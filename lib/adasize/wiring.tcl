# ============================================================================
# wiring.tcl           wiring capacitance from the drawn conductors
# ============================================================================

namespace eval ::adasize::wiring {
    # Extraction values of the kit's Magic technology file (sky130A.tech,
    # section extract, style ngspice): area and fringe capacitance to the
    # substrate in aF/um2 and aF/um, sidewall coupling in aF as
    # side / (gap + offset) per um of facing length, and the height of the
    # layer's bottom over the substrate in um.
    variable layers {
        li {area 36.99 fringe 40.70 side 25.5 offset 0.14 height 0.9361}
        m1 {area 25.78 fringe 40.57 side 44.0 offset 0.25 height 1.3761}
        m2 {area 17.50 fringe 37.76 side 50.0 offset 0.30 height 2.0061}
        m3 {area 12.37 fringe 40.99 side 74.0 offset 0.40 height 2.7861}
        m4 {area 8.42  fringe 36.68 side 94.0 offset 0.57 height 4.0211}
    }

    # Upper over lower layer, from the same section: area capacitance, and
    # the fringe of the upper layer's edges onto the lower one and of the
    # lower layer's edges up to the upper one
    variable overlaps {
        m1/li {114.20 59.50 34.70}
        m2/li {37.56  46.28 21.74}
        m2/m1 {133.86 67.05 48.19}
        m3/li {20.79  46.71 15.08}
        m3/m1 {34.54  54.81 26.68}
        m3/m2 {86.19  69.85 44.43}
        m4/li {11.67  39.71 10.14}
        m4/m1 {15.03  42.56 16.42}
        m4/m2 {20.33  46.38 22.33}
        m4/m3 {84.03  70.52 42.64}
    }

    # Sidewall reach (sidehalo of the same section) in um, the drawing's
    # internal unit in um, and the bin of the neighbour search in units
    variable halo 8.0
    variable unit 0.005
    variable bin  2000
}

# ----------------------------------------------------------------------------
# Record of the drawing
# ----------------------------------------------------------------------------

# Reads the record that layout::record writes in the run folder.
proc ::adasize::wiring::read_record {path} {
    if {![file isfile $path]} {
        return -code error "adasize: layout record $path is missing"
    }
    variable layers
    set floorplan {}
    set junctions [dict create]
    set shapes {}
    set number 0
    foreach line [split [::adasize::util::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            return -code error "adasize: $path line $number is not understood: $line"
        }
        switch -- [lindex $line 0] {
            floorplan {
                if {[llength $line] != 3} {
                    return -code error "adasize: $path line $number is not understood: $line"
                }
                set floorplan [lrange $line 1 2]
            }
            junction {
                if {[llength $line] != 7 || ![string is integer -strict [lindex $line 2]] || [lindex $line 2] < 1} {
                    return -code error "adasize: $path line $number is not understood: $line"
                }
                foreach value [lrange $line 3 6] {
                    if {![string is double -strict $value] || $value < 0} {
                        return -code error "adasize: $path line $number is not understood: $line"
                    }
                }
                dict set junctions [lindex $line 1] [dict create units [lindex $line 2] \
                    ad [lindex $line 3] as [lindex $line 4] pd [lindex $line 5] ps [lindex $line 6]]
            }
            shape {
                lassign $line -> net layer x1 y1 x2 y2
                if {[llength $line] != 7 || ![dict exists $layers $layer]} {
                    return -code error "adasize: $path line $number is not understood: $line"
                }
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $value]} {
                        return -code error "adasize: $path line $number is not understood: $line"
                    }
                }
                if {$x2 <= $x1 || $y2 <= $y1} {
                    return -code error "adasize: $path line $number is an empty shape: $line"
                }
                lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
            }
            default {
                return -code error "adasize: $path line $number is not understood: $line"
            }
        }
    }
    if {$floorplan eq {}} {
        return -code error "adasize: layout record $path holds no floorplan"
    }
    return [dict create floorplan $floorplan junctions $junctions shapes $shapes]
}

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
# Every conductor of a net is merged per layer. The merged outline gives
# the area and fringe capacitance to the substrate. Each edge of a signal
# net's outline looks outwards for the nearest conductor within the halo:
# a conductor of another net there couples to it, and any conductor there
# shields the edge's fringe, of which (2/pi) atan(gap/H) is left, H being
# the layer's height. Conductors on different layers that cross couple by
# their overlap and by the edges of each inside the other. Rails only
# receive coupling; their own capacitance is not wanted.
#
# Returns {ground {NET fF ...} couple {{A B} fF ...}}.

proc ::adasize::wiring::estimate {shapes rails} {
    variable layers
    variable overlaps
    variable halo
    variable unit

    set rects [Clean $shapes]
    set index [Index $rects]
    set ground [dict create]
    set couple [dict create]
    set pi [expr {acos(-1.0)}]
    set reach [expr {int(round($halo / $unit))}]

    # outline of each signal net on each layer
    set groups [dict create]
    foreach rect $rects {
        lassign $rect net layer
        if {$net ni $rails} {
            dict lappend groups $net/$layer [lrange $rect 2 5]
        }
    }
    foreach key [lsort [dict keys $groups]] {
        lassign [split $key /] net layer
        set values [dict get $layers $layer]
        lassign [Outline [dict get $groups $key]] area edges
        set perimeter 0
        foreach edge $edges {
            lassign $edge -> -> from to
            incr perimeter [expr {$to - $from}]
        }
        Add ground $net [expr {[dict get $values area] * $area * $unit * $unit \
            + [dict get $values fringe] * $perimeter * $unit}]

        # neighbours of each edge
        set height [dict get $values height]
        foreach edge $edges {
            foreach {span gap other} [Facing $rects $index $layer $edge $reach] {
                set length [expr {$span * $unit}]
                set distance [expr {$gap * $unit}]
                set kept [expr {2.0 / $pi * atan($distance / $height)}]
                Add ground $net [expr {-[dict get $values fringe] * $length * (1.0 - $kept)}]
                if {$other ne $net} {
                    set value [expr {[dict get $values side] * $length / ($distance + [dict get $values offset])}]
                    if {$other ni $rails} {
                        # the other net's edge finds this one too
                        set value [expr {$value / 2.0}]
                    }
                    Add couple [lsort [list $net $other]] $value
                }
            }
        }
    }

    # crossings
    foreach {upper lower} [Crossings $rects $index] {
        lassign $upper net_u layer_u ux1 uy1 ux2 uy2
        lassign $lower net_l layer_l lx1 ly1 lx2 ly2
        if {$net_u in $rails && $net_l in $rails} {
            continue
        }
        lassign [dict get $overlaps $layer_u/$layer_l] per_area upper_edge lower_edge
        set width [expr {min($ux2, $lx2) - max($ux1, $lx1)}]
        set height [expr {min($uy2, $ly2) - max($uy1, $ly1)}]
        set area [expr {$width * $height * $unit * $unit}]
        set inside_upper [expr {[Inside $upper $lower] * $unit}]
        set inside_lower [expr {[Inside $lower $upper] * $unit}]
        if {$net_u ni $rails} {
            Add ground $net_u [expr {-[dict get $layers $layer_u area] * $area}]
        }
        if {$net_u ne $net_l} {
            Add couple [lsort [list $net_u $net_l]] \
                [expr {$per_area * $area + $upper_edge * $inside_upper + $lower_edge * $inside_lower}]
        }
    }

    # aF to fF
    set result [dict create ground [dict create] couple [dict create]]
    foreach net [lsort [dict keys $ground]] {
        dict set result ground $net [expr {max(0.0, [dict get $ground $net]) * 1e-3}]
    }
    foreach pair [lsort [dict keys $couple]] {
        dict set result couple $pair [expr {[dict get $couple $pair] * 1e-3}]
    }
    return $result
}

proc ::adasize::wiring::Add {name key value} {
    upvar 1 $name table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# Drops each shape that lies inside another of its net and layer, such as
# the pads of vias on a bus, and any repeat of a shape.
proc ::adasize::wiring::Clean {shapes} {
    set shapes [lsort -unique $shapes]
    set sorted [lsort -decreasing -command [list apply {{a b} {
        set area_a [expr {([lindex $a 4] - [lindex $a 2]) * ([lindex $a 5] - [lindex $a 3])}]
        set area_b [expr {([lindex $b 4] - [lindex $b 2]) * ([lindex $b 5] - [lindex $b 3])}]
        expr {$area_a < $area_b ? -1 : ($area_a > $area_b ? 1 : 0)}
    }}] $shapes]
    set kept {}
    set index [dict create]
    foreach shape $sorted {
        lassign $shape net layer x1 y1 x2 y2
        set inside 0
        foreach id [Near $index $layer $x1 $y1 $x1 $y1] {
            lassign [lindex $kept $id] other - a1 b1 a2 b2
            if {$other eq $net && $a1 <= $x1 && $b1 <= $y1 && $a2 >= $x2 && $b2 >= $y2} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            Insert index [llength $kept] $layer $x1 $y1 $x2 $y2
            lappend kept $shape
        }
    }
    return $kept
}

# Spatial bins: layer,column,row to the ids of the shapes over that bin
proc ::adasize::wiring::Index {rects} {
    set index [dict create]
    set id 0
    foreach rect $rects {
        lassign $rect - layer x1 y1 x2 y2
        Insert index $id $layer $x1 $y1 $x2 $y2
        incr id
    }
    return $index
}

proc ::adasize::wiring::Insert {name id layer x1 y1 x2 y2} {
    variable bin
    upvar 1 $name index
    for {set bx [expr {$x1 / $bin}]} {$bx <= $x2 / $bin} {incr bx} {
        for {set by [expr {$y1 / $bin}]} {$by <= $y2 / $bin} {incr by} {
            dict lappend index $layer,$bx,$by $id
        }
    }
}

# Ids of the shapes on layer whose bins meet the box
proc ::adasize::wiring::Near {index layer x1 y1 x2 y2} {
    variable bin
    set ids {}
    for {set bx [expr {$x1 / $bin}]} {$bx <= $x2 / $bin} {incr bx} {
        for {set by [expr {$y1 / $bin}]} {$by <= $y2 / $bin} {incr by} {
            if {[dict exists $index $layer,$bx,$by]} {
                lappend ids {*}[dict get $index $layer,$bx,$by]
            }
        }
    }
    return [lsort -integer -unique $ids]
}

# Area of the union of boxes and the edges of its outline, each
# {side position from to} with side up, down, left or right for the
# outward normal.
proc ::adasize::wiring::Outline {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set column [dict create]
    set row [dict create]
    set i 0
    foreach x $xs {dict set column $x $i; incr i}
    set i 0
    foreach y $ys {dict set row $y $i; incr i}
    array set filled {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set i [dict get $column $x1]} {$i < [dict get $column $x2]} {incr i} {
            for {set j [dict get $row $y1]} {$j < [dict get $row $y2]} {incr j} {
                set filled($i,$j) 1
            }
        }
    }
    set area 0
    set edges {}
    for {set i 0} {$i < $nx} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        for {set j 0} {$j < $ny} {incr j} {
            if {![info exists filled($i,$j)]} {
                continue
            }
            set ya [lindex $ys $j]
            set yb [lindex $ys [expr {$j + 1}]]
            incr area [expr {($xb - $xa) * ($yb - $ya)}]
            if {![info exists filled($i,[expr {$j + 1}])]} {lappend edges [list up $yb $xa $xb]}
            if {![info exists filled($i,[expr {$j - 1}])]} {lappend edges [list down $ya $xa $xb]}
            if {![info exists filled([expr {$i + 1}],$j)]} {lappend edges [list right $xb $ya $yb]}
            if {![info exists filled([expr {$i - 1}],$j)]} {lappend edges [list left $xa $ya $yb]}
        }
    }
    return [list $area [Merge $edges]]
}

# Joins edge pieces that continue one another
proc ::adasize::wiring::Merge {edges} {
    set merged {}
    set last {}
    foreach edge [lsort -integer -index 2 [lsort -integer -index 1 [lsort -index 0 $edges]]] {
        lassign $edge side position from to
        if {$last ne {} && [lindex $last 0] eq $side && [lindex $last 1] == $position \
                && [lindex $last 3] == $from} {
            lset last 3 $to
            continue
        }
        if {$last ne {}} {
            lappend merged $last
        }
        set last $edge
    }
    if {$last ne {}} {
        lappend merged $last
    }
    return $merged
}

# The nearest shapes outside an edge, within reach. Each part of the edge
# goes to the nearest shape in front of it. Returns {length gap net ...}.
proc ::adasize::wiring::Facing {rects index layer edge reach} {
    lassign $edge side position from to
    switch -- $side {
        up    {set box [list $from $position $to [expr {$position + $reach}]]}
        down  {set box [list $from [expr {$position - $reach}] $to $position]}
        right {set box [list $position $from [expr {$position + $reach}] $to]}
        left  {set box [list [expr {$position - $reach}] $from $position $to]}
    }
    set found {}
    foreach id [Near $index $layer {*}$box] {
        lassign [lindex $rects $id] net - x1 y1 x2 y2
        switch -- $side {
            up    {set gap [expr {$y1 - $position}]; set lo $x1; set hi $x2}
            down  {set gap [expr {$position - $y2}]; set lo $x1; set hi $x2}
            right {set gap [expr {$x1 - $position}]; set lo $y1; set hi $y2}
            left  {set gap [expr {$position - $x2}]; set lo $y1; set hi $y2}
        }
        set lo [expr {max($lo, $from)}]
        set hi [expr {min($hi, $to)}]
        if {$gap > 0 && $gap <= $reach && $hi > $lo} {
            lappend found [list $gap $lo $hi $net]
        }
    }
    set open [list [list $from $to]]
    set result {}
    foreach entry [lsort -integer -index 0 $found] {
        lassign $entry gap lo hi net
        set still {}
        foreach piece $open {
            lassign $piece a b
            set c [expr {max($a, $lo)}]
            set d [expr {min($b, $hi)}]
            if {$d <= $c} {
                lappend still $piece
                continue
            }
            lappend result [expr {$d - $c}] $gap $net
            if {$c > $a} {lappend still [list $a $c]}
            if {$b > $d} {lappend still [list $d $b]}
        }
        set open $still
        if {$open eq {}} {
            break
        }
    }
    return $result
}

# Pairs {upper lower} of shapes on different layers that overlap
proc ::adasize::wiring::Crossings {rects index} {
    variable overlaps
    set pairs {}
    foreach rect $rects {
        lassign $rect net layer x1 y1 x2 y2
        foreach key [dict keys $overlaps] {
            lassign [split $key /] upper lower
            if {$upper ne $layer} {
                continue
            }
            foreach other [Near $index $lower $x1 $y1 $x2 $y2] {
                lassign [lindex $rects $other] - - a1 b1 a2 b2
                if {min($x2, $a2) > max($x1, $a1) && min($y2, $b2) > max($y1, $b1)} {
                    lappend pairs $rect [lindex $rects $other]
                }
            }
        }
    }
    return $pairs
}

# Length of the edges of box a that lie inside box b
proc ::adasize::wiring::Inside {a b} {
    lassign [lrange $a 2 5] x1 y1 x2 y2
    lassign [lrange $b 2 5] a1 b1 a2 b2
    set length 0
    set span_x [expr {max(0, min($x2, $a2) - max($x1, $a1))}]
    set span_y [expr {max(0, min($y2, $b2) - max($y1, $b1))}]
    foreach y [list $y1 $y2] {
        if {$y > $b1 && $y < $b2} {incr length $span_x}
    }
    foreach x [list $x1 $x2] {
        if {$x > $a1 && $x < $a2} {incr length $span_y}
    }
    return $length
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Text of the parasitics report of cell from its layout record: for each
# device its drawn units and the junctions of one unit. Values under 1 aF
# are left out.
proc ::adasize::wiring::report {cell record rails} {
    set estimate [estimate [dict get $record shapes] $rails]
    set rule "# [string repeat = 76]"
    set lines [list $rule \
        [format "# %-20s layout parasitics of %s, generated" $cell.parasitics $cell] $rule \
        "# Written by adasize layout from the drawing of layout/$cell.tcl." \
        "# Do not edit: run make layout. Junctions are units drawn, then ad, as, pd" \
        "# and ps of one unit in um2 and um; capacitance in fF from the kit's" \
        "# extraction values." ""]
    lappend lines [list floorplan {*}[dict get $record floorplan]] ""
    dict for {name values} [dict get $record junctions] {
        lappend lines [format "junction %-6s %3d %.4f %.4f %.4f %.4f" $name [dict get $values units] \
            {*}[lmap key {ad as pd ps} {dict get $values $key}]]
    }
    lappend lines ""
    dict for {net value} [dict get $estimate ground] {
        if {$value >= 0.0005} {
            lappend lines [format "ground   %-6s %.3f" $net $value]
        }
    }
    lappend lines ""
    dict for {pair value} [dict get $estimate couple] {
        if {$value >= 0.0005} {
            lappend lines [format "couple   %-6s %-6s %.3f" {*}$pair $value]
        }
    }
    return "[join $lines \n]\n"
}
