# ============================================================================
# layout.tcl           Magic layout script writer and layout build
# ============================================================================

namespace eval ::adasize::layout {
    namespace export write build cells

    variable grid 0.005

    # Block descriptions. A group is {tap rail place sequences ?flags?}:
    # place is column, top or either (whichever the area estimate prefers),
    # and each sequence is one of
    #   nest A B ...        A in the middle, each later device split around it
    #   centre A B ...      a nest whose A stays in the middle row when wrapped
    #   centroid A B        ABBA over BAAB, equal unit counts
    #   abba A B            BAAB in one row, repeated, equal unit counts
    #   interleave A B ...  one unit of each in turn
    #   list A B ...        one unit each, as given
    #   repeat A            every unit of A
    # Flags: packed shares rows between short sequences, and right aligns
    # the rows of a column group on the channel.
    # Passives are a compensation network {resistor capacitor}, drawn right
    # of the channel from the floor, and plate capacitors {capacitor net},
    # drawn right of the channel above it, no lower than the net's buses.
    variable plans {
        miller_ota {
            nets   {vss vdd ibias vinp vinn tail n1 x vout}
            trunks {vdd vss ibias vinp vinn tail n1 x vout}
            groups {
                bias {ptap vss column {{nest M8 M7 M6}}}
                pair {ptap vss column {{centroid M1 M2}}}
                load {ntap vdd either {{interleave M3 M4} {repeat M5}}}
            }
            compensation {RZ CC}
            plates {}
            ports {
                {vinp  input  signal}
                {vinn  input  signal}
                {vout  output signal}
                {ibias input  signal}
                {vdd   inout  power}
                {vss   inout  ground}
            }
        }
        cap_multiplier {
            nets   {gr sr ar br hr s isense itune nb c4 vcp vtp t d1 f a b h vss g vdd out top}
            trunks {g vtp s vcp a nb gr sr ar vdd vss itune isense c4 t d1 f b h br hr out top}
            groups {
                ksense {ptap vss column {{list MK9 MK9R MK11R MK11} {list MK17 MK17R MK15R MK15} {centre MK6 MK6R} {abba MK1 MK2}} {packed right}}
                kcopy  {ntap vdd column {{list MK10 MK10R MK18R MK18} {centre MK7 MK7R}} {packed right}}
                kpmos  {ntap vdd column {{centre MKB2 MKB1} {interleave MK3 MK4} {interleave MKT3 MK12} {list MK13 MKT4 MKT4B}} packed}
                kbias  {ptap vss column {{centre MK5 MK5R} {centre MK16 MK16R MKB3} {interleave MKT1 MK8} {interleave MKT2 MKT5 MK14}} packed}
            }
            compensation {}
            plates {{CP s}}
            ports {
                {top    inout  signal}
                {out    inout  signal}
                {itune  input  signal}
                {isense output signal}
                {vdd    inout  power}
                {vss    inout  ground}
            }
        }
        cmult_ota {
            nets   {gr sr ar br hr ibias isense itune vinp vinn tail n1 nb c4 vcp vtp t d1 f s a b h vss g vdd x vout}
            trunks {g vtp s a vcp nb gr sr ar vdd vss ibias itune isense vinp vinn tail n1 c4 t d1 f b h br hr x vout}
            groups {
                bias   {ptap vss column {{nest M8 MS M7 M6}}}
                pair   {ptap vss column {{centroid M1 M2} {interleave MK14}} {packed right}}
                load   {ntap vdd column {{interleave M3 M4} {repeat M5} {list MK13}} {packed right}}
                kcopy  {ntap vdd column {{list MK10 MK10R MK18R MK18} {centre MK7 MK7R}} {packed right}}
                ksense {ptap vss column {{list MK9 MK9R MK11R MK11} {list MK17 MK17R MK15R MK15} {centre MK6 MK6R} {abba MK1 MK2}} {packed right}}
                kpmos  {ntap vdd top {{centre MKB2 MKB1} {interleave MK3 MK4} {interleave MKT3 MK12} {list MKT4 MKT4B}} packed}
                kbias  {ptap vss top {{centre MK5 MK5R} {centre MK16 MK16R MKB3} {interleave MKT1 MK8} {interleave MKT2 MKT5}} packed}
            }
            compensation {RZ CM}
            plates {{CP s}}
            ports {
                {vinp  input  signal}
                {vinn  input  signal}
                {vout  output signal}
                {ibias input  signal}
                {itune input  signal}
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
    variable side_extra    4.6
    variable trunk_pitch   0.8
    variable plate_extra   4.0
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

# Devices of a cell and their nets, from its hand-written topology, with
# every subcell instance drawn flat. The MOS bodies are not kept, because
# every ring ties its own group's rail. Inner nets of a subcell keep their
# names, so they must not clash with the cell's own.
proc ::adasize::layout::topology {cell} {
    variable models
    set path [file join [::adasize::util::root] blocks $cell.spice]
    set topology [::adasize::netlist::topology $path]
    set mos [dict create]
    set resistors [dict create]
    set capacitors [dict create]
    set nets {}
    dict for {name device} [dict get $topology devices] {
        set model [dict get $device model]
        set pins [dict get $device nets]
        if {$model eq [dict get $models nfet] || $model eq [dict get $models pfet]} {
            set kind [expr {$model eq [dict get $models nfet] ? "nfet" : "pfet"}]
            lassign $pins drain gate source
            dict set mos $name [list $kind [list d $drain g $gate s $source]]
            lappend nets $drain $gate $source
        } elseif {$model eq [dict get $models resistor]} {
            dict set resistors $name [lrange $pins 0 1]
            lappend nets {*}[lrange $pins 0 1]
        } elseif {$model eq [dict get $models capacitor]} {
            dict set capacitors $name [lrange $pins 0 1]
            lappend nets {*}[lrange $pins 0 1]
        } elseif {[file readable [file join [::adasize::util::root] blocks $model.spice]]} {
            set inner [topology $model]
            set map [dict create]
            foreach port [dict get $inner pins] net $pins {
                if {$net eq ""} {
                    return -code error "adasize: instance $name of $model in $path has too few nets"
                }
                dict set map $port $net
            }
            dict set inner_of $name [list $inner $map]
        } else {
            return -code error "adasize: device $name ($model) of $path has no place in the layout of $cell"
        }
    }
    if {[info exists inner_of]} {
        set own [lsort -unique $nets]
        dict for {name entry} $inner_of {
            lassign $entry inner map
            set rename [list apply {{map net} {
                if {[dict exists $map $net]} {return [dict get $map $net]}
                return $net
            }} $map]
            foreach net [dict get $inner wired] {
                if {![dict exists $map $net] && $net in $own} {
                    return -code error "adasize: inner net $net of $name clashes with a net of $cell"
                }
            }
            foreach {kind} {mos resistors capacitors} {
                dict for {device entry} [dict get $inner $kind] {
                    if {[dict exists $mos $device] || [dict exists $resistors $device] \
                            || [dict exists $capacitors $device]} {
                        return -code error "adasize: device $device of $name clashes with one of $cell"
                    }
                    if {$kind eq "mos"} {
                        lassign $entry type pins
                        dict for {key net} $pins {
                            dict set pins $key [{*}$rename $net]
                        }
                        dict set mos $device [list $type $pins]
                    } else {
                        dict set $kind $device [lmap net $entry {{*}$rename $net}]
                    }
                }
            }
            lappend nets {*}[lmap net [dict get $inner wired] {{*}$rename $net}]
        }
    }
    return [dict create pins [dict get $topology ports] mos $mos \
        resistors $resistors capacitors $capacitors wired [lsort -unique $nets]]
}

# Sizes of every device drawn in a cell: its own and those of the subcells
# drawn flat inside it.
proc ::adasize::layout::cell_devices {sizes cell} {
    if {[dict get $sizes cell] eq $cell} {
        set devices [dict get $sizes devices]
        if {[catch {dict size $devices}]} {
            return -code error "adasize: devices of $cell are not a dict"
        }
        if {[dict exists $sizes subcells]} {
            dict for {subcell inner} [dict get $sizes subcells] {
                if {[catch {dict size $inner}]} {
                    return -code error "adasize: devices of $subcell are not a dict"
                }
                set devices [dict merge $inner $devices]
            }
        }
        return $devices
    }
    if {[dict exists $sizes subcells $cell]} {
        set devices [dict get $sizes subcells $cell]
        if {[catch {dict size $devices}]} {
            return -code error "adasize: devices of $cell are not a dict"
        }
        return $devices
    }
    return -code error "adasize: sizes hold no devices of $cell"
}

# Returns the plan of the cell with checked, formatted sizes added.
proc ::adasize::layout::checked {sizes {cell ""}} {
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
    if {$cell eq ""} {
        set cell [dict get $sizes cell]
    }
    if {![dict exists $plans $cell]} {
        return -code error "adasize: cell $cell has no layout plan"
    }
    set plan [dict merge [dict get $plans $cell] [topology $cell]]
    set devices [cell_devices $sizes $cell]

    set known [concat [dict keys [dict get $plan mos]] [dict keys [dict get $plan resistors]] \
        [dict keys [dict get $plan capacitors]]]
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
    dict for {name nets} [dict get $plan resistors] {
        set size [dict get $devices $name]
        check_model $name $size resistor
        size_value $name $size w {*}[dict get $limits res_w]
        dict set sized $name [dict create model [dict get $size model] nets $nets \
            l [size_value $name $size l {*}[dict get $limits res_l]]]
        if {[count_value $name $size units] != 1} {
            return -code error "adasize: device $name must be one unit"
        }
    }
    dict for {name nets} [dict get $plan capacitors] {
        set size [dict get $devices $name]
        check_model $name $size capacitor
        dict set sized $name [dict create model [dict get $size model] nets $nets \
            w [size_value $name $size w {*}[dict get $limits cap_side]] \
            l [size_value $name $size l {*}[dict get $limits cap_side]]]
        if {[count_value $name $size units] != 1} {
            return -code error "adasize: device $name must be one unit"
        }
    }

    # every device in exactly one group or passive, every net ordered
    set drawn {}
    dict for {group entry} [dict get $plan groups] {
        foreach sequence [lindex $entry 3] {
            set style [lindex $sequence 0]
            if {$style ni {nest centre centroid abba interleave list repeat}} {
                return -code error "adasize: group $group of $cell has a sequence of unknown style '$style'"
            }
            foreach name [lrange $sequence 1 end] {
                if {![dict exists $sized $name] || ![dict exists $sized $name units]} {
                    return -code error "adasize: group $group of $cell names $name, which is no transistor of $cell"
                }
                if {$style eq "list" && [dict get $sized $name units] != 1} {
                    return -code error "adasize: $name has [dict get $sized $name units] units, but a listed sequence takes one"
                }
                lappend drawn $name
            }
            if {$style in {centroid abba}} {
                lassign [lrange $sequence 1 2] a b
                if {[dict get $sized $a units] != [dict get $sized $b units]} {
                    return -code error "adasize: $a has [dict get $sized $a units] units and $b [dict get $sized $b units], but the common-centroid pair needs equal counts"
                }
            }
        }
    }
    foreach passive [list [dict get $plan compensation] {*}[lmap plate [dict get $plan plates] {lindex $plate 0}]] {
        lappend drawn {*}$passive
    }
    foreach name $known {
        set count [llength [lsearch -all -exact $drawn $name]]
        if {$count != 1} {
            return -code error "adasize: device $name is drawn $count times in the plan of $cell, not once"
        }
    }
    dict for {name entry} [dict get $plan mos] {
        dict for {key net} [lindex $entry 1] {
            if {$net ni [dict get $plan nets] || $net ni [dict get $plan trunks]} {
                return -code error "adasize: net $net of $name has no place in the plan of $cell"
            }
        }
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

proc ::adasize::layout::abba {a b count} {
    set sequence {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend sequence $b $a
        } else {
            lappend sequence $a $b
        }
    }
    return $sequence
}

proc ::adasize::layout::interleave {sized names} {
    set counts [lmap name $names {dict get $sized $name units}]
    set sequence {}
    while {[tcl::mathop::+ {*}$counts] > 0} {
        foreach name $names i [lsearch -all $counts *] {
            if {[lindex $counts $i] > 0} {
                lappend sequence $name
                lset counts $i [expr {[lindex $counts $i] - 1}]
            }
        }
    }
    return $sequence
}

# the first device in the middle, the larger half of each later one left
proc ::adasize::layout::nest {sized names} {
    set left {}
    set right {}
    foreach name [lrange $names 1 end] {
        set units [dict get $sized $name units]
        set half [expr {($units + 1) / 2}]
        set left [concat [repeat $name $half] $left]
        lappend right {*}[repeat $name [expr {$units - $half}]]
    }
    set first [lindex $names 0]
    return [concat $left [repeat $first [dict get $sized $first units]] $right]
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

# A dummy inside a row takes the size of the unit before it.
proc ::adasize::layout::row_width {sized row} {
    set width 0.0
    set last [lindex $row 0]
    foreach name $row {
        if {$name ne "dummy"} {
            set last $name
        }
        set width [expr {$width + [unit_width [dict get $sized $last]]}]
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
            if {$name eq "dummy"} {
                continue
            }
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

# The column holds every group placed there, from the bottom. A group
# placed at the top spans the column, the channel and the passives from
# above them; one placed either way goes where the estimate is smaller.

proc ::adasize::layout::passive_width {plan} {
    variable side_extra
    variable plate_extra
    variable trunk_pitch
    set sized [dict get $plan sized]
    set channel [expr {[llength [dict get $plan trunks]] * $trunk_pitch}]
    set width $channel
    set compensation [dict get $plan compensation]
    if {$compensation ne {}} {
        set width [expr {$channel + $side_extra + [dict get $sized [lindex $compensation 1] w]}]
    }
    foreach plate [dict get $plan plates] {
        set width [expr {max($width, $channel + $plate_extra + [dict get $sized [lindex $plate 0] w])}]
    }
    return $width
}

proc ::adasize::layout::passive_height {plan} {
    set sized [dict get $plan sized]
    set height 0.0
    set compensation [dict get $plan compensation]
    if {$compensation ne {}} {
        lassign $compensation resistor capacitor
        set height [expr {max([dict get $sized $capacitor l] + 3.0, [dict get $sized $resistor l] + 5.0)}]
    }
    return $height
}

proc ::adasize::layout::full_width {plan width} {
    variable ring_extra
    return [expr {$width + $ring_extra + [passive_width $plan]}]
}

proc ::adasize::layout::sequence {sized entry} {
    set names [lrange $entry 1 end]
    switch -- [lindex $entry 0] {
        nest       -
        centre     {return [nest $sized $names]}
        interleave {return [interleave $sized $names]}
        list       {return $names}
        abba       {return [abba [lindex $names 0] [lindex $names 1] [dict get $sized [lindex $names 0] units]]}
        repeat     {return [repeat [lindex $names 0] [dict get $sized [lindex $names 0] units]]}
    }
    return -code error "adasize: sequence '$entry' cannot be wrapped"
}

# places: group name to column or top
proc ::adasize::layout::arrange {plan width places} {
    variable ring_extra
    set sized [dict get $plan sized]
    set groups [dict create]
    dict for {name entry} [dict get $plan groups] {
        if {[dict get $places $name] eq "top"} {
            set span [expr {[full_width $plan $width] - $ring_extra}]
        } else {
            set span $width
        }
        set rows {}
        set kinds {}
        foreach sequence [lindex $entry 3] {
            switch -- [lindex $sequence 0] {
                centroid {
                    lassign [lrange $sequence 1 2] a b
                    set more [centroid_rows $a $b [dict get $sized $a units]]
                    lappend kinds lower upper
                }
                abba {
                    # one row whatever its width, so that the pair stays a
                    # common centroid
                    set more [list [sequence $sized $sequence]]
                    lappend kinds plain
                }
                centre {
                    set more [nest_rows $sized [lrange $sequence 1 end] $span]
                    lappend kinds {*}[lrepeat [llength $more] plain]
                }
                default {
                    set more [wrap $sized [sequence $sized $sequence] $span]
                    lappend kinds {*}[lrepeat [llength $more] plain]
                }
            }
            lappend rows {*}$more
        }
        if {"packed" in [lindex $entry 4]} {
            set rows [pack $sized $rows $kinds $span]
        }
        dict set groups $name $rows
    }
    return $groups
}

# A packed group puts each short sequence into the first row that has room
# for it, after a dummy. Common-centroid rows take sequences too, on their
# right, so the quad stays at the left end of the pair's two rows.
proc ::adasize::layout::pack {sized rows kinds width} {
    set packed {}
    foreach row $rows kind $kinds {
        set placed 0
        if {$kind eq "plain"} {
            for {set i 0} {$i < [llength $packed]} {incr i} {
                set joined [concat [lindex $packed $i] dummy $row]
                if {[row_width $sized $joined] <= $width} {
                    lset packed $i $joined
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            lappend packed $row
        }
    }
    return $packed
}

# A nest too long for one row keeps its first device in the middle of the
# middle row.
proc ::adasize::layout::nest_rows {sized names width} {
    set sequence [nest $sized $names]
    set rows [wrap $sized $sequence $width]
    set count [llength $rows]
    if {$count < 2} {
        return $rows
    }
    set first [lindex $names 0]
    set centre [dict get $sized $first units]
    set others [lsearch -all -inline -not -exact $sequence $first]
    set middle [expr {$count / 2}]
    set result {}
    set start 0
    for {set i 0} {$i < $count} {incr i} {
        set size [llength [lindex $rows $i]]
        if {$i == $middle} {
            set take [expr {$size - $centre}]
            set part [lrange $others $start [expr {$start + $take - 1}]]
            set half [expr {$take / 2}]
            lappend result [concat [lrange $part 0 [expr {$half - 1}]] \
                [repeat $first $centre] [lrange $part $half end]]
        } else {
            set take $size
            lappend result [lrange $others $start [expr {$start + $take - 1}]]
        }
        incr start $take
    }
    return $result
}

proc ::adasize::layout::widest {sized rows} {
    set widest 0.0
    foreach row $rows {
        set widest [expr {max($widest, [row_width $sized $row])}]
    }
    return $widest
}

proc ::adasize::layout::estimate {plan width places groups} {
    variable group_extra
    variable ring_extra
    set sized [dict get $plan sized]
    set column 0.0
    set upper 0.0
    set across [full_width $plan $width]
    dict for {name rows} $groups {
        set height [expr {[group_height $sized $rows] + $group_extra}]
        if {[dict get $places $name] eq "top"} {
            set upper [expr {$upper + $height}]
            set across [expr {max($across, [widest $sized $rows] + $ring_extra)}]
        } else {
            set column [expr {$column + $height}]
        }
    }
    set lower [expr {max($column, [passive_height $plan])}]
    return [expr {$across * ($lower + $upper)}]
}

# Every way of placing the groups marked either, and for each the column
# width of least estimated area. Returns the places, the rows and the width.
proc ::adasize::layout::choose {plan} {
    set sized [dict get $plan sized]
    set fixed [dict create]
    set free {}
    set least 0.0
    set most 0.0
    set narrow [dict create]
    set narrow_all [dict create]
    dict for {name entry} [dict get $plan groups] {
        set place [lindex $entry 2]
        if {$place ni {column top either}} {
            return -code error "adasize: group $name is placed '$place', not column, top or either"
        }
        if {$place eq "either"} {
            lappend free $name
        } else {
            dict set fixed $name $place
        }
        foreach sequence [lindex $entry 3] {
            if {[lindex $sequence 0] eq "centroid"} {
                lassign [lrange $sequence 1 2] a b
                set rows [centroid_rows $a $b [dict get $sized $a units]]
                set widths [list [row_width $sized [lindex $rows 0]]]
            } else {
                set names [sequence $sized $sequence]
                set widths [lmap unit [lsort -unique $names] {row_width $sized [list $unit]}]
                set most [expr {$most + [row_width $sized $names]}]
            }
            if {$place ne "top"} {
                dict lappend narrow $name {*}$widths
            }
            dict lappend narrow_all $name {*}$widths
        }
    }
    foreach name [dict keys $fixed] {
        if {[dict get $fixed $name] eq "column" && [dict exists $narrow $name]} {
            set least [expr {max($least, [tcl::mathfunc::max {*}[dict get $narrow $name]])}]
        }
    }
    set most [expr {$least + $most}]

    set best {}
    set best_area 0.0
    set count [llength $free]
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set places $fixed
        set narrowest $least
        for {set i 0} {$i < $count} {incr i} {
            set name [lindex $free $i]
            if {$mask & (1 << $i)} {
                dict set places $name column
                set narrowest [expr {max($narrowest, [tcl::mathfunc::max {*}[dict get $narrow_all $name]])}]
            } else {
                dict set places $name top
            }
        }
        for {set step 0} {$narrowest + 0.5 * $step <= $most} {incr step} {
            set width [expr {$narrowest + 0.5 * $step}]
            set groups [arrange $plan $width $places]
            set area [estimate $plan $width $places $groups]
            if {$best eq {} || $area < $best_area - 1e-9} {
                set best [list $places $groups $width]
                set best_area $area
            }
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

# A floorplan {width places} given keeps the column width and the place of
# every group, so that a change of size does not move whole groups.
proc ::adasize::layout::render {sizes {cell ""} {floorplan {}}} {
    set plan [checked $sizes $cell]
    set cell [dict get $plan cell]
    set sized [dict get $plan sized]
    if {$floorplan eq {}} {
        lassign [choose $plan] places groups width
    } else {
        lassign [kept $plan $floorplan] places groups width
    }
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
        "layout::begin $cell [list [dict get $plan nets]]" \
        "layout::floorplan [expr {double($width)}] [list $places]" ""

    lappend lines $thin "# Transistors (w per finger and l in um)" $thin ""
    dict for {name entry} [dict get $plan mos] {
        set size [dict get $sized $name]
        lappend lines [format "layout::mos %-3s %-24s %7s %7s %3d %3d {%s}" $name \
            [dict get $size model] [dict get $size w] [dict get $size l] \
            [dict get $size nf] [dict get $size units] [dict get $size nets]]
    }

    lappend lines "" $thin "# Column groups from the bottom, rows from the bottom" $thin
    dict for {name entry} [dict get $plan groups] {
        if {[dict get $places $name] eq "column"} {
            lassign $entry tap rail
            if {"right" in [lindex $entry 4]} {
                lappend lines "" {*}[group_lines $groups $name $tap $rail "column right"]
            } else {
                lappend lines "" {*}[group_lines $groups $name $tap $rail]
            }
        }
    }

    set compensation [dict get $plan compensation]
    if {$compensation ne {}} {
        lassign $compensation rname cname
        set resistor [dict get $sized $rname]
        set capacitor [dict get $sized $cname]
        lassign [dict get $resistor nets] rfrom rto
        lappend lines "" $thin "# Channel and compensation" $thin "" \
            "layout::channel [list [dict get $plan trunks]]" \
            "layout::compensation \\" \
            "    {model [dict get $resistor model] l [dict get $resistor l]} \\" \
            "    {model [dict get $capacitor model] w [dict get $capacitor w] l [dict get $capacitor l]} \\" \
            "    $rfrom $rto"
    } else {
        lappend lines "" $thin "# Channel" $thin "" \
            "layout::channel [list [dict get $plan trunks]]"
    }
    foreach plate [dict get $plan plates] {
        lassign $plate name near
        set capacitor [dict get $sized $name]
        lassign [dict get $capacitor nets] top bottom
        lappend lines "layout::plate X$name \\" \
            "    {model [dict get $capacitor model] w [dict get $capacitor w] l [dict get $capacitor l]} \\" \
            "    $top $bottom $near"
    }

    set top_groups [lmap name [dict keys $places] {
        expr {[dict get $places $name] eq "top" ? $name : [continue]}
    }]
    if {$top_groups ne {}} {
        lappend lines "" $thin "# Top group across the cell" $thin
        foreach name $top_groups {
            lassign [dict get $plan groups $name] tap rail
            lappend lines "" {*}[group_lines $groups $name $tap $rail top]
        }
    }

    lappend lines "" $thin "# Wells, rings, wiring and ports" $thin "" "layout::wells"
    foreach name [dict keys [dict get $plan groups]] {
        lappend lines "layout::guard $name"
    }
    lappend lines "layout::draw_buses" "layout::draw_trunks" "layout::ports \{"
    foreach port [dict get $plan ports] {
        lappend lines [format "    {%-5s %-6s %s}" {*}$port]
    }
    lappend lines "\}" "layout::check_units" ""
    return [join $lines \n]
}

# The rows of a floorplan kept from an earlier drawing
proc ::adasize::layout::kept {plan floorplan} {
    if {[llength $floorplan] != 2} {
        return -code error "adasize: floorplan '$floorplan' is not a width and the places"
    }
    lassign $floorplan width places
    if {![string is double -strict $width] || $width <= 0} {
        return -code error "adasize: floorplan width '$width' is not a positive number"
    }
    if {[catch {dict size $places}]} {
        return -code error "adasize: floorplan places '$places' are not a dict"
    }
    set groups [dict keys [dict get $plan groups]]
    if {[lsort [dict keys $places]] ne [lsort $groups]} {
        return -code error "adasize: the floorplan places [lsort [dict keys $places]], but [dict get $plan cell] has groups [lsort $groups]"
    }
    dict for {name place} $places {
        set wanted [lindex [dict get $plan groups $name] 2]
        if {$place ni {column top} || ($wanted ne "either" && $wanted ne $place)} {
            return -code error "adasize: the floorplan places group $name at '$place', which its plan does not allow"
        }
    }
    return [list $places [arrange $plan $width $places] $width]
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

# Cells drawn for a block: the block, and each subcell that has a plan of
# its own, because its benches instantiate it alone.
proc ::adasize::layout::cells {sizes} {
    variable plans
    set cells [list [dict get $sizes cell]]
    if {[dict exists $sizes subcells]} {
        foreach subcell [dict keys [dict get $sizes subcells]] {
            if {[dict exists $plans $subcell]} {
                lappend cells $subcell
            }
        }
    }
    return $cells
}

proc ::adasize::layout::write {sizes out_tcl {cell ""} {floorplan {}}} {
    set text [render $sizes $cell $floorplan]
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
        "    layout::report [list [file join $run $block.areas]]" \
        "    layout::record [list [file join $run $block.shapes]]" \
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
    foreach {kind name} [list gds $block.gds lef $block.lef layout $block.areas] {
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
        set rails {}
        foreach port [dict get $plans $block ports] {
            if {[lindex $port 2] in {power ground}} {
                lappend rails [lindex $port 0]
            }
        }
        set record [::adasize::wiring::read_record [file join $run $block.shapes]]
        set target [file join $outdir layout $block.parasitics]
        ::adasize::util::write_atomic $target [::adasize::wiring::report $block $record $rails]
        lappend outputs parasitics $target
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

