# ============================================================================
# parasitics.tcl       layout parasitics, read and added to netlists
# ============================================================================

namespace eval ::adasize::parasitics {
    # keyword   fields after it
    variable fields {
        floorplan 2
        junction  6
        ground    2
        couple    3
    }
    variable places {column top}
    variable junction_keys {ad as pd ps}
}

# ============================================================================
# Report
# ============================================================================

proc ::adasize::parasitics::fail {path number line reason} {
    return -code error "adasize: $path:$number: $reason: $line"
}

proc ::adasize::parasitics::is_name {word} {
    return [regexp {^[^\s=\{\}"\\]+$} $word]
}

# Only plain decimals are taken. Tcl would also read 0x10 as a double and
# 010 as octal in expr, and neither belongs in a report.
proc ::adasize::parasitics::value {path number line label text} {
    set pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    if {![regexp -- $pattern $text] || [scan $text %g value] != 1
            || ![::adasize::util::is_finite $value]} {
        fail $path $number $line "$label '$text' is not a number"
    }
    if {$value < 0} {
        fail $path $number $line "$label $text is negative"
    }
    return $value
}

proc ::adasize::parasitics::sorted {entries} {
    return [lsort -stride 2 -index 0 $entries]
}

proc ::adasize::parasitics::read {path} {
    variable fields
    variable places
    variable junction_keys

    if {![file isfile $path] || ![file readable $path]} {
        return -code error "adasize: parasitics report $path is missing"
    }
    set text [::adasize::util::read_text $path]

    set width ""
    set layout {}
    set junctions [dict create]
    set ground [dict create]
    set couple [dict create]
    set units [dict create]
    set first [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            fail $path $number $line "cannot split the line into fields"
        }
        set keyword [lindex $line 0]
        if {![dict exists $fields $keyword]} {
            fail $path $number $line "unknown keyword '$keyword'"
        }
        set words [lrange $line 1 end]
        set count [dict get $fields $keyword]
        if {[llength $words] != $count} {
            fail $path $number $line "$keyword takes $count fields, found [llength $words]"
        }

        switch -- $keyword {
            floorplan {
                if {[dict exists $first floorplan]} {
                    fail $path $number $line "a second floorplan line, after line [dict get $first floorplan]"
                }
                lassign $words text_width text_places
                set width [value $path $number $line width $text_width]
                if {$width == 0} {
                    fail $path $number $line "width $text_width is not positive"
                }
                if {![string is list $text_places] || [llength $text_places] % 2} {
                    fail $path $number $line "the places are not pairs of group and place"
                }
                set layout {}
                set groups {}
                foreach {group place} $text_places {
                    if {![is_name $group]} {
                        fail $path $number $line "'$group' is not a group name"
                    }
                    if {$group in $groups} {
                        fail $path $number $line "group $group is placed twice"
                    }
                    if {$place ni $places} {
                        fail $path $number $line "group $group has place '$place', not column or top"
                    }
                    lappend groups $group
                    lappend layout $group $place
                }
                dict set first floorplan $number
            }
            junction {
                set device [lindex $words 0]
                if {![is_name $device]} {
                    fail $path $number $line "'$device' is not a device name"
                }
                if {[dict exists $first junction $device]} {
                    fail $path $number $line "device $device already has a junction on line [dict get $first junction $device]"
                }
                set drawn [lindex $words 1]
                if {![regexp {^[0-9]+$} $drawn] || [scan $drawn %d drawn] != 1 || $drawn < 1} {
                    fail $path $number $line "units '[lindex $words 1]' is not a count of at least 1"
                }
                set entry {}
                foreach key $junction_keys text_value [lrange $words 2 end] {
                    lappend entry $key [value $path $number $line $key $text_value]
                }
                dict set junctions $device $entry
                dict set units $device $drawn
                dict set first junction $device $number
            }
            ground {
                lassign $words net text_value
                if {![is_name $net]} {
                    fail $path $number $line "'$net' is not a net name"
                }
                if {[dict exists $first ground $net]} {
                    fail $path $number $line "net $net already has a ground on line [dict get $first ground $net]"
                }
                dict set ground $net [value $path $number $line capacitance $text_value]
                dict set first ground $net $number
            }
            couple {
                lassign $words one two text_value
                foreach net [list $one $two] {
                    if {![is_name $net]} {
                        fail $path $number $line "'$net' is not a net name"
                    }
                }
                if {$one eq $two} {
                    fail $path $number $line "net $one is coupled to itself"
                }
                set pair [lsort [list $one $two]]
                if {[dict exists $first couple $pair]} {
                    fail $path $number $line "nets [join $pair /] already have a coupling on line [dict get $first couple $pair]"
                }
                dict set couple $pair [value $path $number $line capacitance $text_value]
                dict set first couple $pair $number
            }
        }
    }

    if {![dict exists $first floorplan]} {
        return -code error "adasize: parasitics report $path has no floorplan line"
    }
    if {[dict size $junctions] == 0} {
        return -code error "adasize: parasitics report $path has no junction line"
    }
    return [dict create \
        floorplan [dict create width $width places $layout] \
        junctions [sorted $junctions] \
        units     [sorted $units] \
        ground    [sorted $ground] \
        couple    [sorted $couple]]
}

# ============================================================================
# Annotation
# ============================================================================

proc ::adasize::parasitics::plain {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# The text is one .subckt as the netlist writer renders it, with X lines
# only. MOS units are named X<device>_<unit>.
proc ::adasize::parasitics::subckt {name text} {
    set lines [split $text \n]
    set header -1
    set ends -1
    set ports {}
    set wired {}
    set mos [dict create]
    set instances [dict create]

    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$header >= 0} {
                return -code error "adasize: the netlist of $name holds more than one .subckt"
            }
            if {[lindex $words 1] ne $name} {
                return -code error "adasize: the netlist of $name holds .subckt [lindex $words 1]"
            }
            set header $index
            set ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} {
            if {$ends < 0} {
                set ends $index
            }
            continue
        }
        if {$header < 0 || $ends >= 0 || [string index $head 0] ne "x"} {
            continue
        }

        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        set model [lindex $positional end]
        set nets [lrange $positional 0 end-1]
        lappend wired {*}$nets

        if {[string match sky130_fd_pr__?fet_* $model]} {
            if {![regexp {^[Xx](.+)_[0-9]+$} [lindex $words 0] -> device]} {
                return -code error "adasize: MOS line [lindex $words 0] of $name is not named X<device>_<unit>"
            }
            if {[regexp {\s(ad|as|pd|ps)=} $line]} {
                return -code error "adasize: MOS line [lindex $words 0] of $name already has junction parameters"
            }
            dict set mos $index $device
        } elseif {[::adasize::netlist::is_cell $model]} {
            dict set instances [lindex $words 0] [dict create model $model nets $nets]
        }
    }
    if {$header < 0 || $ends < 0} {
        return -code error "adasize: the netlist of $name holds no complete .subckt"
    }

    set inner {}
    foreach net [lsort -unique $wired] {
        if {$net ni $ports} {
            lappend inner $net
        }
    }
    return [dict create lines $lines ends $ends ports $ports \
        nets [lsort -unique [concat $ports $wired]] inner $inner \
        mos $mos instances $instances]
}

# ----------------------------------------------------------------------------
# Net levels
# ----------------------------------------------------------------------------

# The level whose own net the flat name is: a net of the drawn cell, or an
# inner net of one subcell. A flat name that is both cannot be resolved.
proc ::adasize::parasitics::home {cells levels cell net} {
    set owners {}
    foreach level $levels {
        set key [expr {$level eq $cell ? "nets" : "inner"}]
        if {$net in [dict get $cells $level $key]} {
            lappend owners $level
        }
    }
    if {[llength $owners] == 0} {
        return -code error "adasize: the parasitics report of $cell names net $net, which the netlist does not have"
    }
    if {[llength $owners] > 1} {
        return -code error "adasize: the parasitics report of $cell names net $net, which is a net of both [join $owners { and }]"
    }
    return [lindex $owners 0]
}

proc ::adasize::parasitics::local {cells wiring level net} {
    if {$net in [dict get $cells $level inner]} {
        return $net
    }
    if {[dict exists $wiring $level $net]} {
        return [dict get $wiring $level $net]
    }
    return ""
}

proc ::adasize::parasitics::add {added level kind key value} {
    if {[dict exists $added $level $kind $key]} {
        set value [expr {[dict get $added $level $kind $key] + $value}]
    }
    dict set added $level $kind $key $value
    return $added
}

# ----------------------------------------------------------------------------
# Annotate
# ----------------------------------------------------------------------------

proc ::adasize::parasitics::annotate {netlists report cell} {
    variable junction_keys

    if {![dict exists $netlists $cell]} {
        return -code error "adasize: there is no netlist of cell $cell"
    }

    # cell and its subcells
    set cells [dict create $cell [subckt $cell [dict get $netlists $cell]]]
    set levels [list $cell]
    set wiring [dict create]
    dict for {instance entry} [dict get $cells $cell instances] {
        set model [dict get $entry model]
        if {$model eq $cell} {
            return -code error "adasize: $cell instantiates itself"
        }
        if {![dict exists $netlists $model]} {
            return -code error "adasize: $cell instantiates $model, which has no netlist"
        }
        if {[dict exists $cells $model]} {
            return -code error "adasize: $cell instantiates $model more than once, which annotation does not support"
        }
        set sub [subckt $model [dict get $netlists $model]]
        if {[dict size [dict get $sub instances]] > 0} {
            return -code error "adasize: subcell $model of $cell holds instances of its own, which annotation does not support"
        }
        set nets [dict get $entry nets]
        set ports [dict get $sub ports]
        if {[llength $nets] != [llength $ports]} {
            return -code error "adasize: instance $instance of $cell wires [llength $nets] nets to the [llength $ports] ports of $model"
        }
        # An outer net on two ports is seen inside through the first.
        set map [dict create]
        foreach outer $nets port $ports {
            if {![dict exists $map $outer]} {
                dict set map $outer $port
            }
        }
        dict set cells $model $sub
        dict set wiring $model $map
        lappend levels $model
    }

    # devices and junctions
    set owner [dict create]
    foreach level $levels {
        foreach device [lsort -unique [dict values [dict get $cells $level mos]]] {
            if {[dict exists $owner $device]} {
                return -code error "adasize: device $device is in both [dict get $owner $device] and $level, so its junction is ambiguous"
            }
            dict set owner $device $level
        }
    }
    set junctions [dict get $report junctions]
    foreach device [dict keys $junctions] {
        if {![dict exists $owner $device]} {
            return -code error "adasize: the parasitics report of $cell has a junction for $device, which is no MOS device of the netlist"
        }
    }
    foreach device [lsort [dict keys $owner]] {
        if {![dict exists $junctions $device]} {
            return -code error "adasize: device $device of [dict get $owner $device] has no junction in the parasitics report of $cell"
        }
    }

    # ground
    set added [dict create]
    dict for {net value} [dict get $report ground] {
        set level [home $cells $levels $cell $net]
        set added [add $added $level ground $net $value]
    }

    # couplings
    set split 0
    dict for {pair value} [dict get $report couple] {
        lassign $pair one two
        set homes [list [home $cells $levels $cell $one] [home $cells $levels $cell $two]]
        if {$homes eq [list $cell $cell]} {
            set added [add $added $cell couple $pair $value]
            continue
        }
        set placed 0
        foreach level [lrange $levels 1 end] {
            set inside [list [local $cells $wiring $level $one] [local $cells $wiring $level $two]]
            if {"" ni $inside} {
                set added [add $added $level couple [lsort $inside] $value]
                set placed 1
                break
            }
        }
        if {$placed} {
            continue
        }
        foreach net $pair level $homes {
            set added [add $added $level ground $net $value]
        }
        incr split
    }

    # text
    foreach level $levels {
        set lines [dict get $cells $level lines]
        dict for {index device} [dict get $cells $level mos] {
            set params {}
            foreach key $junction_keys {
                lappend params $key=[plain [dict get $junctions $device $key]]
            }
            lset lines $index "[lindex $lines $index] [join $params { }]"
        }

        set extra {}
        if {$level eq $cell && $split > 0} {
            lappend extra "* $split couplings across the hierarchy added to ground"
        }
        set names {}
        if {[dict exists $added $level ground]} {
            foreach net [lsort [dict keys [dict get $added $level ground]]] {
                set value [dict get $added $level ground $net]
                if {[plain $value] ne "0"} {
                    lappend extra [format "%-8s %s 0 %sf" CPG_$net $net [plain $value]]
                }
                lappend names CPG_$net
            }
        }
        if {[dict exists $added $level couple]} {
            foreach pair [lsort [dict keys [dict get $added $level couple]]] {
                set value [dict get $added $level couple $pair]
                set name CPC_[join $pair _]
                # Nets with underscores can give two pairs one name.
                if {$name in $names} {
                    return -code error "adasize: two couplings in $level would both be named $name"
                }
                lappend names $name
                if {[plain $value] ne "0"} {
                    lappend extra [format "%-8s %s %s %sf" $name {*}$pair [plain $value]]
                }
            }
        }

        set lines [linsert $lines [dict get $cells $level ends] {*}$extra]
        dict set netlists $level [join $lines \n]
    }
    return $netlists
}

# Wiring of a net in fF, to ground and to every neighbour
proc ::adasize::parasitics::net_total {report net} {
    set total 0.0
    if {[dict exists $report ground $net]} {
        set total [dict get $report ground $net]
    }
    dict for {pair value} [dict get $report couple] {
        if {$net in $pair} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# ============================================================================
# Changes
# ============================================================================

proc ::adasize::parasitics::shift {old new} {
    set larger [expr {max($old, $new)}]
    if {$larger == 0} {
        return 0.0
    }
    return [expr {abs($new - $old) / double($larger)}]
}

proc ::adasize::parasitics::changes {old new} {
    variable junction_keys

    # devices
    set devices {}
    set before [dict get $old junctions]
    set after [dict get $new junctions]
    foreach device [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $device] || ![dict exists $after $device]} {
            lappend devices $device
            continue
        }
        foreach key $junction_keys {
            if {[dict get $before $device $key] != [dict get $after $device $key]} {
                lappend devices $device
                break
            }
        }
        if {[dict get $old units $device] != [dict get $new units $device] && $device ni $devices} {
            lappend devices $device
        }
    }

    # ground and couplings
    set nets {}
    set ratios [dict create]
    foreach kind {ground couple} {
        set before [dict get $old $kind]
        set after [dict get $new $kind]
        foreach key [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
            if {[dict exists $before $key] && [dict exists $after $key]} {
                set ratio [shift [dict get $before $key] [dict get $after $key]]
            } else {
                set ratio 1.0
            }
            if {$ratio > 0} {
                lappend nets {*}$key
                dict set ratios [join $key /] $ratio
            }
        }
    }

    # floorplan
    set floorplan 0
    if {[dict get $old floorplan width] != [dict get $new floorplan width]
            || [list {*}[dict get $old floorplan places]] ne [list {*}[dict get $new floorplan places]]} {
        set floorplan 1
    }

    # greatest change, first in sorted order on a tie
    set greatest {}
    foreach name [lsort [dict keys $ratios]] {
        set ratio [dict get $ratios $name]
        if {$greatest eq {} || $ratio > [lindex $greatest 1]} {
            set greatest [list $name $ratio]
        }
    }

    return [dict create devices $devices nets [lsort -unique $nets] \
        floorplan $floorplan greatest $greatest]
}
