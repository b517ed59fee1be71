# ============================================================================
# sizing.test          gm/ID sizing of the Miller OTA
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set spec [::adasize::spec::read [file join $root specs miller_ota.tcl]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] adasize-sizing-[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Table helpers
# ----------------------------------------------------------------------------

test sizing-1.1 {gm/ID at a density inverts the id_w column} -body {
    set density [::adasize::tables::lookup nfet_01v8 tt_27 2 12.0 id_w]
    close_to [::adasize::sizing::gmid_at nfet_01v8 tt_27 2 $density] 12.0 1e-6
} -result 1

test sizing-1.2 {a density just above the table fails} -body {
    lassign [::adasize::tables::range nfet_01v8 ff_125 2] low
    set top [::adasize::tables::lookup nfet_01v8 ff_125 2 $low id_w]
    ::adasize::sizing::gmid_at nfet_01v8 ff_125 2 [expr {$top * 1.001}]
} -returnCodes error -match glob -result {*ff_125, L = 2 um:*outside the table*}

test sizing-1.3 {a density just below the table fails} -body {
    lassign [::adasize::tables::range nfet_01v8 ff_125 2] low high
    set least [::adasize::tables::lookup nfet_01v8 ff_125 2 $high id_w]
    ::adasize::sizing::gmid_at nfet_01v8 ff_125 2 [expr {$least * 0.999}]
} -returnCodes error -match glob -result {*outside the table*}

test sizing-1.4 {the reach of the nfet is set by ff_125 (review finding R9)} -body {
    lassign [::adasize::sizing::reach nfet_01v8 [::adasize::ngspice::corners] 2] top corner
    list [expr {$top > 17 && $top < 21}] [string match *_125 $corner]
} -result {1 1}

test sizing-1.5 {reach picks the least top in either order of corners} -body {
    set one [lindex [::adasize::sizing::reach nfet_01v8 {tt_27 ff_125} 2] 1]
    set two [lindex [::adasize::sizing::reach nfet_01v8 {ff_125 tt_27} 2] 1]
    list $one $two
} -result {ff_125 ff_125}

test sizing-1.6 {a pair gm/ID just past the ff_125 reach is refused} -body {
    lassign [::adasize::sizing::reach nfet_01v8 [dict get $spec corners] 4] top
    set rules $::adasize::sizing::rules
    dict set ::adasize::sizing::rules pair_gmid [expr {$top - [dict get $rules reach_margin] + 0.01}]
    dict set ::adasize::sizing::rules pair_lengths {4}
    set code [catch {::adasize::sizing::miller_ota $spec} message]
    set ::adasize::sizing::rules $rules
    list $code [string match "*past the reach of *_125*" $message]
} -result {1 1}

test sizing-1.7 {a pair gm/ID at the reach less its margin is accepted} -body {
    lassign [::adasize::sizing::reach nfet_01v8 [dict get $spec corners] 8] top
    set rules $::adasize::sizing::rules
    dict set ::adasize::sizing::rules pair_gmid [expr {$top - [dict get $rules reach_margin] - 0.01}]
    dict set ::adasize::sizing::rules pair_lengths {8}
    set code [catch {::adasize::sizing::miller_ota $spec} message]
    set ::adasize::sizing::rules $rules
    set code
} -result 0

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

test sizing-2.1 {worst picks the least value in either order} -body {
    list [::adasize::sizing::worst {a {x 3.0} b {x 2.0}} x] \
         [::adasize::sizing::worst {b {x 2.0} a {x 3.0}} x]
} -result {{2.0 b} {2.0 b}}

test sizing-2.2 {worst picks the greatest value in either order} -body {
    list [::adasize::sizing::worst {a {x 3.0} b {x 2.0}} x max] \
         [::adasize::sizing::worst {b {x 2.0} a {x 3.0}} x max]
} -result {{3.0 a} {3.0 a}}

# ----------------------------------------------------------------------------
# Passives against the kit's models
# ----------------------------------------------------------------------------

# Hand figure for l = 10 um, w = 0.35 um: weff = 0.294, crowding term
# 0.0672 * 0.34 = 0.02285, body 2000 * 9.9408 / 0.27115 = 73323 ohm, heads
# 2 * 188.2 / 1.68115 = 223.9 ohm, 73547 ohm in all.
test sizing-3.1 {res_xhigh_po resistance against a hand calculation} -body {
    close_to [::adasize::sizing::xhigh_resistance 10.0] 73547 0.001
} -result 1

test sizing-3.2 {the length for a resistance gives that resistance back} -body {
    set length [::adasize::sizing::xhigh_length 40e3]
    close_to [::adasize::sizing::xhigh_resistance $length] 40e3 0.005
} -result 1

# Hand figure: 2 fF/um2 over (27 + 0.15) um squared is 1.4745 pF.
test sizing-3.3 {cap_mim_m3_1 capacitance against a hand calculation} -body {
    close_to [::adasize::sizing::mim_capacitance 27 27] 1.4745e-12 0.001
} -result 1

test sizing-3.4 {res_xhigh_po and cap_mim_m3_1 against one ngspice run} -body {
    set deck [join [list "passive check" \
        [::adasize::ngspice::models tt_27] \
        "v1 a 0 1" \
        "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10" \
        "v2 b 0 0 ac 1" \
        "x2 b 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27" \
        ".control" "set num_threads=1" "op" "let rz = -1/i(v1)" "print rz" \
        "ac lin 1 1meg 1meg" "let cc = mag(i(v2))/(2*pi*1e6)" "print cc" ".endc" ".end"] \n]
    set text [::adasize::ngspice::run $deck [file join $scratch passives]]
    set rz [::adasize::ngspice::figure $text rz]
    set cc [::adasize::ngspice::figure $text cc]
    list [close_to $rz [::adasize::sizing::xhigh_resistance 10.0] 0.02] \
         [close_to $cc [::adasize::sizing::mim_capacitance 27 27] 0.02]
} -result {1 1}

# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------

test sizing-4.1 {one spec gives byte-identical netlists and sizes} -body {
    set spec_path [file join $root specs miller_ota.tcl]
    ::adasize::flow::size $spec_path [file join $scratch one]
    ::adasize::flow::size $spec_path [file join $scratch two]
    set same 1
    foreach part {netlists/miller_ota.spice size/miller_ota.dict} {
        set a [open [file join $scratch one $part] rb]; set x [read $a]; close $a
        set b [open [file join $scratch two $part] rb]; set y [read $b]; close $b
        if {$x ne $y} { set same 0 }
    }
    set same
} -result 1

test sizing-4.2 {every size is on the grid and at or over its minimum} -body {
    set sizes [::adasize::sizing::miller_ota $spec]
    set bad {}
    dict for {name size} [dict get $sizes devices] {
        if {[catch {::adasize::netlist::check_size $name $size} message]} {
            lappend bad $message
        }
    }
    set bad
} -result {}

test sizing-4.3 {load and driver share one current density} -body {
    set sizes [::adasize::sizing::miller_ota $spec]
    set design [dict get $sizes design]
    set devices [dict get $sizes devices]
    set m4 [expr {[dict get $design i1] / 2.0 / ([dict get $devices M4 w] * [dict get $devices M4 units])}]
    set m5 [expr {[dict get $design i2] / ([dict get $devices M5 w] * [dict get $devices M5 nf] * [dict get $devices M5 units])}]
    close_to $m4 $m5 1e-9
} -result 1

test sizing-4.4 {a gain that no length set reaches stops naming the gain row} -body {
    set hard $spec
    dict set hard gain 120.0
    ::adasize::sizing::miller_ota $hard
} -returnCodes error -match glob -result {adasize: miller_ota cannot meet spec row gain: * dB at *}

test sizing-4.5 {an impossible UGF writes nothing} -body {
    set path [file join $scratch hard.tcl]
    set handle [open [file join $root specs miller_ota.tcl] r]
    set text [read $handle]
    close $handle
    regsub -line {^ugf\s+\S+} $text {ugf 5meg} text
    file mkdir [file join $scratch hard]
    set handle [open [file join $scratch hard miller_ota.tcl] w]
    puts $handle $text
    close $handle
    set code [catch {::adasize::flow::size [file join $scratch hard miller_ota.tcl] [file join $scratch hardout]} message]
    list $code [string match {*spec row ugf*} $message] [file exists [file join $scratch hardout]]
} -result {1 1 0}

# 2 pi 5 MHz 1.5 pF is 47 uS of g_m1, about 6 uA of tail current at gm/ID
# 16, and the validity bound then asks for some 26 uA of sink
test sizing-4.6 {a UGF that needs more than the supply current stops naming the ugf row} -body {
    set hard $spec
    dict set hard ugf 5e6
    ::adasize::sizing::miller_ota $hard
} -returnCodes error -match glob -result {adasize: miller_ota cannot meet spec row ugf: the UGF needs more tail current, and at * over the idd limit of 15 uA}

# Three tail units give 1.04 MHz at ss_125, so 1.2 MHz takes a fourth,
# and the validity bound then asks for 20 sink units
test sizing-4.12 {a UGF over the slew's tail current raises I_1} -body {
    set faster $spec
    dict set faster ugf 1.2e6
    set sizes [::adasize::sizing::miller_ota $faster]
    lassign [::adasize::sizing::worst [dict get $sizes design corners] ugf_hz] ugf
    list [dict get $sizes design i1] [dict get $sizes devices M7 units] \
         [dict get $sizes devices M6 units] [expr {$ugf >= 1.2e6}]
} -result {2e-6 4 20 1}

# The reference draws 0.5 + 1.5 + 7.5 = 9.5 uA
test sizing-4.7 {an idd limit at the design's own current is met} -body {
    set tight $spec
    dict set tight idd 9.5e-6
    set sizes [::adasize::sizing::miller_ota $tight]
    expr {[dict get $sizes devices] eq [dict get [::adasize::sizing::miller_ota $spec] devices]}
} -result 1

test sizing-4.8 {an idd limit just under the design's current stops naming the slew row} -body {
    set tight $spec
    dict set tight idd 9.49e-6
    ::adasize::sizing::miller_ota $tight
} -returnCodes error -match glob -result {adasize: miller_ota cannot meet spec row slew: * draw 9.5 uA with the bias, over the idd limit of 9.49 uA}

test sizing-4.9 {an area budget under the gates and C_c stops naming the area row} -body {
    set tight $spec
    dict set tight area 500.0
    ::adasize::sizing::miller_ota $tight
} -returnCodes error -match glob -result {adasize: miller_ota cannot meet spec row area: * over the area budget of 500 um2}

test sizing-4.10 {the furthest failure is reported in either order} -body {
    set early [::adasize::sizing::Failure slew "too much current"]
    set late [::adasize::sizing::Failure ugf "too little gm"]
    list [dict get [::adasize::sizing::Furthest [list $early $late]] row] \
         [dict get [::adasize::sizing::Furthest [list $late $early]] row]
} -result {ugf ugf}

test sizing-4.11 {a pair past every table's reach names the tables, not a row} -body {
    set rules $::adasize::sizing::rules
    dict set ::adasize::sizing::rules pair_gmid 40.0
    set code [catch {::adasize::sizing::miller_ota $spec} message]
    set ::adasize::sizing::rules $rules
    list $code [string match "adasize: miller_ota cannot be sized within the device tables: *" $message]
} -result {1 1}

file delete -force -- $scratch
cleanupTests
