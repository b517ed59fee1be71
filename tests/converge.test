# ============================================================================
# converge.test        parasitic loop of sizing and drawing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

# ============================================================================
# Stand-ins for the sizing and the drawing
# ============================================================================
# The sizing gives M6 a unit count from a table by round. The drawing gives
# net x 10 fF plus 1 fF a unit of M6, so a change of M6 changes the report
# (15 to 18 units is 25 to 28 fF, a change of 3/28), and records the
# floorplan it was given.

proc sizes_of {units} {
    dict create cell amp devices [dict create \
        M1 {model sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 units 2} \
        M6 [dict create model sky130_fd_pr__nfet_01v8 w 0.45 l 2 nf 1 units $units]] \
        subcells {mult {MK7 {model sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 units 1}}}
}

proc report_of {units} {
    dict create floorplan {width 20.0 places {pair column}} \
        junctions {M1 {ad 0.1 as 0.1 pd 1.0 ps 1.0}} units {M1 2} \
        ground [dict create x [expr {10.0 + $units}] y 3.0] \
        couple {{x y} 1.0}
}

proc size_step {counts round reports} {
    global seen_reports
    lappend seen_reports $round [dict size $reports]
    return [sizes_of [lindex $counts [expr {$round - 1}]]]
}

proc draw_step {round sizes floorplans} {
    global seen_floorplans
    lappend seen_floorplans $round $floorplans
    return [dict create amp [report_of [dict get $sizes devices M6 units]]]
}

proc loop {counts rounds} {
    global seen_reports seen_floorplans
    set seen_reports {}
    set seen_floorplans {}
    ::adasize::flow::iterate [list size_step $counts] draw_step $rounds
}

# ============================================================================
# Convergence
# ============================================================================

test converge-1.1 {sizes that do not change after round 1 converge in 2 rounds} -body {
    dict get [loop {15 15 15} 5] rounds
} -result 2

test converge-1.2 {round 1 sizes without a report and chooses the floorplan, later rounds keep it} -body {
    loop {15 18 18} 5
    global seen_reports seen_floorplans
    list $seen_reports $seen_floorplans
} -result {{1 0 2 1 3 1} {1 {} 2 {amp {20.0 {pair column}}} 3 {amp {20.0 {pair column}}}}}

test converge-1.3 {the history names the device and net that changed} -body {
    set result [loop {15 18 18} 5]
    lmap entry [dict get $result history] {
        lassign [dict get $entry greatest] name ratio
        list [dict get $entry devices] [dict get $entry nets] $name [expr {$ratio eq "" ? "" : [format %.4f $ratio]}]
    }
} -result {{{} {} {} {}} {M6 amp/x amp/x 0.1071} {{} {} {} {}}}

test converge-1.4 {a loop that settles in its last allowed round converges} -body {
    dict get [loop {10 12 14 14} 4] rounds
} -result 4

test converge-1.5 {a loop that would settle one round past its limit fails} -body {
    loop {10 12 14 14} 3
} -returnCodes error -result {adasize: the parasitic loop did not converge in 3 rounds: between the layouts of rounds 2 and 3, devices {M6} and nets {amp/x} still change (greatest amp/x by 8.3 %)}

test converge-1.6 {two layouts that alternate fail at the limit, naming what changes} -body {
    loop {15 18 15 18 15 18} 6
} -returnCodes error -match glob -result {adasize: the parasitic loop did not converge in 6 rounds: between the layouts of rounds 5 and 6, devices {M6} and nets {amp/x} still change*}

test converge-1.7 {fewer than 2 rounds are refused} -body {
    loop {15 15} 1
} -returnCodes error -result {adasize: the parasitic loop needs at least 2 rounds, not '1'}

test converge-1.8 {a garbled round limit is refused} -body {
    loop {15 15} two
} -returnCodes error -result {adasize: the parasitic loop needs at least 2 rounds, not 'two'}

test converge-1.9 {a cell drawn only in a later round fails} -body {
    ::adasize::flow::iterate [list size_step {15 15}] [list apply {{round sizes floorplans} {
        if {$round == 1} {return [dict create amp [report_of 15]]}
        return [dict create amp [report_of 15] mult [report_of 15]]
    }}] 3
} -returnCodes error -result {adasize: round 2 drew mult, which round 1 did not}

# ============================================================================
# Changed devices
# ============================================================================

test converge-2.1 {a device whose units differ is named, in either order} -body {
    list [::adasize::flow::changed_devices [sizes_of 15] [sizes_of 18]] \
        [::adasize::flow::changed_devices [sizes_of 18] [sizes_of 15]]
} -result {M6 M6}

test converge-2.2 {the same sizes written in another key order are unchanged} -body {
    set other [sizes_of 15]
    dict set other devices M6 {units 15 nf 1 l 2 w 0.45 model sky130_fd_pr__nfet_01v8}
    ::adasize::flow::changed_devices [sizes_of 15] $other
} -result {}

test converge-2.3 {a subcell device that appears or goes is named} -body {
    set other [sizes_of 15]
    dict set other subcells mult MK8 {model sky130_fd_pr__nfet_01v8 w 1 l 2 nf 1 units 4}
    list [::adasize::flow::changed_devices [sizes_of 15] $other] \
        [::adasize::flow::changed_devices $other [sizes_of 15]]
} -result {MK8 MK8}

# ============================================================================
# Reports read for the sizing
# ============================================================================

set root [::adasize::util::root]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    adasize-converge-[pid]]
file mkdir $scratch

test converge-3.1 {the committed reports of the central block are read by default} -body {
    lsort [dict keys [::adasize::flow::reports cmult_ota ""]]
} -result {cap_multiplier cmult_ota}

test converge-3.2 {none, or a block sized on its schematic, reads no report} -body {
    list [dict size [::adasize::flow::reports cmult_ota none]] [dict size [::adasize::flow::reports miller_ota ""]]
} -result {0 0}

test converge-3.3 {a folder without the reports fails} -body {
    ::adasize::flow::reports cmult_ota $scratch
} -returnCodes error -match glob -result {adasize: parasitics report */cmult_ota.parasitics is missing}

test converge-3.4 {round 1 reads no report from the schematic and the committed ones from the drawing} -body {
    list [::adasize::flow::round_reports build 1 schematic] [::adasize::flow::round_reports build 1 drawing] \
        [::adasize::flow::round_reports build 3 schematic] [::adasize::flow::round_reports build 3 drawing]
} -result {none {} build/converge/round_2 build/converge/round_2}

test converge-3.5 {a loop from anywhere else fails before it sizes} -body {
    ::adasize::flow::converge [file join $root specs cmult_ota.tcl] $scratch 3 layout
} -returnCodes error -result {adasize: the parasitic loop starts from the schematic or the drawing, not 'layout'}

file delete -force $scratch
cleanupTests
