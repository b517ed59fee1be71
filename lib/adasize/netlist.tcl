# ============================================================================
# netlist.tcl          sized subcircuit writer
# ============================================================================

namespace eval ::adasize::netlist {
    variable grid 0.005
    variable minimum {
        sky130_fd_pr__nfet_01v8          {w 0.42 l 0.15}
        sky130_fd_pr__pfet_01v8          {w 0.42 l 0.15}
        sky130_fd_pr__res_xhigh_po_0p35  {w 0.35 l 0.50}
        sky130_fd_pr__cap_mim_m3_1       {w 2.00 l 2.00}
    }
}

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------

# Reads a hand-written block: the ports and, for each instance, its nets and
# model. Sizes in the block are first cuts and are not returned.
proc ::adasize::netlist::topology {path} {
    if {![file readable $path]} {
        return -code error "adasize: block netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set subckt ""
    set ports {}
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$subckt ne ""} {
                return -code error "adasize: $path:$number: nested .subckt"
            }
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} {
            break
        }
        if {$subckt eq ""} {
            continue
        }
        if {[string index $head 0] ne "x"} {
            return -code error "adasize: $path:$number: only X instances are allowed, found '[lindex $words 0]'"
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        if {[llength $positional] < 3} {
            return -code error "adasize: $path:$number: instance [lindex $words 0] has too few nodes"
        }
        set name [string range [lindex $words 0] 1 end]
        if {[dict exists $devices $name]} {
            return -code error "adasize: $path:$number: device $name appears twice"
        }
        dict set devices $name [dict create \
            nets  [lrange $positional 0 end-1] \
            model [lindex $positional end]]
    }
    if {$subckt eq ""} {
        return -code error "adasize: $path holds no .subckt"
    }
    return [dict create cell $subckt ports $ports devices $devices]
}

# ----------------------------------------------------------------------------
# Size checks
# ----------------------------------------------------------------------------

# An instance of one of the project's own cells, such as cap_multiplier in
# cmult_ota, is written unchanged and has no size.
proc ::adasize::netlist::is_cell {model} {
    return [expr {![string match sky130_fd_pr__* $model]}]
}

proc ::adasize::netlist::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc ::adasize::netlist::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::adasize::netlist::check_size {name size} {
    variable minimum
    foreach key {model units} {
        if {![dict exists $size $key]} {
            return -code error "adasize: device $name has no $key"
        }
    }
    set model [dict get $size model]
    if {![dict exists $minimum $model]} {
        return -code error "adasize: device $name has model '$model', which adasize does not size"
    }
    set units [dict get $size units]
    if {![string is integer -strict $units] || $units < 1} {
        return -code error "adasize: device $name has units '$units', not a whole number of one or more"
    }
    set keys {w l}
    if {[string match *fet* $model]} {
        lappend keys nf
    }
    foreach key $keys {
        if {![dict exists $size $key]} {
            return -code error "adasize: device $name has no $key"
        }
        set value [dict get $size $key]
        if {![string is double -strict $value]} {
            return -code error "adasize: device $name has $key '$value', not a number"
        }
    }
    if {[string match *fet* $model]} {
        set nf [dict get $size nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            return -code error "adasize: device $name has nf '$nf', not a whole number of one or more"
        }
    } elseif {$units != 1} {
        return -code error "adasize: device $name is a passive and must be one unit"
    }
    foreach key {w l} {
        set value [dict get $size $key]
        set least [dict get $minimum $model $key]
        if {$value < $least - 1e-9} {
            return -code error "adasize: device $name has $key = $value um, under the minimum of $least um"
        }
        if {![on_grid $value]} {
            return -code error "adasize: device $name has $key = $value um, off the 5 nm grid"
        }
    }
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc ::adasize::netlist::number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Renders the sized subcircuit. Every device of the block must have a size,
# and every size must belong to a device of the block.
proc ::adasize::netlist::render {block_path sizes {source ""}} {
    set topology [topology $block_path]
    set cell [dict get $topology cell]
    set devices [dict get $sizes devices]

    dict for {name size} $devices {
        if {![dict exists $topology devices $name]} {
            return -code error "adasize: sized device $name is not in $block_path"
        }
    }
    dict for {name instance} [dict get $topology devices] {
        if {[is_cell [dict get $instance model]]} {
            if {[dict exists $devices $name]} {
                return -code error "adasize: $name is an instance of [dict get $instance model] and takes no size"
            }
            continue
        }
        if {![dict exists $devices $name]} {
            return -code error "adasize: device $name of $block_path has no size"
        }
        set size [dict get $devices $name]
        check_size $name $size
        if {[dict get $size model] ne [dict get $instance model]} {
            return -code error "adasize: device $name is [dict get $instance model] in $block_path but [dict get $size model] in the sizes"
        }
    }

    set rule "* [string repeat = 76]"
    set lines [list $rule "* $cell.spice[string repeat { } [expr {max(1, 16 - [string length $cell])}]]sized $cell, generated" $rule]
    lappend lines "* Written by adasize size from $source and [file tail $block_path]."
    lappend lines "* Do not edit: run make size. Each device is repeated as its units."
    lappend lines ""
    lappend lines ".subckt $cell [join [dict get $topology ports] { }]"
    dict for {name instance} [dict get $topology devices] {
        set nets [join [dict get $instance nets] { }]
        if {[is_cell [dict get $instance model]]} {
            lappend lines [format "%-8s %s %s" X$name $nets [dict get $instance model]]
            continue
        }
        set size [dict get $devices $name]
        set model [dict get $size model]
        if {[string match *fet* $model]} {
            set nf [dict get $size nf]
            set width [expr {[dict get $size w] * $nf}]
            set params "w=[number $width] l=[number [dict get $size l]] nf=$nf"
        } elseif {[string match *res* $model]} {
            set params "l=[number [dict get $size l]]"
        } else {
            set params "w=[number [dict get $size w]] l=[number [dict get $size l]]"
        }
        for {set unit 1} {$unit <= [dict get $size units]} {incr unit} {
            lappend lines [format "%-8s %s %s %s" X${name}_$unit $nets $model $params]
        }
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

# Every cell of a block: the block's own netlist and one for each subcell
# in the sizes, each from its topology in blocks/.
proc ::adasize::netlist::render_cells {sizes {source ""}} {
    set blocks [file join [::adasize::util::root] blocks]
    set cell [dict get $sizes cell]
    set netlists [dict create $cell [render [file join $blocks $cell.spice] $sizes $source]]
    if {[dict exists $sizes subcells]} {
        dict for {subcell devices} [dict get $sizes subcells] {
            dict set netlists $subcell [render [file join $blocks $subcell.spice] \
                [dict create cell $subcell devices $devices] $source]
        }
    }
    return $netlists
}

proc ::adasize::netlist::write {block_path sizes out_path {source ""}} {
    set text [render $block_path $sizes $source]
    ::adasize::util::write_atomic $out_path $text
    return $out_path
}
