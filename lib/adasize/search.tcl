# ============================================================================
# search.tcl           settling search of the central block
# ============================================================================

namespace eval ::adasize::search {
    # Values of each knob; the points are every combination, in this order.
    # Fewer units of the tuning diode raise the sense and the tuning
    # current together, by 4/3 and 2 here.
    variable grid {
        tune_units {4 3 2}
        tail_units {3 4}
        sink_units {17 19}
        cm_side    {23.0 24.5 26.0}
    }
    variable most_points 40
    variable point_keys {tune_units tail_units sink_units cm_side sense_units}

    # Rows of the report: name, unit and the factor from the sizing's units
    variable rows {
        supply         {"Supply current"                      uA   1e6}
        k_min          {"K under load at itune_min"           ""   1}
        f_k            {"Multiplier bandwidth f_K"            kHz  1e-3}
        slew_rule_rise {"Rising slew rule I_1/(C_m + C_p)"    V/us 1e-6}
        slew_rule_fall {"Falling slew rule (I_1 - I_tune)/C_m" V/us 1e-6}
        crossings      {"Unity crossings of the loop"         ""   1}
        pm             {"Phase margin with its allowance"     deg  1}
        peak           {"Closed-loop peak"                    dB   1}
        slew_rise      {"Rising slew at itune_max"            V/us 1e-6}
        slew_fall      {"Falling slew at itune_max"           V/us 1e-6}
        settle_rise    {"Settling of the rising edge"         us   1e6}
        settle_fall    {"Settling of the falling edge"        us   1e6}
    }
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

proc ::adasize::search::points {grid most} {
    if {[catch {dict size $grid}] || [dict size $grid] == 0} {
        return -code error "adasize: the search grid is not a dict of knobs: $grid"
    }
    set points [list [dict create]]
    dict for {knob values} $grid {
        if {[llength $values] == 0} {
            return -code error "adasize: knob $knob of the search grid has no value"
        }
        foreach value $values {
            if {![::adasize::util::is_finite $value]} {
                return -code error "adasize: knob $knob of the search grid has the value '$value', not a number"
            }
        }
        set next {}
        foreach point $points {
            foreach value $values {
                lappend next [dict merge $point [dict create $knob $value]]
            }
        }
        set points $next
    }
    if {[llength $points] > $most} {
        return -code error "adasize: the search grid has [llength $points] points, more than its limit of $most"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Verdict and choice
# ----------------------------------------------------------------------------

# Rows of limits that figures fail, each {key value limit}. A point stops
# at its first failing check, so figures past it are missing; a missing
# figure with no failure before it means the point was cut short, which is
# an error.
proc ::adasize::search::verdict {figures limits} {
    set fails {}
    foreach {key sense limit} $limits {
        if {![dict exists $figures $key]} {
            if {$fails eq {}} {
                return -code error "adasize: the search point has no figure $key and no failure before it"
            }
            break
        }
        set value [lindex [dict get $figures $key] 0]
        if {![::adasize::util::is_finite $value]} {
            return -code error "adasize: the search point's figure $key is '$value', not a number"
        }
        switch -- $sense {
            min     {set bad [expr {$value < $limit}]}
            max     {set bad [expr {$value > $limit}]}
            equal   {set bad [expr {$value != $limit}]}
            default {return -code error "adasize: limit $key has the sense '$sense', not min, max or equal"}
        }
        if {$bad} {
            lappend fails [list $key $value $limit]
        }
    }
    return $fails
}

# The slower edge's settling of a point, or empty when it was not run
proc ::adasize::search::settling {figures} {
    if {![dict exists $figures settle_rise] || ![dict exists $figures settle_fall]} {
        return ""
    }
    expr {max([lindex [dict get $figures settle_rise] 0], [lindex [dict get $figures settle_fall] 0])}
}

# Index of the chosen result. A point that meets every row wins, and among
# several the one that settles fastest. With none, the fastest of those
# that miss only settling is taken, so the sizing keeps every other row.
# Each result is {point figures fails}.
proc ::adasize::search::pick {results} {
    set best ""
    set best_settle ""
    foreach tier {all settling} {
        set index 0
        foreach result $results {
            lassign $result point figures fails
            set keys [lsort -unique [lmap fail $fails {lindex $fail 0}]]
            set eligible [expr {$tier eq "all" ? $fails eq {} : ($keys ne {} && [llength [lsearch -all -inline -not -regexp $keys {^settle_}]] == 0)}]
            if {$eligible} {
                set settle [settling $figures]
                if {$settle eq ""} {
                    return -code error "adasize: search point $index has no settling figure"
                }
                if {$best eq "" || $settle < $best_settle} {
                    set best $index
                    set best_settle $settle
                }
            }
            incr index
        }
        if {$best ne ""} {
            return $best
        }
    }
    return -code error "adasize: no point of the settling search meets every row but settling"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# The chosen point as the sizing reads it
proc ::adasize::search::point_text {block spec_path point} {
    variable point_keys
    set rule "# [string repeat = 76]"
    set lines [list $rule [format "# %-20s chosen point of the settling search, generated" $block.point] $rule \
        "# Written by adasize search from $spec_path. Do not edit: run make search." ""]
    foreach key $point_keys {
        if {![dict exists $point $key]} {
            return -code error "adasize: the chosen point has no $key"
        }
        lappend lines [format "%-12s %s" $key [dict get $point $key]]
    }
    return "[join $lines \n]\n"
}

# The point file of a spec, {} when there is none
proc ::adasize::search::read_point {path} {
    variable point_keys
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set point [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2} {
            return -code error "adasize: $path:$number: expected a key and a value, found '$line'"
        }
        lassign $line key value
        if {$key ni $point_keys} {
            return -code error "adasize: $path:$number: unknown key $key"
        }
        if {[dict exists $point $key]} {
            return -code error "adasize: $path:$number: $key given twice"
        }
        if {![::adasize::util::is_finite $value] || $value <= 0} {
            return -code error "adasize: $path:$number: $key is '$value', not a positive number"
        }
        dict set point $key $value
    }
    foreach key $point_keys {
        if {![dict exists $point $key]} {
            return -code error "adasize: $path has no $key"
        }
    }
    foreach key {tune_units tail_units sink_units sense_units} {
        if {![string is integer -strict [dict get $point $key]]} {
            return -code error "adasize: $path: $key is [dict get $point $key], not a whole number"
        }
    }
    return $point
}

proc ::adasize::search::cell {figures key scale format} {
    if {![dict exists $figures $key]} {
        return "not run"
    }
    lassign [dict get $figures $key] value where
    set text [format $format [expr {$value * $scale}]]
    if {$where ne ""} {
        append text " ($where)"
    }
    return $text
}

# Table of every point with its figures and the rows it failed
proc ::adasize::search::report {spec_path results chosen limits} {
    set title "Settling search of the central block"
    set lines [list [string repeat = [string length $title]] $title [string repeat = [string length $title]] "" \
        "Generated by \`\`adasize search $spec_path\`\` (lib/adasize/search.tcl) on the" \
        "sized netlists with the committed parasitics reports of the drawn block. Each" \
        "point keeps the sizing's other devices and raises the sense units until K" \
        "under load reaches its target. A point stops at its first failing check," \
        "so its later figures read \"not run\". Settling and slews are taken at" \
        "\`\`itune_max\`\` at every corner; the other figures are the worst over the" \
        "corners and, for the loop, over the tuning range." ""]
    set chosen_point [lindex $results $chosen 0]
    lappend lines "The chosen point is [join [lmap {key value} $chosen_point {list $key $value}] {, }] (point [expr {$chosen + 1}])." ""
    variable rows
    lappend lines "The rows and their limits are listed below." "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Row" "     - Key" "     - Limit"
    foreach {key sense limit} $limits {
        if {![dict exists $rows $key]} {
            return -code error "adasize: the search has no row named $key"
        }
        lassign [dict get $rows $key] label unit factor
        lappend lines "   * - $label" "     - $key" \
            [string trimright "     - [dict get {min "at least" max "at most" equal exactly} $sense] [format %.4g [expr {$limit * $factor}]] $unit"]
    }
    lappend lines "" "Every point is listed below with its figures." "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Point" "     - MKT1, tail, sink, C_m (um), sense units" "     - Supply (uA)" "     - K" "     - f_K (kHz)" \
        "     - Slew rules rise / fall (V/us)" "     - PM (deg)" "     - Peak (dB)" "     - Slew rise / fall (V/us)" \
        "     - Settling rise / fall (us)" "     - Failed rows"
    set index 0
    foreach result $results {
        lassign $result point figures fails
        incr index
        set sense [expr {[dict exists $figures sense_units] ? [lindex [dict get $figures sense_units] 0] : "-"}]
        lappend lines "   * - $index" \
            "     - [dict get $point tune_units], [dict get $point tail_units], [dict get $point sink_units], [dict get $point cm_side], $sense" \
            "     - [cell $figures supply 1e6 %.2f]" \
            "     - [cell $figures k_min 1 %.1f]" \
            "     - [cell $figures f_k 1e-3 %.0f]" \
            "     - [cell $figures slew_rule_rise 1e-6 %.3f] / [cell $figures slew_rule_fall 1e-6 %.3f]" \
            "     - [cell $figures pm 1 %.2f]" \
            "     - [cell $figures peak 1 %.3f]" \
            "     - [cell $figures slew_rise 1e-6 %.3f] / [cell $figures slew_fall 1e-6 %.3f]" \
            "     - [cell $figures settle_rise 1e6 %.2f] / [cell $figures settle_fall 1e6 %.2f]" \
            "     - [expr {$fails eq {} ? "none" : [join [lmap fail $fails {lindex $fail 0}] {, }]}]"
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# The search
# ----------------------------------------------------------------------------

# Runs every point of the grid on the sized netlists with the block's
# committed reports and writes the chosen point and the report to
# out/search. base is the sizes file the points start from.
proc ::adasize::search::run {spec_path out base_path} {
    variable grid
    variable most_points
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    if {$block ne "cmult_ota"} {
        return -code error "adasize: block $block has no settling search"
    }
    set base [::adasize::flow::read_sizes $base_path]
    set points [points $grid $most_points]
    set reports [::adasize::flow::reports $block ""]
    set ::adasize::multiplier::reports $reports
    set ::adasize::multiplier::rundir [file join $out run search]
    try {
        set limits [::adasize::multiplier::search_limits $spec]
        set results {}
        set index 0
        foreach point $points {
            incr index
            set figures [::adasize::multiplier::search_point $spec $base $point]
            set fails [verdict $figures $limits]
            lappend results [list $point $figures $fails]
            puts stderr [format "point %d of %d: %s: %s" $index [llength $points] $point \
                [expr {$fails eq {} ? "meets every row" : [join [lmap fail $fails {format "%s %.4g" {*}[lrange $fail 0 1]}] {, }]}]]
        }
    } finally {
        set ::adasize::multiplier::reports [dict create]
        set ::adasize::multiplier::rundir ""
    }
    set chosen [pick $results]
    lassign [lindex $results $chosen] point figures
    dict set point sense_units [lindex [dict get $figures sense_units] 0]
    set relative [::adasize::flow::relative $spec_path]
    ::adasize::util::write_atomic [file join $out search $block.point] [point_text $block $relative $point]
    ::adasize::util::write_atomic [file join $out search $block.rst] [report $relative $results $chosen $limits]
    return [list $chosen $results]
}
