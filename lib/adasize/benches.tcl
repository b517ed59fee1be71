# ============================================================================
# benches.tcl          bench decks written from the spec
# ============================================================================

namespace eval ::adasize::benches {
    variable decks {
        miller_ota  {loop step supply offset psrr}
    }
    variable templates [file join [file dirname [file normalize [info script]]] benches]
}

# The templates are decks of miller_ota at the central spec. Each .param
# line of the spec's values is rewritten, and the cell name is replaced.
proc ::adasize::benches::render {template block spec source} {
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
        lappend lines $line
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

proc ::adasize::benches::write {spec source out} {
    variable decks
    variable templates
    set block [dict get $spec block]
    if {![dict exists $decks $block]} {
        return -code error "adasize: block $block has no benches yet"
    }
    set rendered {}
    foreach name [dict get $decks $block] {
        dict set rendered $name [render [file join $templates $name.sp] $block $spec $source]
    }
    dict for {name text} $rendered {
        ::adasize::util::write_atomic [file join $out $block $name.sp] $text
    }
    return [dict keys $rendered]
}
