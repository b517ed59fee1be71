# ============================================================================
# layout.test          layout script writer and Magic build
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root      [::adasize::util::root]
set scratch   [file join $root build run test layout]
set firstcut  [file join $root tests cases miller_ota_firstcut.dict]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc firstcut {} {
    global firstcut
    return [read_file $firstcut]
}

# first-cut sizes with one field of one device replaced
proc altered {name key value} {
    set sizes [firstcut]
    dict set sizes devices $name $key $value
    return $sizes
}

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

test layout-1.1 {the same sizes give the same bytes} -body {
    set one [::adasize::layout::write [firstcut] [file join $scratch one.tcl]]
    set two [::adasize::layout::write [firstcut] [file join $scratch two.tcl]]
    expr {[read_file $one] eq [read_file $two]}
} -result 1

test layout-1.2 {the banner names the sizes and forbids edits} -body {
    set text [read_file [file join $scratch one.tcl]]
    list [string match "*Written by adasize from the sizes for specs/miller_ota.tcl.*" $text] \
         [string match "*Do not edit*" $text]
} -result {1 1}

test layout-1.3 {every unit of every device is placed in a row} -body {
    set text [read_file [file join $scratch one.tcl]]
    set counts {}
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8} {
        set rows [regexp -all -inline "\\m$name\\M" [join [regexp -all -inline {\{dummy [^\}]*\}} $text]]]
        lappend counts $name [llength $rows]
    }
    set counts
} -result {M1 4 M2 4 M3 2 M4 2 M5 13 M6 10 M7 3 M8 1}

test layout-1.4 {the smallest drawable sizes are accepted} -body {
    set sizes [altered M1 w 0.42]
    dict set sizes devices M1 l 0.15
    ::adasize::layout::write $sizes [file join $scratch least.tcl]
    file exists [file join $scratch least.tcl]
} -result 1

# ----------------------------------------------------------------------------
# Bad sizes
# ----------------------------------------------------------------------------

test layout-2.1 {a missing device fails naming it} -body {
    set sizes [firstcut]
    dict unset sizes devices M5
    ::adasize::layout::write $sizes [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M5 of miller_ota has no size}

test layout-2.2 {a garbled width fails naming the device} -body {
    ::adasize::layout::write [altered M3 w 1.5x] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M3 has w '1.5x', not a number}

test layout-2.3 {a width just under 0.42 um fails} -body {
    ::adasize::layout::write [altered M1 w 0.415] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M1 has w = 0.415 um, under the drawable minimum of 0.42 um}

test layout-2.4 {a length just under 0.15 um fails} -body {
    ::adasize::layout::write [altered M6 l 0.145] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M6 has l = 0.145 um, under the drawable minimum of 0.15 um}

test layout-2.5 {a width off the 5 nm grid fails} -body {
    ::adasize::layout::write [altered M2 w 2.002] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M2 has w = 2.002 um, off the 5 nm grid}

test layout-2.6 {a finger count of zero fails} -body {
    ::adasize::layout::write [altered M4 nf 0] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M4 has nf '0', not a whole number of one or more}

test layout-2.7 {a garbled unit count fails} -body {
    ::adasize::layout::write [altered M7 units three] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M7 has units 'three', not a whole number of one or more}

test layout-2.8 {a device of the wrong type fails} -body {
    ::adasize::layout::write [altered M5 model sky130_fd_pr__nfet_01v8] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device M5 has model 'sky130_fd_pr__nfet_01v8', not sky130_fd_pr__pfet_01v8}

test layout-2.9 {a capacitor side just over 40 um fails} -body {
    ::adasize::layout::write [altered CC w 40.005] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: device CC has w = 40.005 um, over the drawable maximum of 40 um}

test layout-2.10 {a pair of unequal halves fails} -body {
    ::adasize::layout::write [altered M2 units 5] [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: M1 has 4 units and M2 5*}

test layout-2.11 {a failed write keeps the script already there} -body {
    set path [file join $scratch kept.tcl]
    ::adasize::layout::write [firstcut] $path
    set before [read_file $path]
    catch {::adasize::layout::write [altered M1 l 0.1] $path}
    expr {[read_file $path] eq $before}
} -result 1

# ----------------------------------------------------------------------------
# Central block and its multiplier
# ----------------------------------------------------------------------------

set central [file join $root tests cases cmult_ota_sizes.dict]

proc central {} {
    global central
    return [read_file $central]
}

# units of each device in the rows of a written script
proc placed_units {text} {
    set counts [dict create]
    foreach row [regexp -all -inline {\{dummy [^\}]*\}} $text] {
        foreach token [string trim $row "{}"] {
            if {$token ne "dummy"} {
                dict incr counts $token
            }
        }
    }
    return $counts
}

proc unit_counts {devices} {
    set counts [dict create]
    dict for {name size} $devices {
        if {[dict exists $size nf]} {
            dict set counts $name [dict get $size units]
        }
    }
    return $counts
}

test layout-4.1 {the central block draws itself and its multiplier} -body {
    ::adasize::layout::cells [central]
} -result {cmult_ota cap_multiplier}

test layout-4.2 {every unit of the central block is placed once, the multiplier's too} -body {
    set sizes [central]
    set path [::adasize::layout::write $sizes [file join $scratch cmult_ota.tcl]]
    set expected [unit_counts [dict merge [dict get $sizes subcells cap_multiplier] [dict get $sizes devices]]]
    set placed [placed_units [read_file $path]]
    list [dict size $expected] [expr {[lsort -stride 2 $placed] eq [lsort -stride 2 $expected]}]
} -result {46 1}

test layout-4.3 {the multiplier cell is drawn from the subcell sizes alone} -body {
    set sizes [central]
    set path [::adasize::layout::write $sizes [file join $scratch cap_multiplier.tcl] cap_multiplier]
    set text [read_file $path]
    set expected [unit_counts [dict get $sizes subcells cap_multiplier]]
    list [expr {[lsort -stride 2 [placed_units $text]] eq [lsort -stride 2 $expected]}] \
        [string match "*layout::begin cap_multiplier*" $text] [string match "*layout::compensation*" $text]
} -result {1 1 0}

test layout-4.4 {the multiplier pair is a common centroid, each sense device beside its replica} -body {
    set text [read_file [file join $scratch cmult_ota.tcl]]
    list [regexp {MK2 MK1 MK1 MK2} $text] [regexp {MK6R MK6 MK6R} $text] \
        [regexp {MK7R MK7 MK7R} $text] [regexp {MK9 MK9R} $text]
} -result {1 1 1 1}

test layout-4.5 {a multiplier pair of unequal halves fails} -body {
    set sizes [central]
    dict set sizes subcells cap_multiplier MK2 units 3
    ::adasize::layout::write $sizes [file join $scratch bad.tcl]
} -returnCodes error -match glob -result {adasize: MK1 has 2 units and MK2 3, but the common-centroid pair needs equal counts}

test layout-4.6 {a missing multiplier device fails naming it} -body {
    set sizes [central]
    dict unset sizes subcells cap_multiplier MK9R
    ::adasize::layout::write $sizes [file join $scratch bad.tcl] cap_multiplier
} -returnCodes error -result {adasize: device MK9R of cap_multiplier has no size}

test layout-4.7 {a listed sequence of a device with more than one unit fails} -body {
    set sizes [central]
    dict set sizes subcells cap_multiplier MK9 units 2
    ::adasize::layout::write $sizes [file join $scratch bad.tcl] cap_multiplier
} -returnCodes error -result {adasize: MK9 has 2 units, but a listed sequence takes one}

# plan of cap_multiplier changed for one case, then restored
proc with_plan {key value script} {
    set saved $::adasize::layout::plans
    dict set ::adasize::layout::plans cap_multiplier {*}$key $value
    try {
        uplevel 1 $script
    } finally {
        set ::adasize::layout::plans $saved
    }
}

test layout-4.8 {a device drawn in two groups fails} -body {
    with_plan {groups kcopy} {ntap vdd column {{centre MK7 MK7R} {list MK9}}} {
        ::adasize::layout::write [central] [file join $scratch bad.tcl] cap_multiplier
    }
} -returnCodes error -result {adasize: device MK9 is drawn 2 times in the plan of cap_multiplier, not once}

test layout-4.9 {a sequence of unknown style fails} -body {
    with_plan {groups kcopy} {ntap vdd column {{spiral MK7 MK7R} {list MK10 MK10R MK18R MK18}}} {
        ::adasize::layout::write [central] [file join $scratch bad.tcl] cap_multiplier
    }
} -returnCodes error -result {adasize: group kcopy of cap_multiplier has a sequence of unknown style 'spiral'}

test layout-4.10 {a net left out of the channel fails} -body {
    set trunks [dict get $::adasize::layout::plans cap_multiplier trunks]
    with_plan trunks [lsearch -all -inline -not -exact $trunks a] {
        ::adasize::layout::write [central] [file join $scratch bad.tcl] cap_multiplier
    }
} -returnCodes error -match glob -result {adasize: net a of * has no place in the plan of cap_multiplier}

test layout-4.11 {a row aligned right outside the column fails in the drawing} -body {
    set script [file join $scratch right layout cap_multiplier.tcl]
    file mkdir [file dirname $script]
    set text [read_file [::adasize::layout::write [central] [file join $scratch capm.tcl] cap_multiplier]]
    regsub {\} column right} $text "\} top right" text
    set channel [open $script w]
    puts $channel $text
    close $channel
    ::adasize::layout::build cap_multiplier [file join $scratch right]
} -returnCodes error -match glob -result {adasize: Magic failed on cap_multiplier: *only a column group may be aligned right*}

# ----------------------------------------------------------------------------
# Unit sequences
# ----------------------------------------------------------------------------

# equal units of 2.29 um in the estimate
proc units_of {args} {
    set sized [dict create]
    foreach {name count} $args {
        dict set sized $name [dict create kind nfet w 0.42 l 1.31 nf 1 units $count nets {d a g b s c}]
    }
    return $sized
}

test layout-5.1 {abba gives BAAB for two units of each} -body {
    ::adasize::layout::abba A B 2
} -result {B A A B}

test layout-5.5 {an abba pair stays in one row when the span is narrower} -body {
    set sized [units_of A 2 B 2]
    set plan [dict create sized $sized trunks {} compensation {} plates {} \
        groups {pair {ptap vss column {{abba A B}}}}]
    dict get [::adasize::layout::arrange $plan 5.0 {pair column}] pair
} -result {{B A A B}}

test layout-5.2 {a wrapped centre sequence keeps its first device in the middle row} -body {
    set sized [units_of C 1 R 8]
    ::adasize::layout::nest_rows $sized {C R} 14.0
} -result {{R R R} {R C R} {R R R}}

test layout-5.3 {a packed row goes into the first row with room, after a dummy} -body {
    set sized [units_of A 3 B 4 C 1]
    ::adasize::layout::pack $sized {{A A A} {B B B B} {C}} {plain plain plain} 17.0
} -result {{A A A dummy C} {B B B B}}

test layout-5.4 {the two rows of a common-centroid pair are never joined} -body {
    set sized [units_of A 1 B 1]
    ::adasize::layout::pack $sized {{B A} {A B}} {lower upper} 40.0
} -result {{B A} {A B}}

# ----------------------------------------------------------------------------
# Build (one Magic run)
# ----------------------------------------------------------------------------

test layout-3.1 {the build writes the GDS and a LEF with the six pins} -body {
    set out [file join $scratch build]
    ::adasize::layout::write [firstcut] [file join $out layout miller_ota.tcl]
    set built [::adasize::layout::build miller_ota $out]
    set pins [regexp -all -inline -line {^  PIN \S+$} [read_file [dict get $built lef]]]
    list [file size [dict get $built gds]] [lsort [lmap pin $pins {lindex $pin 1}]]
} -match glob -result {[1-9]* {ibias vdd vinn vinp vout vss}}

test layout-3.5 {the area report gives the C_c plate as w times l of the sizes} -body {
    set report [::adasize::areas::read [file join $scratch build layout miller_ota.areas]]
    set parts [::adasize::areas::parts $report {}]
    list [format %.2f [dict get $parts cm_plate]] [format %.2f [expr {27.0 * 27.0}]] \
        [expr {[dict get $parts cm] > [dict get $parts cm_plate]}] \
        [lsort [lmap group [dict get $report groups] {dict get $group name}]]
} -result {729.00 729.00 1 {bias load pair}}

test layout-3.2 {a Magic error in the script fails the build} -body {
    set out [file join $scratch broken]
    file mkdir [file join $out layout]
    set channel [open [file join $out layout miller_ota.tcl] w]
    puts $channel "layout::nosuch"
    close $channel
    ::adasize::layout::build miller_ota $out
} -returnCodes error -match glob -result {adasize: Magic failed on miller_ota: *nosuch*}

test layout-3.3 {a build without PDK_ROOT fails before Magic starts} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::adasize::layout::build miller_ota [file join $scratch nokit]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {adasize: PDK_ROOT is not set}

test layout-3.4 {a build without its script fails} -body {
    ::adasize::layout::build miller_ota [file join $scratch empty]
} -returnCodes error -match glob -result {adasize: layout script */empty/layout/miller_ota.tcl is missing}

# ----------------------------------------------------------------------------
# Floorplan kept from an earlier drawing
# ----------------------------------------------------------------------------

proc floorplan_of {text} {
    regexp -line {^layout::floorplan .*$} $text line
    return [lrange $line 1 2]
}

test layout-9.1 {the chosen floorplan is written into the script, and keeping it draws the same script} -body {
    set sizes [central]
    set chosen [::adasize::layout::render $sizes cmult_ota]
    set kept [::adasize::layout::render $sizes cmult_ota [floorplan_of $chosen]]
    list [llength [lindex [floorplan_of $chosen] 1]] [expr {$chosen eq $kept}]
} -result {14 1}

test layout-9.2 {a kept floorplan holds its width when a device grows} -body {
    set sizes [central]
    set floorplan [floorplan_of [::adasize::layout::render $sizes cmult_ota]]
    dict set sizes devices M6 units 28
    set text [::adasize::layout::render $sizes cmult_ota $floorplan]
    expr {[floorplan_of $text] eq $floorplan}
} -result 1

test layout-9.3 {a floorplan that misses a group fails} -body {
    set floorplan [floorplan_of [::adasize::layout::render [central] cmult_ota]]
    lset floorplan 1 [dict remove [lindex $floorplan 1] kbias]
    ::adasize::layout::render [central] cmult_ota $floorplan
} -returnCodes error -match glob -result {adasize: the floorplan places *, but cmult_ota has groups *}

test layout-9.4 {a floorplan that puts a column group on top fails} -body {
    set floorplan [floorplan_of [::adasize::layout::render [central] cmult_ota]]
    lset floorplan 1 [dict replace [lindex $floorplan 1] bias top]
    ::adasize::layout::render [central] cmult_ota $floorplan
} -returnCodes error -result {adasize: the floorplan places group bias at 'top', which its plan does not allow}

test layout-9.5 {a garbled floorplan fails} -body {
    list [catch {::adasize::layout::render [central] cmult_ota {wide {bias column}}} one] $one \
        [catch {::adasize::layout::render [central] cmult_ota {55.88}} two] $two
} -result {1 {adasize: floorplan width 'wide' is not a positive number} 1 {adasize: floorplan '55.88' is not a width and the places}}

file delete -force $scratch
cleanupTests
