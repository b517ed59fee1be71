# ============================================================================
# benches.tcl          bench decks written from the spec
# ============================================================================

namespace eval ::adasize::benches {
    variable decks {
        miller_ota  {loop step supply offset psrr}
        cmult_ota   {loop step supply kfactor}
    }
    variable templates [file join [file dirname [file normalize [info script]]] benches]
}

# The templates are decks of miller_ota at the central spec. Each .param
# line of the spec's values is rewritten, and the cell name is replaced.
proc ::adasize::benches::render {template block spec source {extra {}}} {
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
    set tuned [dict exists $spec itune]
    if {$tuned} {
        dict set values itune [::adasize::util::format_number [dict get $spec itune]]
    }
    set seen {}
    set lines {}
    set name [file rootname [file tail $template]]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> key] && [dict exists $values $key]} {
            set line ".param $key=[dict get $values $key]"
            dict set seen $key 1
        }
        if {[regexp {^\*\s+\S+\.sp\s} $line]} {
            set line [format "* %-20s generated %s bench of %s" $block/$name.sp $name $block]
        }
        regsub -all {\mmiller_ota\M} $line $block line

        # a block with a tuning port gets its source and the port
        if {$tuned && [regexp {^xdut\s} $line]} {
            regsub {\sibias\s} $line { ibias itune } line
        }
        lappend lines $line
        if {$tuned && ![regexp {\.param\s+itune} $text] && [regexp {^\.param\s+iref\s*=} $line]} {
            lappend lines ".param itune=[dict get $values itune]"
            dict set seen itune 1
        }
        if {$tuned && [regexp {^iref\s+vdd\s+ibias\s} $line] && ![regexp {itune} $text]} {
            lappend lines "itune  vdd    itune  {itune}"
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
    foreach name [dict get $decks $block] {
        set extra {}
        if {$name eq "kfactor"} {
            set extra [load $sizes]
        }
        dict set rendered $name [render [file join $templates $name.sp] $block $spec $source $extra]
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
