# ============================================================================
# areas.tcl            compensation areas of the drawn blocks
# ============================================================================

namespace eval ::adasize::areas {
    namespace export read table

    # Blocks side by side, and the subcell whose devices count as the
    # compensation network of a block
    variable blocks {
        miller_ota {}
        cmult_ota  cap_multiplier
    }
}

proc ::adasize::areas::box_area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

proc ::adasize::areas::numbers {path line values count} {
    if {[llength $values] != $count} {
        return -code error "adasize: $path: garbled line '$line'"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "adasize: $path: garbled line '$line'"
        }
    }
    return $values
}

# Reads the report that the layout build writes beside the GDS.
proc ::adasize::areas::read {path} {
    if {![file readable $path]} {
        return -code error "adasize: area report $path is missing"
    }
    set report [dict create groups {} passives {}]
    foreach line [split [::adasize::util::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} kind]} {
            return -code error "adasize: $path: garbled line '$line'"
        }
        switch -- $kind {
            cell {
                dict set report cell [numbers $path $line [lrange $line 1 end] 4]
            }
            group {
                if {[llength $line] != 7} {
                    return -code error "adasize: $path: garbled line '$line'"
                }
                set units [lindex $line 6]
                if {[llength $units] % 2 || $units eq {}} {
                    return -code error "adasize: $path: garbled line '$line'"
                }
                numbers $path $line [dict values $units] [dict size $units]
                dict lappend report groups [dict create name [lindex $line 1] \
                    box [numbers $path $line [lrange $line 2 5] 4] units $units]
            }
            passive {
                if {[llength $line] != 11 || [lindex $line 2] ni {capacitor resistor}} {
                    return -code error "adasize: $path: garbled line '$line'"
                }
                dict lappend report passives [dict create name [lindex $line 1] \
                    kind [lindex $line 2] outline [numbers $path $line [lrange $line 3 6] 4] \
                    body [numbers $path $line [lrange $line 7 10] 4]]
            }
            default {
                return -code error "adasize: $path: garbled line '$line'"
            }
        }
    }
    if {![dict exists $report cell]} {
        return -code error "adasize: $path has no cell line"
    }
    return $report
}

# Compensation parts of one block in um2. The capacitors are listed from
# the largest, so the first is C_c or C_m and a second one C_p.
proc ::adasize::areas::parts {report inner} {
    set capacitors {}
    set resistors {}
    foreach passive [dict get $report passives] {
        set entry [list [box_area [dict get $passive outline]] [box_area [dict get $passive body]]]
        if {[dict get $passive kind] eq "capacitor"} {
            lappend capacitors $entry
        } else {
            lappend resistors $entry
        }
    }
    set capacitors [lsort -real -decreasing -index 1 $capacitors]
    if {[llength $capacitors] < 1 || [llength $resistors] != 1} {
        return -code error "adasize: the area report needs one resistor and at least one capacitor"
    }
    set parts [dict create \
        cell       [box_area [dict get $report cell]] \
        cm_plate   [lindex $capacitors 0 1] \
        cm         [lindex $capacitors 0 0] \
        rz         [lindex $resistors 0 0] \
        cp_plate   0.0 \
        cp         0.0 \
        multiplier 0.0]
    if {[llength $capacitors] > 1} {
        dict set parts cp_plate [lindex $capacitors 1 1]
        dict set parts cp [lindex $capacitors 1 0]
    }
    # A group that holds devices of both takes the multiplier's share of
    # its ring by the outline area of their units.
    if {$inner ne {}} {
        foreach group [dict get $report groups] {
            set own 0.0
            set all 0.0
            dict for {name area} [dict get $group units] {
                set all [expr {$all + $area}]
                if {$name in $inner} {
                    set own [expr {$own + $area}]
                }
            }
            if {$own > 0.0} {
                dict set parts multiplier [expr {[dict get $parts multiplier] \
                    + [box_area [dict get $group box]] * $own / $all}]
            }
        }
    }
    dict set parts network [expr {[dict get $parts cm] + [dict get $parts rz] \
        + [dict get $parts cp] + [dict get $parts multiplier]}]
    return $parts
}

proc ::adasize::areas::table {out} {
    variable blocks
    set columns {}
    dict for {block subcell} $blocks {
        set inner {}
        if {$subcell ne {}} {
            set inner [dict keys [dict get [::adasize::layout::topology $subcell] mos]]
        }
        set report [read [file join $out layout $block.areas]]
        dict set columns $block [parts $report $inner]
    }
    set rows {
        cm_plate   "C_c or C_m, MiM plate"
        cm         "C_c or C_m, drawn cell"
        rz         "R_z, drawn cell"
        cp         "C_p, drawn cell"
        multiplier "Multiplier devices, dummies and rings"
        network    "Compensation network"
        cell       "Block (Magic's bounding box)"
    }
    set lines [list [format "%-40s %12s %12s" "Area (um2)" {*}[dict keys $columns]]]
    foreach {key label} $rows {
        set values {}
        foreach block [dict keys $columns] {
            lappend values [format %.1f [dict get $columns $block $key]]
        }
        lappend lines [format "%-40s %12s %12s" $label {*}$values]
    }
    return [join $lines \n]
}
