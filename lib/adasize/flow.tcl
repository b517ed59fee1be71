# ============================================================================
# flow.tcl             steps behind the adasize commands
# ============================================================================

namespace eval ::adasize::flow {
    variable sizers {
        miller_ota  ::adasize::sizing::miller_ota
        cmult_ota   ::adasize::multiplier::cmult_ota
    }
}

proc ::adasize::flow::relative {path} {
    set root [::adasize::util::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

proc ::adasize::flow::format_value {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [::adasize::util::format_number $value]
    }
    return $value
}

proc ::adasize::flow::format_dict {value indent} {
    set pad [string repeat " " $indent]
    set lines {}
    dict for {key item} $value {
        if {[llength $item] > 1 && [llength $item] % 2 == 0 && ![string is double -strict [lindex $item 0]]} {
            lappend lines "$pad$key \{"
            lappend lines [format_dict $item [expr {$indent + 4}]]
            lappend lines "$pad\}"
        } elseif {[llength $item] > 1} {
            set words {}
            foreach word $item {
                lappend words [format_value $word]
            }
            lappend lines "$pad$key [list $words]"
        } else {
            lappend lines "$pad$key [format_value $item]"
        }
    }
    return [join $lines \n]
}

proc ::adasize::flow::size_words {size} {
    set words {}
    dict for {key value} $size {
        lappend words $key [format_value $value]
    }
    return [join $words { }]
}

proc ::adasize::flow::sizes_text {sizes spec_path} {
    set rule "# [string repeat = 76]"
    set cell [dict get $sizes cell]
    set lines [list $rule "# $cell.dict[string repeat { } [expr {max(1, 18 - [string length $cell])}]]sizes of $cell, generated" $rule]
    lappend lines "# Written by adasize size from [relative $spec_path]. Do not edit."
    lappend lines "" "cell $cell" "spec [relative $spec_path]" "devices \{"
    dict for {name size} [dict get $sizes devices] {
        lappend lines [format "    %-3s \{%s\}" $name [size_words $size]]
    }
    lappend lines "\}"
    if {[dict exists $sizes subcells]} {
        lappend lines "subcells \{"
        dict for {subcell devices} [dict get $sizes subcells] {
            lappend lines "    $subcell \{"
            dict for {name size} $devices {
                lappend lines [format "        %-6s \{%s\}" $name [size_words $size]]
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    lappend lines "design \{" [format_dict [dict get $sizes design] 4] "\}" ""
    return [join $lines \n]
}

proc ::adasize::flow::read_sizes {path} {
    if {![file readable $path]} {
        return -code error "adasize: sizes file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend body $line
        }
    }
    set sizes [join $body \n]
    if {[catch {dict size $sizes}]} {
        return -code error "adasize: sizes file $path is not a dict"
    }
    foreach key {cell devices} {
        if {![dict exists $sizes $key]} {
            return -code error "adasize: sizes file $path has no $key"
        }
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

proc ::adasize::flow::size {spec_path out} {
    variable sizers
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    if {![dict exists $sizers $block]} {
        return -code error "adasize: block $block has no sizing yet"
    }
    set sizes [[dict get $sizers $block] $spec]
    set notes [listed_misses $block $sizes [file join [::adasize::util::root] signoff pending]]

    set netlists [::adasize::netlist::render_cells $sizes [relative $spec_path]]
    # The reference's operating points are checked on its sized netlist;
    # the central block checks its own while it is sized.
    if {$block eq "miller_ota"} {
        dict set sizes design margins [::adasize::multiplier::core_margins $spec [dict get $netlists $block]]
    }
    set text [sizes_text $sizes $spec_path]

    # every file is rendered before any is written
    ::adasize::util::write_atomic [file join $out size $block.dict] $text
    dict for {cell netlist} $netlists {
        ::adasize::util::write_atomic [file join $out netlists $cell.spice] $netlist
    }
    foreach note $notes {
        puts stderr $note
    }
    return $block
}

# A row that the sizing measured and could not meet stops it, unless the
# pending list holds adasize:schematic:BLOCK:ROW with its reason. Returns one
# note for each listed miss.
proc ::adasize::flow::listed_misses {block sizes pending} {
    if {![dict exists $sizes design misses] || [dict get $sizes design misses] eq {}} {
        return {}
    }
    if {![file readable $pending]} {
        return -code error "adasize: the pending list $pending is missing"
    }
    set keys {}
    foreach line [split [::adasize::util::read_text $pending] \n] {
        if {[regexp {^(\S+)\s+\S} $line -> key]} {
            lappend keys $key
        }
    }
    set notes {}
    dict for {row entry} [dict get $sizes design misses] {
        lassign $entry value where
        set key "adasize:schematic:$block:$row"
        if {$key ni $keys} {
            return -code error "adasize: $block cannot meet row $row: $value at $where, and $pending does not list $key"
        }
        lappend notes "adasize: $block misses row $row ($value at $where), listed in signoff/pending as $key"
    }
    return $notes
}

proc ::adasize::flow::layout {spec_path out} {
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    set sizes [read_sizes [file join $out size $block.dict]]
    foreach cell [::adasize::layout::cells $sizes] {
        ::adasize::layout::write $sizes [file join $out layout $cell.tcl] $cell
        ::adasize::layout::build $cell $out
    }
    return $block
}

# Draws a cell from its committed script, as a fault planted in that
# script needs.
proc ::adasize::flow::draw {cell out} {
    set script [file join [::adasize::util::root] layout $cell.tcl]
    if {![file isfile $script]} {
        return -code error "adasize: layout script $script is missing"
    }
    set target [file join $out layout $cell.tcl]
    file mkdir [file dirname $target]
    if {[file normalize $script] ne [file normalize $target]} {
        file copy -force $script $target
    }
    ::adasize::layout::build $cell $out
    return $cell
}

proc ::adasize::flow::benches {spec_path out} {
    set spec [::adasize::spec::read $spec_path]
    set sizes {}
    set path [file join $out size [dict get $spec block].dict]
    if {[dict get $spec block] eq "cmult_ota"} {
        set sizes [read_sizes $path]
    }
    ::adasize::benches::write $spec [relative $spec_path] [file join $out benches] $sizes
    return [dict get $spec block]
}
