# ============================================================================
# areas.test           compensation areas from the layout reports
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root    [::adasize::util::root]
set scratch [file join $root build run test areas]
file delete -force $scratch
file mkdir [file join $scratch layout]

proc report {name lines} {
    global scratch
    set path [file join $scratch layout $name.areas]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A reference with a 20 um plate and a central block with a 10 um plate, a
# 2 um plate and one multiplier group of 10 by 5 um
set reference {
    {cell 0 0 50 40}
    {group bias 0 0 30 10 {M6 20 M7 6 M8 2}}
    {passive XCC capacitor 30 0 52 21 31 0.5 51 20.5}
    {passive XRZ resistor 52 0 52.5 6 52 0 52.5 6}
}
set central {
    {cell 0 0 60 50}
    {group bias 0 0 30 10 {M6 20 M7 6 M8 2 MS 2}}
    {group ksense 0 10 10 15 {MK1 4 MK2 4 MK6 1 MK6R 8}}
    {passive XCC capacitor 30 0 41 11 30.5 0.5 40.5 10.5}
    {passive XRZ resistor 42 0 42.5 6 42 0 42.5 6}
    {passive XCP capacitor 30 12 33 15 30.5 12.5 32.5 14.5}
}
set inner {MK1 MK2 MK6 MK6R MK7}

test areas-1.1 {the parts of the reference add up to its network} -body {
    set parts [::adasize::areas::parts [::adasize::areas::read [report reference $reference]] {}]
    lmap key {cm_plate cm rz cp multiplier network cell} {format %.2f [dict get $parts $key]}
} -result {400.00 462.00 3.00 0.00 0.00 465.00 2000.00}

test areas-1.2 {the central block counts C_p and the multiplier groups} -body {
    set parts [::adasize::areas::parts [::adasize::areas::read [report central $central]] $inner]
    lmap key {cm_plate cm rz cp_plate cp multiplier network} {format %.2f [dict get $parts $key]}
} -result {100.00 121.00 3.00 4.00 9.00 50.00 183.00}

test areas-1.3 {the larger capacitor is C_m whichever comes first} -body {
    set swapped [list [lindex $central 0] [lindex $central 1] [lindex $central 2] \
        [lindex $central 5] [lindex $central 4] [lindex $central 3]]
    set parts [::adasize::areas::parts [::adasize::areas::read [report swapped $swapped]] $inner]
    list [format %.2f [dict get $parts cm_plate]] [format %.2f [dict get $parts cp_plate]]
} -result {100.00 4.00}

test areas-1.4 {a group shared with other devices gives the multiplier its share by unit area} -body {
    set mixed [lreplace $central 1 1 {group pair 0 0 30 10 {M1 12 M2 12 MK14 6}}]
    set parts [::adasize::areas::parts [::adasize::areas::read [report mixed $mixed]] [concat $inner MK14]]
    format %.2f [dict get $parts multiplier]
} -result 110.00

test areas-1.5 {a group line without unit areas fails} -body {
    ::adasize::areas::read [report bare [lreplace $central 2 2 {group ksense 0 10 10 15 {MK1 MK2}}]]
} -returnCodes error -match glob -result {adasize: *bare.areas: garbled line 'group ksense 0 10 10 15 {MK1 MK2}'}

test areas-2.1 {a missing report fails} -body {
    ::adasize::areas::read [file join $scratch layout nosuch.areas]
} -returnCodes error -match glob -result {adasize: area report */nosuch.areas is missing}

test areas-2.2 {a garbled number fails naming the line} -body {
    ::adasize::areas::read [report garbled [lreplace $reference 0 0 {cell 0 0 5O 40}]]
} -returnCodes error -match glob -result {adasize: *garbled.areas: garbled line 'cell 0 0 5O 40'}

test areas-2.3 {a cut line fails} -body {
    ::adasize::areas::read [report cut [lreplace $reference 2 2 {passive XCC capacitor 30 0 52 21 31}]]
} -returnCodes error -match glob -result {adasize: *cut.areas: garbled line 'passive XCC capacitor 30 0 52 21 31'}

test areas-2.4 {a report without its cell line fails} -body {
    ::adasize::areas::read [report headless [lrange $reference 1 end]]
} -returnCodes error -match glob -result {adasize: *headless.areas has no cell line}

test areas-2.5 {a report without a resistor fails} -body {
    ::adasize::areas::parts [::adasize::areas::read [report noresistor [lrange $reference 0 2]]] {}
} -returnCodes error -result {adasize: the area report needs one resistor and at least one capacitor}

test areas-3.1 {the table puts both blocks side by side} -body {
    report miller_ota $reference
    report cmult_ota $central
    set lines [split [::adasize::areas::table $scratch] \n]
    list [lindex $lines 0] [lindex $lines end-1]
} -match regexp -result {{Area \(um2\) +miller_ota +cmult_ota} {Compensation network +465\.0 +183\.0}}

test areas-3.2 {the table fails when one block has no report} -body {
    file delete [file join $scratch layout cmult_ota.areas]
    ::adasize::areas::table $scratch
} -returnCodes error -match glob -result {adasize: area report */cmult_ota.areas is missing}

file delete -force $scratch
cleanupTests
