# ============================================================================
# flow.tcl             steps behind the adasize commands
# ============================================================================

namespace eval ::adasize::flow {
    variable sizers {
        miller_ota  ::adasize::sizing::miller_ota
        cmult_ota   ::adasize::multiplier::cmult_ota
    }

    # Blocks whose sizing runs on the parasitics of their own drawing, with
    # the cells drawn for each
    variable drawn {
        cmult_ota {cmult_ota cap_multiplier}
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

# Parasitics reports of the cells drawn for block, read from folder (the
# committed layout folder when empty). Returns an empty dict for a block
# sized on its schematic, or when folder is none.
proc ::adasize::flow::report_folder {folder} {
    if {$folder eq ""} {
        return [file join [::adasize::util::root] layout]
    }
    return $folder
}

proc ::adasize::flow::reports {block folder} {
    variable drawn
    if {![dict exists $drawn $block] || $folder eq "none"} {
        return [dict create]
    }
    set folder [report_folder $folder]
    set reports [dict create]
    foreach cell [dict get $drawn $block] {
        dict set reports $cell [::adasize::parasitics::read [file join $folder $cell.parasitics]]
    }
    return $reports
}

proc ::adasize::flow::size {spec_path out {parasitics ""}} {
    variable sizers
    variable drawn
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    if {![dict exists $sizers $block]} {
        return -code error "adasize: block $block has no sizing yet"
    }
    set reports [reports $block $parasitics]
    set point_path [file rootname $spec_path].point
    set point [::adasize::search::read_point $point_path]
    set ::adasize::multiplier::reports $reports
    set ::adasize::multiplier::point $point
    try {
        set sizes [[dict get $sizers $block] $spec]
    } finally {
        set ::adasize::multiplier::reports [dict create]
        set ::adasize::multiplier::point [dict create]
    }
    if {[dict size $point] > 0} {
        dict set sizes design point [relative $point_path]
    }
    if {[dict exists $drawn $block]} {
        if {[dict size $reports] == 0} {
            dict set sizes design parasitics none
        } else {
            set folder [report_folder $parasitics]
            dict set sizes design parasitics [lmap cell [dict keys $reports] {
                relative [file join $folder $cell.parasitics]
            }]
        }
    }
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
# pending list holds adasize:sizing:BLOCK:ROW with its reason. Returns one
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
        if {[llength $entry] != 3} {
            return -code error "adasize: the miss of row $row in the sizes is not a value, a unit and a corner: $entry"
        }
        lassign $entry number unit where
        set value "$number $unit"
        set key "adasize:sizing:$block:$row"
        if {$key ni $keys} {
            return -code error "adasize: $block cannot meet row $row: $value at $where, and $pending does not list $key"
        }
        lappend notes "adasize: $block misses row $row ($value at $where), listed in signoff/pending as $key"
    }
    return $notes
}

# Each cell keeps the floorplan of its committed parasitics report when
# there is one. floorplans is free to choose anew, or a dict of cell to
# {width places}.
proc ::adasize::flow::layout {spec_path out {floorplans ""}} {
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    set sizes [read_sizes [file join $out size $block.dict]]
    foreach cell [::adasize::layout::cells $sizes] {
        set floorplan {}
        if {$floorplans eq ""} {
            set committed [file join [::adasize::util::root] layout $cell.parasitics]
            if {[file exists $committed]} {
                set kept [dict get [::adasize::parasitics::read $committed] floorplan]
                set floorplan [list [dict get $kept width] [dict get $kept places]]
            }
        } elseif {$floorplans ne "free"} {
            if {![dict exists $floorplans $cell]} {
                return -code error "adasize: no floorplan is given for $cell"
            }
            set floorplan [dict get $floorplans $cell]
        }
        ::adasize::layout::write $sizes [file join $out layout $cell.tcl] $cell $floorplan
        ::adasize::layout::build $cell $out
    }
    return $block
}

# ----------------------------------------------------------------------------
# Parasitic loop
# ----------------------------------------------------------------------------
# The block is sized, drawn and sized again on the parasitics of its last
# drawing. The first round sizes the schematic and chooses the floorplan,
# and later rounds keep that floorplan, so that a change of size cannot
# move whole groups. Each round's sizes, scripts and reports are kept in
# OUT/converge/round_N.

proc ::adasize::flow::converge {spec_path out rounds {start schematic}} {
    variable drawn
    if {$start ni {schematic drawing}} {
        return -code error "adasize: the parasitic loop starts from the schematic or the drawing, not '$start'"
    }
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    if {![dict exists $drawn $block]} {
        return -code error "adasize: block $block is not sized on its drawing's parasitics"
    }
    file delete -force [file join $out converge]
    set result [iterate \
        [list ::adasize::flow::Round_size $spec_path $out $start] \
        [list ::adasize::flow::Round_draw $spec_path $out [dict get $drawn $block] $start] $rounds]
    return $result
}

# Reports that a round of the loop is sized on: none in round 1 from the
# schematic, the committed ones (an empty folder) in round 1 from the
# drawing, and later the last round's folder
proc ::adasize::flow::round_reports {out round start} {
    if {$round > 1} {
        return [file join $out converge round_[expr {$round - 1}]]
    }
    return [expr {$start eq "drawing" ? "" : "none"}]
}

# The sizing reads the last round's reports from that round's folder, the
# files that reports was read from.
proc ::adasize::flow::Round_size {spec_path out start round reports} {
    set block [dict get [::adasize::spec::read $spec_path] block]
    size $spec_path $out [round_reports $out $round $start]
    set sizes [read_sizes [file join $out size $block.dict]]
    set keep [file join $out converge round_$round]
    file mkdir $keep
    file copy -force [file join $out size $block.dict] $keep
    return $sizes
}

# Round 1 from the schematic chooses the floorplan anew, and from the
# drawing keeps the committed one.
proc ::adasize::flow::Round_draw {spec_path out cells start round sizes floorplans} {
    if {$floorplans eq {} && $start eq "schematic"} {
        set floorplans free
    }
    layout $spec_path $out $floorplans
    set keep [file join $out converge round_$round]
    set reports [dict create]
    foreach cell $cells {
        foreach name [list $cell.tcl $cell.parasitics] {
            file copy -force [file join $out layout $name] $keep
        }
        dict set reports $cell [::adasize::parasitics::read [file join $keep $cell.parasitics]]
    }
    return $reports
}

# The loop itself. size is called with the round and the reports of the
# last drawing (none in round 1) and returns the sizes; draw is called with
# the round, the sizes and the floorplans to keep (none in round 1) and
# returns the report of each drawn cell. Returns the rounds taken and what
# changed in each.
proc ::adasize::flow::iterate {size draw rounds} {
    if {![string is integer -strict $rounds] || $rounds < 2} {
        return -code error "adasize: the parasitic loop needs at least 2 rounds, not '$rounds'"
    }
    set reports [dict create]
    set floorplans [dict create]
    set history {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set sizes [{*}$size $round $reports]
        set drawn [{*}$draw $round $sizes $floorplans]
        if {$round == 1} {
            dict for {cell report} $drawn {
                set kept [dict get $report floorplan]
                dict set floorplans $cell [list [dict get $kept width] [dict get $kept places]]
            }
            lappend history [dict create round 1 devices {} nets {} greatest {}]
        } else {
            set devices [changed_devices $last $sizes]
            set nets {}
            set greatest {}
            dict for {cell report} $drawn {
                if {![dict exists $reports $cell]} {
                    return -code error "adasize: round $round drew $cell, which round [expr {$round - 1}] did not"
                }
                set change [::adasize::parasitics::changes [dict get $reports $cell] $report]
                foreach net [dict get $change nets] {
                    lappend nets $cell/$net
                }
                foreach device [dict get $change devices] {
                    lappend devices $device
                }
                if {[dict get $change floorplan]} {
                    lappend nets $cell/floorplan
                }
                lassign [dict get $change greatest] name ratio
                if {$name ne "" && ($greatest eq {} || $ratio > [lindex $greatest 1])} {
                    set greatest [list $cell/$name $ratio]
                }
            }
            set devices [lsort -unique $devices]
            lappend history [dict create round $round devices $devices nets $nets greatest $greatest]
            if {$devices eq {} && $nets eq {}} {
                return [dict create rounds $round sizes $sizes reports $drawn history $history]
            }
        }
        set last $sizes
        set reports $drawn
    }
    set final [lindex $history end]
    return -code error [format "adasize: the parasitic loop did not converge in %d rounds: between the layouts of rounds %d and %d, devices {%s} and nets {%s} still change (greatest %s)" \
        $rounds [expr {$rounds - 1}] $rounds [dict get $final devices] [dict get $final nets] \
        [expr {[dict get $final greatest] eq {} ? "none" : [format "%s by %.1f %%" [lindex [dict get $final greatest] 0] [expr {100.0 * [lindex [dict get $final greatest] 1]}]]}]]
}

# Devices whose size differs between two sizes dicts, the subcells' too
proc ::adasize::flow::changed_devices {old new} {
    set changed {}
    set tables {}
    foreach sizes [list $old $new] {
        set devices [dict get $sizes devices]
        if {[dict exists $sizes subcells]} {
            dict for {subcell inner} [dict get $sizes subcells] {
                set devices [dict merge $devices $inner]
            }
        }
        lappend tables $devices
    }
    lassign $tables before after
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]} {
            lappend changed $name
            continue
        }
        set a [dict get $before $name]
        set b [dict get $after $name]
        if {[lsort -stride 2 $a] ne [lsort -stride 2 $b]} {
            lappend changed $name
        }
    }
    return $changed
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
