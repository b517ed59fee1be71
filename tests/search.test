# ============================================================================
# search.test          settling search of the central block
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set folder [file join $root build run tests search.[pid]]
file mkdir $folder

# ----------------------------------------------------------------------------
# Points of the grid
# ----------------------------------------------------------------------------

test search-1.1 {two knobs of two values give four points, the first knob slowest} -body {
    ::adasize::search::points {tune_units {4 2} cm_side {24.5 23.0}} 32
} -result {{tune_units 4 cm_side 24.5} {tune_units 4 cm_side 23.0} {tune_units 2 cm_side 24.5} {tune_units 2 cm_side 23.0}}

test search-1.2 {a grid of exactly its limit passes and one point more fails} -body {
    list [llength [::adasize::search::points {sink_units {15 16 17 18}} 4]] \
         [catch {::adasize::search::points {sink_units {15 16 17 18 19}} 4} two] $two
} -result {4 1 {adasize: the search grid has 5 points, more than its limit of 4}}

test search-1.3 {a knob with no value fails} -body {
    ::adasize::search::points {scale {1 2} tail_units {}} 32
} -returnCodes error -result {adasize: knob tail_units of the search grid has no value}

test search-1.4 {a value that is not a number fails} -body {
    ::adasize::search::points {scale {1 two} tail_units {3 4}} 32
} -returnCodes error -result {adasize: knob scale of the search grid has the value 'two', not a number}

test search-1.5 {a grid that is not a dict of knobs fails} -body {
    list [catch {::adasize::search::points {scale {1 2} tail_units} 32} one] $one \
         [catch {::adasize::search::points {} 32} two] $two
} -result {1 {adasize: the search grid is not a dict of knobs: scale {1 2} tail_units} 1 {adasize: the search grid is not a dict of knobs: }}

# ----------------------------------------------------------------------------
# Verdict of a point
# ----------------------------------------------------------------------------

set searchLimits {supply max 15e-6 k_min min 105 pm min 56.5 settle_rise max 5e-6}

proc figures {args} {
    set figures {
        supply      {14.2e-6 ff_125}
        k_min       {110 ss_m40}
        pm          {60.0 ff_125}
        settle_rise {4.2e-6 ss_125}
    }
    dict merge $figures $args
}

test search-2.1 {a min row just under its limit fails and one at it passes} -body {
    list [::adasize::search::verdict [figures k_min {104.999 ss_m40}] $searchLimits] \
         [::adasize::search::verdict [figures k_min {105 ss_m40}] $searchLimits]
} -result {{{k_min 104.999 105}} {}}

test search-2.2 {a max row just over its limit fails and one at it passes} -body {
    list [::adasize::search::verdict [figures supply {15.0001e-6 ff_125}] $searchLimits] \
         [::adasize::search::verdict [figures supply {15e-6 ff_125}] $searchLimits]
} -result {{{supply 15.0001e-6 15e-6}} {}}

test search-2.3 {figures missing after a failing row are accepted} -body {
    ::adasize::search::verdict {supply {14.2e-6 ff_125} k_min {98 ss_m40}} $searchLimits
} -result {{k_min 98 105}}

test search-2.4 {a figure missing with no failure before it fails} -body {
    ::adasize::search::verdict {supply {14.2e-6 ff_125} k_min {110 ss_m40}} $searchLimits
} -returnCodes error -result {adasize: the search point has no figure pm and no failure before it}

test search-2.5 {a garbled figure or sense fails} -body {
    list [catch {::adasize::search::verdict [figures k_min {high ss_m40}] $searchLimits} one] $one \
         [catch {::adasize::search::verdict [figures supply {}] $searchLimits} two] $two \
         [catch {::adasize::search::verdict [figures] {supply most 15e-6}} three] $three
} -result {1 {adasize: the search point's figure k_min is 'high', not a number} 1 {adasize: the search point's figure supply is '', not a number} 1 {adasize: limit supply has the sense 'most', not min, max or equal}}

test search-2.6 {a row held to one value fails on either side of it} -body {
    set limits {crossings equal 1}
    list [::adasize::search::verdict {crossings {0 tt_27}} $limits] \
         [::adasize::search::verdict {crossings {1 tt_27}} $limits] \
         [::adasize::search::verdict {crossings {2 ss_m40}} $limits]
} -result {{{crossings 0 1}} {} {{crossings 2 1}}}

# ----------------------------------------------------------------------------
# Settling of a point
# ----------------------------------------------------------------------------

test search-3.1 {the slower edge is taken, in either order} -body {
    list [::adasize::search::settling {settle_rise {4.2e-6 tt_27} settle_fall {4.8e-6 ss_125}}] \
         [::adasize::search::settling {settle_rise {4.8e-6 ss_125} settle_fall {4.2e-6 tt_27}}] \
         [::adasize::search::settling {settle_fall {4.2e-6 tt_27} settle_rise {4.8e-6 ss_125}}]
} -result {4.8e-6 4.8e-6 4.8e-6}

test search-3.2 {a point without either edge has no settling} -body {
    list [::adasize::search::settling {settle_rise {4.2e-6 tt_27}}] \
         [::adasize::search::settling {settle_fall {4.8e-6 ss_125}}] \
         [::adasize::search::settling {}]
} -result {{} {} {}}

# ----------------------------------------------------------------------------
# Choice of the point
# ----------------------------------------------------------------------------

# A result settling in rise and fall microseconds, failing the rows named
proc result {rise fall args} {
    set figures [dict create settle_rise [list ${rise}e-6 ss_125] settle_fall [list ${fall}e-6 ss_125]]
    set fails [lmap key $args {list $key 1 0}]
    return [list {tune_units 4} $figures $fails]
}

test search-4.1 {a point meeting every row beats a faster one that misses only settling} -body {
    list [::adasize::search::pick [list [result 3.9 4.1 settle_rise] [result 4.6 4.9]]] \
         [::adasize::search::pick [list [result 4.6 4.9] [result 3.9 4.1 settle_rise]]]
} -result {1 0}

test search-4.2 {among points meeting every row the fastest wins, in either order} -body {
    list [::adasize::search::pick [list [result 4.6 4.9] [result 4.2 4.3] [result 4.8 4.0]]] \
         [::adasize::search::pick [list [result 4.2 4.3] [result 4.8 4.0] [result 4.6 4.9]]]
} -result {1 0}

test search-4.3 {with no point meeting every row the fastest of the settling misses wins, in either order} -body {
    set slow [result 5.6 4.1 settle_rise]
    set fast [result 4.4 5.3 settle_fall]
    set short [list {tune_units 1} {supply {16e-6 ff_125}} {{supply 16e-6 15e-6}}]
    list [::adasize::search::pick [list $slow $fast $short]] \
         [::adasize::search::pick [list $short $fast $slow]]
} -result {1 1}

test search-4.4 {a point missing settling and another row is never picked} -body {
    set both [result 5.1 4.0 slew_rise settle_rise]
    set only [result 5.5 5.2 settle_rise settle_fall]
    list [::adasize::search::pick [list $both $only]] \
         [::adasize::search::pick [list $only $both]]
} -result {1 0}

test search-4.5 {no point missing only settling fails} -body {
    list [catch {::adasize::search::pick [list [result 4.2 4.3 pm] [result 5.1 4.0 slew_rise settle_rise]]} one] $one \
         [catch {::adasize::search::pick {}} two] $two
} -result {1 {adasize: no point of the settling search meets every row but settling} 1 {adasize: no point of the settling search meets every row but settling}}

test search-4.6 {a point that may be picked but has no settling figure fails} -body {
    list [catch {::adasize::search::pick [list [result 4.2 4.3 pm] {{tune_units 4} {} {}}]} one] $one \
         [catch {::adasize::search::pick [list {{tune_units 4} {settle_rise {5.2e-6 ss_125}} {{settle_rise 5.2e-6 5e-6}}}]} two] $two
} -result {1 {adasize: search point 1 has no settling figure} 1 {adasize: search point 0 has no settling figure}}

# ----------------------------------------------------------------------------
# Point file
# ----------------------------------------------------------------------------

# The key lines sit on lines 6 to 10, under the banner and a blank line
set pointLines {
    "tune_units   2"
    "tail_units   4"
    "sink_units   17"
    "cm_side      24.5"
    "sense_units  26"
}
set pointRule "# [string repeat = 76]"

proc pointFile {name lines} {
    global folder pointRule
    set path [file join $folder $name.point]
    set channel [open $path w]
    puts $channel [join [list $pointRule "# $name.point" $pointRule "# Written by adasize search." "" {*}$lines] \n]
    close $channel
    return $path
}

# The key lines with the line of key replaced, or dropped when line is empty
proc pointReplaced {key line} {
    global pointLines
    set lines {}
    foreach old $pointLines {
        if {[lindex $old 0] ne $key} {
            lappend lines $old
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# The error of reading lines, with the file's path written as FILE
proc pointError {name lines} {
    set path [pointFile $name $lines]
    if {![catch {::adasize::search::read_point $path} message]} {
        return "read as $message"
    }
    return [string map [list $path FILE] $message]
}

test search-5.1 {a well-formed point file reads as its dict} -body {
    ::adasize::search::read_point [pointFile good $pointLines]
} -result {tune_units 2 tail_units 4 sink_units 17 cm_side 24.5 sense_units 26}

test search-5.2 {a missing point file reads as empty} -body {
    ::adasize::search::read_point [file join $folder absent.point]
} -result {}

test search-5.3 {an unknown key, a key given twice or a missing key fails} -body {
    list [pointError unknown [list {*}$pointLines "drive_units  9"]] \
         [pointError twice [list {*}$pointLines "sink_units   18"]] \
         [pointError missing [pointReplaced cm_side ""]]
} -result {{adasize: FILE:11: unknown key drive_units} {adasize: FILE:11: sink_units given twice} {adasize: FILE has no cm_side}}

test search-5.4 {a value that is not a positive number fails} -body {
    list [pointError word [pointReplaced cm_side "cm_side      wide"]] \
         [pointError zero [pointReplaced sink_units "sink_units   0"]] \
         [pointError negative [pointReplaced cm_side "cm_side      -24.5"]]
} -result {{adasize: FILE:9: cm_side is 'wide', not a positive number} {adasize: FILE:8: sink_units is '0', not a positive number} {adasize: FILE:9: cm_side is '-24.5', not a positive number}}

test search-5.5 {a fractional count fails} -body {
    lmap {key value} {tune_units 2.5 tail_units 4.5 sink_units 17.5 sense_units 26.5} {
        pointError fraction [pointReplaced $key "$key $value"]
    }
} -result {{adasize: FILE: tune_units is 2.5, not a whole number} {adasize: FILE: tail_units is 4.5, not a whole number} {adasize: FILE: sink_units is 17.5, not a whole number} {adasize: FILE: sense_units is 26.5, not a whole number}}

test search-5.6 {a line of three words or of one fails} -body {
    list [pointError three [pointReplaced cm_side "cm_side 24.5 um"]] \
         [pointError one [pointReplaced cm_side "cm_side"]]
} -result {{adasize: FILE:9: expected a key and a value, found 'cm_side 24.5 um'} {adasize: FILE:9: expected a key and a value, found 'cm_side'}}

# A hand-edited file can hold a line that is not a Tcl list. read_point
# takes llength of the line unguarded, so the error is Tcl's own and does
# not name the file.
test search-5.7 {a line with an open brace fails naming the file} -body {
    pointError brace [pointReplaced cm_side "cm_side \{24.5"]
} -match glob -result {adasize: FILE:9: *}

# ngspice::figures refuses NaN and Inf as numbers, but read_point takes
# any value that string is double accepts, so both pass for cm_side.
test search-5.8 {a side of Inf or NaN fails} -body {
    list [pointError infinite [pointReplaced cm_side "cm_side      Inf"]] \
         [pointError nan [pointReplaced cm_side "cm_side      NaN"]]
} -result {{adasize: FILE:9: cm_side is 'Inf', not a positive number} {adasize: FILE:9: cm_side is 'NaN', not a positive number}}

test search-6.1 {the text of a point reads back as the same point} -body {
    set point {tune_units 2 tail_units 4 sink_units 17 cm_side 23.0 sense_units 26}
    set path [file join $folder written.point]
    set channel [open $path w]
    puts -nonewline $channel [::adasize::search::point_text cmult_ota specs/cmult_ota.tcl $point]
    close $channel
    set read [::adasize::search::read_point $path]
    list [expr {$read eq $point}] $read
} -result {1 {tune_units 2 tail_units 4 sink_units 17 cm_side 23.0 sense_units 26}}

test search-6.2 {the text of a point without a key fails} -body {
    ::adasize::search::point_text cmult_ota specs/cmult_ota.tcl {tune_units 2 tail_units 4 sink_units 17 cm_side 23.0}
} -returnCodes error -result {adasize: the chosen point has no sense_units}

file delete -force $folder
cleanupTests
