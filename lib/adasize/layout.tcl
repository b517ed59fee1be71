# ============================================================================
# layout.tcl           Magic layout script writer and layout build
# ============================================================================

namespace eval ::adasize::layout {
    namespace export write build

    variable grid 0.005

    # Floor plan of miller_ota. The devices and their nets are read from
    # blocks/miller_ota.spice.
    variable plans {
        miller_ota {
            nets      {vss vdd ibias vinp vinn tail n1 x vout}
            trunks    {vdd vss ibias vinp vinn tail n1 x vout}
            ports {
                {vinp  input  signal}
                {vinn  input  signal}
                {vout  output signal}
                {ibias input  signal}
                {vdd   inout  power}
                {vss   inout  ground}
            }
        }
    }

    variable models {
        nfet      sky130_fd_pr__nfet_01v8
        pfet      sky130_fd_pr__pfet_01v8
        resistor  sky130_fd_pr__res_xhigh_po_0p35
        capacitor sky130_fd_pr__cap_mim_m3_1
    }

    # Drawing limits in um. The MiM side may exceed the generator's default
    # limit of 30 um, which layout/lib raises for the one device.
    variable limits {
        mos_w     {0.42 100}
        mos_l     {0.15 100}
        res_w     {0.35 0.35}
        res_l     {0.5  100}
        cap_side  {2.0  40}
    }

    # Estimates for row wrapping, in um
    variable contact_pitch 0.29
    variable unit_gap      0.4
    variable well_extra    0.36
    variable hop_extra     0.5
    variable ring_extra    1.49
    variable bus_pitch     0.56
    variable row_extra     1.3
    variable group_extra   1.9
    variable side_extra    11.8
}

# ----------------------------------------------------------------------------
# Checking the sizes
# ----------------------------------------------------------------------------

proc ::adasize::layout::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc ::adasize::layout::number {value} {
    set text [format %.3f $value]
    return [string trimright [string trimright $text 0] .]
}

proc ::adasize::layout::size_value {name size key low high} {
    if {![dict exists $size $key]} {
        return -code error "adasize: device $name has no $key"
    }
    set value [dict get $size $key]
    if {![string is double -strict $value]} {
        return -code error "adasize: device $name has $key '$value', not a number"
    }
    if {$value < $low - 1e-9} {
        return -code error "adasize: device $name has $key = $value um, under the drawable minimum of $low um"
    }
    if {$value > $high + 1e-9} {
        return -code error "adasize: device $name has $key = $value um, over the drawable maximum of $high um"
    }
    if {![on_grid $value]} {
        return -code error "adasize: device $name has $key = $value um, off the 5 nm grid"
    }
    return [number $value]
}

proc ::adasize::layout::count_value {name size key} {
    if {![dict exists $size $key]} {
        return -code error "adasize: device $name has no $key"
    }
    set value [dict get $size $key]
    if {![string is integer -strict $value] || $value < 1} {
        return -code error "adasize: device $name has $key '$value', not a whole number of one or more"
    }
    return [expr {int($value)}]
}

proc ::adasize::layout::check_model {name size kind} {
    variable models
    if {![dict exists $size model]} {
        return -code error "adasize: device $name has no model"
    }
    set expected [dict get $models $kind]
    if {[dict get $size model] ne $expected} {
        return -code error "adasize: device $name has model '[dict get $size model]', not $expected"
    }
}

# Devices of the block and their nets, from its hand-written topology. The
# MOS bodies are not kept, because every ring ties its own group's rail.
proc ::adasize::layout::connections {cell} {
    variable models
    set path [file join [::adasize::util::root] blocks $cell.spice]
    set topology [::adasize::netlist::topology $path]
    set mos [dict create]
    set resistor {}
    set capacitor {}
    dict for {name device} [dict get $topology devices] {
        set model [dict get $device model]
        set nets [dict get $device nets]
        if {$model eq [dict get $models nfet] || $model eq [dict get $models pfet]} {
            set kind [expr {$model eq [dict get $models nfet] ? "nfet" : "pfet"}]
            lassign $nets drain gate source
            dict set mos $name [list $kind [list d $drain g $gate s $source]]
        } elseif {$model eq [dict get $models resistor] && $resistor eq {}} {
            set resistor [list $name {*}[lrange $nets 0 1]]
        } elseif {$model eq [dict get $models capacitor] && $capacitor eq {}} {
            set capacitor [list $name {*}[lrange $nets 0 1]]
        } else {
            return -code error "adasize: device $name ($model) of $path has no place in the layout of $cell"
        }
    }
    if {$resistor eq {} || $capacitor eq {}} {
        return -code error "adasize: $path needs one resistor and one capacitor for the layout of $cell"
    }
    return [dict create mos $mos resistor $resistor capacitor $capacitor]
}

# Returns the plan of the cell with checked, formatted sizes added.
proc ::adasize::layout::checked {sizes} {
    variable plans
    variable limits
    if {[catch {dict size $sizes}]} {
        return -code error "adasize: sizes are not a dict"
    }
    foreach key {cell devices} {
        if {![dict exists $sizes $key]} {
            return -code error "adasize: sizes have no $key"
        }
    }
    set cell [dict get $sizes cell]
    if {![dict exists $plans $cell]} {
        return -code error "adasize: cell $cell has no layout plan"
    }
    set plan [dict merge [dict get $plans $cell] [connections $cell]]
    set devices [dict get $sizes devices]
    if {[catch {dict size $devices}]} {
        return -code error "adasize: devices of $cell are not a dict"
    }

    set known [dict keys [dict get $plan mos]]
    lappend known [lindex [dict get $plan resistor] 0] [lindex [dict get $plan capacitor] 0]
    foreach name [dict keys $devices] {
        if {$name ni $known} {
            return -code error "adasize: device $name is not in $cell"
        }
    }
    foreach name $known {
        if {![dict exists $devices $name]} {
            return -code error "adasize: device $name of $cell has no size"
        }
    }

    set sized [dict create]
    dict for {name entry} [dict get $plan mos] {
        lassign $entry kind nets
        set size [dict get $devices $name]
        check_model $name $size $kind
        dict set sized $name [dict create kind $kind nets $nets \
            model [dict get $size model] \
            w     [size_value $name $size w {*}[dict get $limits mos_w]] \
            l     [size_value $name $size l {*}[dict get $limits mos_l]] \
            nf    [count_value $name $size nf] \
            units [count_value $name $size units]]
    }

    set name [lindex [dict get $plan resistor] 0]
    set size [dict get $devices $name]
    check_model $name $size resistor
    size_value $name $size w {*}[dict get $limits res_w]
    dict set sized $name [dict create model [dict get $size model] \
        l [size_value $name $size l {*}[dict get $limits res_l]]]
    if {[count_value $name $size units] != 1} {
        return -code error "adasize: device $name must be one unit"
    }

    set name [lindex [dict get $plan capacitor] 0]
    set size [dict get $devices $name]
    check_model $name $size capacitor
    dict set sized $name [dict create model [dict get $size model] \
        w [size_value $name $size w {*}[dict get $limits cap_side]] \
        l [size_value $name $size l {*}[dict get $limits cap_side]]]
    if {[count_value $name $size units] != 1} {
        return -code error "adasize: device $name must be one unit"
    }

    if {[dict get $sized M1 units] != [dict get $sized M2 units]} {
        return -code error "adasize: M1 has [dict get $sized M1 units] units and M2 [dict get $sized M2 units], but the common-centroid pair needs equal counts"
    }
    dict set plan cell $cell
    dict set plan sized $sized
    if {[dict exists $sizes spec]} {
        dict set plan source [dict get $sizes spec]
    } else {
        dict set plan source ""
    }
    return $plan
}

# ----------------------------------------------------------------------------
# Unit sequences
# ----------------------------------------------------------------------------

proc ::adasize::layout::repeat {name count} {
    return [lrepeat $count $name]
}

# ABBA in the upper row, BAAB in the lower one
proc ::adasize::layout::centroid_rows {a b count} {
    set upper {}
    set lower {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {
            lappend upper $a
            lappend lower $b
        } else {
            lappend upper $b
            lappend lower $a
        }
    }
    return [list $lower $upper]
}

proc ::adasize::layout::interdigitate {a a_count b b_count} {
    set sequence {}
    while {$a_count > 0 || $b_count > 0} {
        if {$a_count > 0} {
            lappend sequence $a
            incr a_count -1
        }
        if {$b_count > 0} {
            lappend sequence $b
            incr b_count -1
        }
    }
    return $sequence
}

# M8 in the middle, between halves of M7 and then of M6
proc ::adasize::layout::bias_sequence {sized} {
    set m6 [dict get $sized M6 units]
    set m7 [dict get $sized M7 units]
    set m6_left [expr {($m6 + 1) / 2}]
    set m7_left [expr {($m7 + 1) / 2}]
    return [concat [repeat M6 $m6_left] [repeat M7 $m7_left] \
        [repeat M8 [dict get $sized M8 units]] \
        [repeat M7 [expr {$m7 - $m7_left}]] [repeat M6 [expr {$m6 - $m6_left}]]]
}

# ----------------------------------------------------------------------------
# Row wrapping
# ----------------------------------------------------------------------------
# The column width is chosen to give the least estimated cell area. The
# estimates follow the drawing in layout/lib; Magic places the real units.

proc ::adasize::layout::unit_width {size} {
    variable contact_pitch
    variable unit_gap
    variable well_extra
    variable hop_extra
    set nf [dict get $size nf]
    set l [dict get $size l]
    set gate [expr {$nf > 1 ? max($l, 0.185) : $l}]
    set width [expr {$nf * ($gate + $contact_pitch) + $contact_pitch + $unit_gap}]
    if {[dict get $size kind] eq "pfet"} {
        set width [expr {$width + $well_extra}]
    }
    if {$nf > 1 && $l < 0.26} {
        set width [expr {$width + $hop_extra}]
    }
    return $width
}

proc ::adasize::layout::unit_height {size} {
    variable well_extra
    set height [expr {[dict get $size w] + 0.75}]
    if {[dict get $size kind] eq "pfet"} {
        set height [expr {$height + $well_extra}]
    }
    return $height
}

proc ::adasize::layout::row_width {sized row} {
    set width 0.0
    foreach name $row {
        set width [expr {$width + [unit_width [dict get $sized $name]]}]
    }
    # a dummy at each end
    set width [expr {$width + [unit_width [dict get $sized [lindex $row 0]]] \
                            + [unit_width [dict get $sized [lindex $row end]]]}]
    return $width
}

proc ::adasize::layout::wrap {sized sequence width} {
    set widths [dict create]
    foreach name [lsort -unique $sequence] {
        dict set widths $name [unit_width [dict get $sized $name]]
    }
    set rows {}
    set row {}
    set sum 0.0
    foreach name $sequence {
        set unit [dict get $widths $name]
        if {$row ne {}} {
            set first [dict get $widths [lindex $row 0]]
            if {$sum + 2.0 * $unit + $first > $width} {
                lappend rows $row
                set row {}
                set sum 0.0
            }
        }
        lappend row $name
        set sum [expr {$sum + $unit}]
    }
    if {$row ne {}} {
        lappend rows $row
    }

    # even out the counts when that keeps every row inside the width
    set count [llength $rows]
    set total [llength $sequence]
    set even {}
    set start 0
    for {set i 0} {$i < $count} {incr i} {
        set size [expr {($total - $start + ($count - $i) - 1) / ($count - $i)}]
        lappend even [lrange $sequence $start [expr {$start + $size - 1}]]
        incr start $size
    }
    foreach row $even {
        if {[row_width $sized $row] > $width} {
            return $rows
        }
    }
    return $even
}

proc ::adasize::layout::group_height {sized rows} {
    variable bus_pitch
    variable row_extra
    variable ring_extra
    set height $ring_extra
    foreach row $rows {
        set tallest 0.0
        set sd {}
        set gates {}
        foreach name $row {
            set size [dict get $sized $name]
            set tallest [expr {max($tallest, [unit_height $size])}]
            lappend sd {*}[lmap key {d s} {dict get $size nets $key}]
            lappend gates [dict get $size nets g]
        }
        set buses [expr {[llength [lsort -unique [concat $sd rail]]] \
                       + [llength [lsort -unique [concat $gates rail]]]}]
        set height [expr {$height + $tallest + $buses * $bus_pitch + $row_extra}]
    }
    return $height
}

# The column holds the bias and pair groups. The load group either spans
# the column, the channel and the compensation network from above them
# (top) or stacks on the column (column), whichever is estimated smaller.
proc ::adasize::layout::full_width {plan width} {
    variable ring_extra
    variable side_extra
    return [expr {$width + $ring_extra + $side_extra + [dict get $plan sized CC w]}]
}

proc ::adasize::layout::arrange {plan width where} {
    variable ring_extra
    set sized [dict get $plan sized]
    if {$where eq "top"} {
        set span [expr {[full_width $plan $width] - $ring_extra}]
    } else {
        set span $width
    }
    set groups [list \
        bias [wrap $sized [bias_sequence $sized] $width] \
        pair [centroid_rows M1 M2 [dict get $sized M1 units]] \
        load [concat \
            [wrap $sized [interdigitate M3 [dict get $sized M3 units] \
                M4 [dict get $sized M4 units]] $span] \
            [wrap $sized [repeat M5 [dict get $sized M5 units]] $span]]]
    return $groups
}

proc ::adasize::layout::widest {sized rows} {
    set widest 0.0
    foreach row $rows {
        set widest [expr {max($widest, [row_width $sized $row])}]
    }
    return $widest
}

proc ::adasize::layout::estimate {plan width where groups} {
    variable group_extra
    variable ring_extra
    set sized [dict get $plan sized]
    set stacked {bias pair}
    if {$where eq "column"} {
        lappend stacked load
    }
    set column 0.0
    foreach name $stacked {
        set column [expr {$column + [group_height $sized [dict get $groups $name]] + $group_extra}]
    }
    set passive [expr {max([dict get $sized CC l] + 3.0, [dict get $sized RZ l] + 5.0)}]
    set lower [expr {max($column, $passive)}]
    set across [full_width $plan $width]
    if {$where eq "column"} {
        return [expr {$across * $lower}]
    }
    set upper [expr {[group_height $sized [dict get $groups load]] + $group_extra}]
    set across [expr {max($across, [widest $sized [dict get $groups load]] + $ring_extra)}]
    return [expr {$across * ($lower + $upper)}]
}

# Returns the placement of the load group and the rows of every group.
proc ::adasize::layout::choose {plan} {
    set sized [dict get $plan sized]
    set least [row_width $sized [lindex [centroid_rows M1 M2 [dict get $sized M1 units]] 0]]
    foreach name {M6 M7 M8} {
        set least [expr {max($least, [row_width $sized [list $name]])}]
    }
    set most [expr {$least + [row_width $sized [bias_sequence $sized]] \
                          + [row_width $sized [repeat M5 [dict get $sized M5 units]]]}]
    set best {}
    set best_area 0.0
    foreach where {top column} {
        set narrowest $least
        if {$where eq "column"} {
            foreach name {M3 M4 M5} {
                set narrowest [expr {max($narrowest, [row_width $sized [list $name]])}]
            }
        }
        for {set step 0} {$narrowest + 0.5 * $step <= $most} {incr step} {
            set width [expr {$narrowest + 0.5 * $step}]
            set groups [arrange $plan $width $where]
            set area [estimate $plan $width $where $groups]
            if {$best eq {} || $area < $best_area - 1e-9} {
                set best [list $where $groups]
                set best_area $area
            }
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc ::adasize::layout::render {sizes} {
    set plan [checked $sizes]
    set cell [dict get $plan cell]
    set sized [dict get $plan sized]
    lassign [choose $plan] where groups
    set source [dict get $plan source]
    if {$source eq ""} {
        set source "sizes without a spec"
    } else {
        set source "the sizes for $source"
    }

    set rule "# [string repeat = 76]"
    set thin "# [string repeat - 76]"
    set lines [list $rule \
        [format "# %-20s Magic script of %s, generated" $cell.tcl $cell] $rule \
        "# Written by adasize from $source." \
        "# Do not edit: write it again with ::adasize::layout::write." ""]
    lappend lines {*}[split [string trim {
if {![info exists ::layout_lib]} {
    set ::layout_lib [file join [file dirname [file normalize [info script]]] lib]
}
foreach part {geometry devices groups route} {
    source [file join $::layout_lib $part.tcl]
}
}] \n] "" \
        "layout::begin $cell [list [dict get $plan nets]]" ""

    lappend lines $thin "# Transistors (w per finger and l in um)" $thin ""
    dict for {name entry} [dict get $plan mos] {
        set size [dict get $sized $name]
        lappend lines [format "layout::mos %-3s %-24s %7s %7s %3d %3d {%s}" $name \
            [dict get $size model] [dict get $size w] [dict get $size l] \
            [dict get $size nf] [dict get $size units] [dict get $size nets]]
    }

    lappend lines "" $thin "# Column groups from the bottom, rows from the bottom" $thin
    foreach {name tap rail} {bias ptap vss pair ptap vss} {
        lappend lines "" {*}[group_lines $groups $name $tap $rail]
    }
    if {$where eq "column"} {
        lappend lines "" {*}[group_lines $groups load ntap vdd]
    }

    lassign [dict get $plan resistor] rname rfrom rto
    lassign [dict get $plan capacitor] cname ctop cbottom
    set resistor [dict get $sized $rname]
    set capacitor [dict get $sized $cname]
    lappend lines "" $thin "# Channel and compensation" $thin "" \
        "layout::channel [list [dict get $plan trunks]]" \
        "layout::compensation \\" \
        "    {model [dict get $resistor model] l [dict get $resistor l]} \\" \
        "    {model [dict get $capacitor model] w [dict get $capacitor w] l [dict get $capacitor l]} \\" \
        "    $rfrom $rto"

    if {$where eq "top"} {
        lappend lines "" $thin "# Top group across the cell" $thin "" \
            {*}[group_lines $groups load ntap vdd top]
    }

    lappend lines "" $thin "# Wells, rings, wiring and ports" $thin "" \
        "layout::wells" \
        "layout::guard bias" \
        "layout::guard pair" \
        "layout::guard load" \
        "layout::draw_buses" \
        "layout::draw_trunks" \
        "layout::ports \{"
    foreach port [dict get $plan ports] {
        lappend lines [format "    {%-5s %-6s %s}" {*}$port]
    }
    lappend lines "\}" "layout::check_units" ""
    return [join $lines \n]
}

proc ::adasize::layout::group_lines {groups name tap rail {where ""}} {
    set head "layout::group $name $tap $rail \{"
    set lines [list $head]
    foreach row [dict get $groups $name] {
        lappend lines "    \{dummy [join $row { }] dummy\}"
    }
    if {$where eq ""} {
        lappend lines "\}"
    } else {
        lappend lines "\} $where"
    }
    return $lines
}

proc ::adasize::layout::write {sizes out_tcl} {
    set text [render $sizes]
    ::adasize::util::write_atomic $out_tcl $text
    return $out_tcl
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The script is OUTDIR/layout/BLOCK.tcl, as the flow has just written it.
# Magic prints command errors without failing, so anything on its error
# stream other than the known warning fails the build.

proc ::adasize::layout::build {block {outdir ""}} {
    set root [::adasize::util::root]
    if {$outdir eq ""} {
        set outdir [file join $root build]
    }
    set outdir [file normalize $outdir]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "adasize: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        return -code error "adasize: Magic start-up file $rcfile is missing"
    }
    if {[auto_execok magic] eq ""} {
        return -code error "adasize: magic is not on the PATH"
    }
    set script [file join $outdir layout $block.tcl]
    if {![file isfile $script]} {
        return -code error "adasize: layout script $script is missing"
    }
    set script [file normalize $script]

    set run [file join $outdir run layout $block]
    file delete -force $run
    file mkdir $run
    set wrapper [join [list \
        "set ::layout_lib [list [file join $root layout lib]]" \
        "if {\[catch {source [list $script]} message\]} {" \
        "    puts stderr \"adasize-layout-error: \$message\"" \
        "} elseif {\[catch {" \
        "    gds write [list [file join $run $block.gds]]" \
        "    lef write [list [file join $run $block]]" \
        "} message\]} {" \
        "    puts stderr \"adasize-layout-error: \$message\"" \
        "} else {" \
        "    set done \[open [list [file join $run done]] w\]" \
        "    puts \$done ok" \
        "    close \$done" \
        "}" \
        "quit -noprompt" ""] \n]
    ::adasize::util::write_atomic [file join $run build.tcl] $wrapper

    set here [pwd]
    cd $run
    set failed [catch {
        exec magic -dnull -noconsole -rcfile $rcfile build.tcl \
            > [file join $run magic.log] 2> [file join $run magic.err] < /dev/null
    } message]
    cd $here

    set errors {}
    if {[file readable [file join $run magic.err]]} {
        set channel [open [file join $run magic.err] r]
        foreach line [split [read $channel] \n] {
            if {[string trim $line] eq "" || [string match "WARNING: RLIMIT_NOFILE*" $line]} {
                continue
            }
            lappend errors $line
        }
        close $channel
    }
    if {$errors ne {}} {
        return -code error "adasize: Magic failed on $block: [join [lrange $errors 0 4] { / }] (see $run/magic.err)"
    }
    if {$failed} {
        return -code error "adasize: Magic failed on $block: $message (see $run/magic.log)"
    }
    if {![file exists [file join $run done]]} {
        return -code error "adasize: Magic stopped before writing $block (see $run/magic.log)"
    }

    set outputs {}
    foreach {kind name} [list gds $block.gds lef $block.lef] {
        set built [file join $run $name]
        if {![file isfile $built] || [file size $built] == 0} {
            return -code error "adasize: Magic wrote no $name for $block (see $run/magic.log)"
        }
        set target [file join $outdir $kind $name]
        file mkdir [file dirname $target]
        set temp [file join [file dirname $target] .$name.[pid].tmp]
        file copy -force $built $temp
        file rename -force $temp $target
        lappend outputs $kind $target
    }
    variable plans
    if {[dict exists $plans $block]} {
        set lef [::adasize::util::read_text [dict get $outputs lef]]
        foreach port [dict get $plans $block ports] {
            set name [lindex $port 0]
            if {![regexp -line "^  PIN $name\$" $lef]} {
                return -code error "adasize: LEF of $block has no pin $name"
            }
        }
    }
    return $outputs
}

