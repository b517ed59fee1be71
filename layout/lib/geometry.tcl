# ============================================================================
# geometry.tcl         painting, vias and cell reading for Magic
# ============================================================================
# Every coordinate in layout/lib is an integer in Magic internal units of
# 5 nm. Device sizes stay in microns, as the generators take them.

namespace eval ::layout {
    variable cells [dict create]

    # Wiring is recorded with its net for the parasitics report
    variable net ""
    variable shapes {}
    variable junctions [dict create]
}

proc ::layout::u {um} {
    return [expr {int(round($um / 0.005))}]
}

proc ::layout::fail {message} {
    return -code error "layout: $message"
}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

# While a row is drawn, its rectangles are kept so that it can be moved.
proc ::layout::rect {layer x1 y1 x2 y2} {
    variable captured
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
    if {[info exists captured]} {
        lappend captured [list $layer $x1 $y1 $x2 $y2]
    }
    note $layer $x1 $y1 $x2 $y2
}

# Records a conductor of the net being wired, painted or not
proc ::layout::note {layer x1 y1 x2 y2} {
    variable net
    variable shapes
    if {$net eq "" || $layer ni {li m1 m2 m3 m4}} {
        return
    }
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
}

# Runs script with its wiring recorded on net name
proc ::layout::on {name script} {
    variable net
    set outer $net
    set net $name
    catch {uplevel 1 $script} message options
    set net $outer
    return -options $options $message
}

# centred on (x, y); width and height must be even
proc ::layout::crect {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc ::layout::union {boxes} {
    set result {}
    foreach r $boxes {
        if {$result eq {}} {
            set result $r
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $r a1 b1 a2 b2
        set result [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
                         [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $result
}

proc ::layout::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------
# A direction of v or h says along which axis the metal runs past the cut,
# which carries the one-sided enclosure of the via rules.

proc ::layout::pad {direction long short} {
    if {$direction eq "v"} {
        return [list $short $long]
    }
    return [list $long $short]
}

proc ::layout::via1 {x y {lower v} {upper h}} {
    crect m1 $x $y {*}[pad $lower 72 52]
    crect m2 $x $y {*}[pad $upper 72 52]
    crect via1 $x $y 52 52
}

proc ::layout::via2 {x y {lower h}} {
    crect m2 $x $y {*}[pad $lower 76 56]
    crect m3 $x $y 76 76
    crect via2 $x $y 56 56
}

proc ::layout::via3 {x y} {
    crect m3 $x $y 84 64
    crect m4 $x $y 66 66
    crect via3 $x $y 64 64
}

# ----------------------------------------------------------------------------
# Reading a generated cell
# ----------------------------------------------------------------------------
# Magic gives no listing of a cell's paint from Tcl, so each generated cell
# is written into the run folder once and its .mag file is read back.

proc ::layout::cell_rects {def} {
    variable cells
    if {[dict exists $cells $def]} {
        return [dict get $cells $def]
    }
    writeall force $def
    set path [file join [pwd] $def.mag]
    if {![file isfile $path]} {
        fail "generated cell $def was not written to $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Magic writes a cell at the coarsest scale that holds it: lambda when no
    # magscale line is given, lambda times N/D under "magscale N D".
    lassign {1 1} numerator denominator
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set scale [expr {[lambda_units] * $numerator}]
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} {
                continue
            }
            set r {}
            foreach v [list $x1 $y1 $x2 $y2] {
                if {($v * $scale) % $denominator != 0} {
                    fail "$path holds $v at magscale $numerator $denominator, off the internal grid"
                }
                lappend r [expr {$v * $scale / $denominator}]
            }
            dict lappend rects $layer $r
        }
    }
    set all {}
    dict for {layer boxes} $rects {
        lappend all {*}$boxes
    }
    dict set rects bbox [list [union $all]]
    dict set cells $def $rects
    return $rects
}

proc ::layout::lambda_units {} {
    variable lambda
    if {![info exists lambda]} {
        box values 0 0 1l 1l
        set lambda [lindex [box values] 2]
    }
    return $lambda
}

proc ::layout::forget {def} {
    variable cells
    dict unset cells $def
}

proc ::layout::layer_rects {rects layer} {
    if {[dict exists $rects $layer]} {
        return [dict get $rects $layer]
    }
    return {}
}

# Places def with its bounding box's lower left corner at (x, y) and checks
# where Magic put it. Returns the offset from cell to top coordinates.
proc ::layout::place {def instance x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $def
    identify $instance
    return [placed $def $instance $x $y]
}

proc ::layout::placed {def instance x y} {
    set rects [cell_rects $def]
    lassign [lindex [dict get $rects bbox] 0] bx1 by1
    select clear
    select cell $instance
    lassign [box values] px py
    select clear
    if {$px != $x || $py != $y} {
        fail "instance $instance of $def landed at ($px, $py), not ($x, $y)"
    }
    return [list [expr {$x - $bx1}] [expr {$y - $by1}]]
}
