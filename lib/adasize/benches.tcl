# ============================================================================
# benches.tcl          bench decks written from the spec
# ============================================================================

namespace eval ::adasize::benches {
    variable decks {
        miller_ota  {loop step supply offset psrr}
        cmult_ota   {loop step supply kfactor {offset offset_multiplier} psrr startup}
    }
    variable templates [file join [file dirname [file normalize [info script]]] benches]
}

# The templates are decks of miller_ota at the central spec. Each .param
# line of the spec's values is rewritten, and the cell name is replaced.
proc ::adasize::benches::render {template block spec source {extra {}} {bench ""}} {
    if {![file readable $template]} {
        return -code error "adasize: bench template $template is missing"
    }
    set handle [open $template r]
    set text [read $handle]
    close $handle

    set values [dict create \
        vdd   [::adasize::util::format_number [dict get $spec supply]] \
        vref  [::adasize::util::format_number [dict get $spec vref]] \
        cload [::adasize::util::format_number [dict get $spec cload]] \
        iref  [::adasize::util::format_number [dict get $spec iref]]]
    set values [dict merge $values $extra]
    set name [file rootname [file tail $template]]
    if {$bench eq ""} {
        set bench $name
    }
    set tuned [dict exists $spec itune]
    if {$tuned} {
        dict set values itune [::adasize::util::format_number [dict get $spec itune]]
    }

    # tuning range, where the template asks for it
    foreach key {itune_min itune_max} {
        if {![regexp -line "^\\.param\\s+$key\\s*=" $text]} {
            continue
        }
        if {![dict exists $spec $key]} {
            return -code error "adasize: the $bench bench of $block needs the spec key $key"
        }
        dict set values $key [::adasize::util::format_number [dict get $spec $key]]
    }

    set seen {}
    set lines {}
    foreach line [split $text \n] {
        # Lines marked *tuned are kept, without the mark, for a block with
        # a tuning port only. Any other mark is refused, because ngspice
        # would read it as a comment and drop the line silently.
        if {[regexp {^\*(\w+)(.*)$} $line -> mark rest]} {
            if {$mark ne "tuned" || ![regexp {^(?:\s(.*))?$} $rest -> rest]} {
                return -code error "adasize: bench template $template has a line with an unknown mark: $line"
            }
            if {!$tuned} {
                continue
            }
            set line $rest
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> key] && [dict exists $values $key]} {
            set line ".param $key=[dict get $values $key]"
            dict set seen $key 1
        }
        if {[regexp {^\*\s+\S+\.sp\s} $line]} {
            set line [format "* %-20s generated %s bench of %s" $block/$bench.sp $bench $block]
        }
        regsub -all {\mmiller_ota\M} $line $block line

        # A block with a tuning port gets a tuning source beside each bias
        # source, and each instance its port on the matching node (ibias2
        # and itune2 for a second instance).
        if {$tuned && [regexp {^x\w*\s} $line] && ![regexp {\situne\w*\s} $line]} {
            regsub {\sibias(\w*)\s} $line { ibias\1 itune\1 } line
        }
        lappend lines $line
        if {$tuned && ![regexp {\.param\s+itune\s*=} $text] && [regexp {^\.param\s+iref\s*=} $line]} {
            lappend lines ".param itune=[dict get $values itune]"
            dict set seen itune 1
        }
        if {$tuned && [regexp {^iref(\w*)\s+vdd\s+ibias(\w*)\s+(.*)$} $line -> suffix node value]
                && ![regexp {itune} $text]} {
            set value [string map {\{iref\} \{itune\}} $value]
            lappend lines [format {%-6s %-6s %-6s %s} itune$suffix vdd itune$node $value]
        }
    }
    foreach key [dict keys $values] {
        if {![dict exists $seen $key]} {
            return -code error "adasize: bench template $template has no .param $key"
        }
    }
    set rule "* [string repeat = 76]"
    set index [lsearch -exact $lines $rule]
    if {$index < 0} {
        return -code error "adasize: bench template $template has no banner"
    }
    # note of origin below the banner, the title line stays first
    set note [list "* Written by adasize benches from lib/adasize/benches/$name.sp and" \
                   "* $source. Do not edit."]
    set lines [linsert $lines [expr {$index + 3}] {*}$note]
    return [join $lines \n]
}

proc ::adasize::benches::write {spec source out {sizes {}}} {
    variable decks
    variable templates
    set block [dict get $spec block]
    if {![dict exists $decks $block]} {
        return -code error "adasize: block $block has no benches yet"
    }
    set rendered {}
    foreach entry [dict get $decks $block] {
        lassign $entry name template
        if {$template eq ""} {
            set template $name
        }
        set extra {}
        switch -- $name {
            kfactor {
                set extra [load $sizes]
            }
            offset {
                if {$template ne $name} {
                    set extra [transconductance $sizes]
                }
            }
        }
        dict set rendered $name [render [file join $templates $template.sp] $block $spec $source $extra $name]
    }
    dict for {name text} $rendered {
        ::adasize::util::write_atomic [file join $out $block $name.sp] $text
    }
    return [dict keys $rendered]
}

# The node-X load of the kfactor bench, from the sizing's operating point at
# the typical corner.
proc ::adasize::benches::load {sizes} {
    if {![dict exists $sizes design corners]} {
        return -code error "adasize: the kfactor bench needs the sizes of cmult_ota, with their operating points"
    }
    set corners [dict get $sizes design corners]
    set corner [expr {[dict exists $corners tt_27] ? "tt_27" : [lindex [dict keys $corners] 0]}]
    set result {}
    foreach {key digits} {vx %.3f rx %.3g cx %.3g} {
        set value [dict get $corners $corner $key]
        dict set result $key [::adasize::util::format_number [format $digits $value]]
    }
    return $result
}

# The input pair's transconductance at the typical corner, which turns the
# multiplier's current at node X into an input offset.
proc ::adasize::benches::transconductance {sizes} {
    if {![dict exists $sizes design corners tt_27 gm1]} {
        return -code error "adasize: the offset bench of cmult_ota needs g_m1 at tt_27 from the sizes"
    }
    set value [dict get $sizes design corners tt_27 gm1]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "adasize: g_m1 at tt_27 in the sizes is not a positive number: $value"
    }
    return [dict create gm1 [::adasize::util::format_number [format %.3g $value]]]
}
