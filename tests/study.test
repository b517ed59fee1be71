# ============================================================================
# study.test           slew-model study: check, data file, one point
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

set root $benchkit::root
benchkit::start [file join $root build tests study]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::studyTest {
    variable root $::root
    variable spec [::adasize::spec::read [file join $root specs miller_ota.tcl]]

    # An entry of one reference point as the runs leave it, with the
    # predicted and measured slews of each edge in V/us
    proc entry {name rise_predicted rise_measured fall_predicted fall_measured {status ok}} {
        variable spec
        set sizes [dict create cell miller_ota devices [dict create \
            M6 {units 4} CC {w 31.47 l 31.47}]]
        set edge [dict create sr 0 rule first_stage validity ""]
        set predicted [dict create two_stage [dict create \
            rise [dict merge $edge [dict create sr [expr {$rise_predicted * 1e6}]]] \
            fall [dict create sr [expr {$fall_predicted * 1e6}] rule triode validity 0.5]]]
        return [dict create point [dict create name $name] sizes $sizes spec $spec \
            folder [file join $::root build study slew miller_ota $name] status $status \
            op {i1_rise 1.3e-6 i1_fall 1.45e-6 itune "" k ""} \
            measured [dict create slew_rise_v_per_us $rise_measured slew_fall_v_per_us $fall_measured] \
            predicted $predicted]
    }

    proc rows {args} {
        set entries {}
        foreach item $args {
            dict set entries [dict get $item point name] $item
        }
        return [::adasize::study::rows miller_ota $entries]
    }

    proc row {rows point edge} {
        foreach row $rows {
            if {[dict get $row point] eq $point && [dict get $row edge] eq $edge} {
                return $row
            }
        }
        error "no row $point $edge"
    }

    proc pending {text} {
        variable root
        set path [file join $root build tests study pending]
        benchkit::writeFile $path $text
        return $path
    }

    proc key {point edge} {
        return "adasize:prediction:slew:miller_ota:$point:$edge"
    }

    proc known {} {
        variable spec
        return [::adasize::study::keys miller_ota $spec]
    }
}

# ----------------------------------------------------------------------------
# Misses at the 25 % limit
# ----------------------------------------------------------------------------

test study-1.1 {a gap just past 25 % is a miss on either side} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.251 1.0 0.749 1.0]]
    list [dict get [studyTest::row $rows i2_2u_cc_1p rise] miss] \
        [dict get [studyTest::row $rows i2_2u_cc_1p fall] miss]
} -result {yes yes}

test study-1.2 {a gap just inside 25 % is not a miss on either side} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.249 1.0 0.751 1.0]]
    list [dict get [studyTest::row $rows i2_2u_cc_1p rise] miss] \
        [dict get [studyTest::row $rows i2_2u_cc_1p fall] miss]
} -result {no no}

test study-1.3 {the gap is taken over the measurement, not the prediction} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 2.0 1.0 1.0 2.0]]
    list [dict get [studyTest::row $rows i2_2u_cc_1p rise] gap_pct] \
        [dict get [studyTest::row $rows i2_2u_cc_1p fall] gap_pct]
} -result {+100.0 -50.0}

# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

test study-2.1 {the largest gap is picked with the larger one last} -body {
    set rows [studyTest::rows [studyTest::entry i2_1u_cc_1p 1.1 1.0 1.0 1.0] \
        [studyTest::entry i2_2u_cc_1p 0.7 1.0 1.0 1.0]]
    dict get [::adasize::study::worst $rows] {miller_ota two_stage rise} point
} -result i2_2u_cc_1p

test study-2.2 {the largest gap is picked with the larger one first} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 0.7 1.0 1.0 1.0] \
        [studyTest::entry i2_1u_cc_1p 1.1 1.0 1.0 1.0]]
    dict get [::adasize::study::worst $rows] {miller_ota two_stage rise} point
} -result i2_2u_cc_1p

test study-2.3 {the worst of each edge is its own} -body {
    set rows [studyTest::rows [studyTest::entry i2_1u_cc_1p 1.2 1.0 1.0 1.0] \
        [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.3 1.0]]
    set worst [::adasize::study::worst $rows]
    list [dict get $worst {miller_ota two_stage rise} point] [dict get $worst {miller_ota two_stage fall} point]
} -result {i2_1u_cc_1p i2_2u_cc_1p}

# ----------------------------------------------------------------------------
# Check against the pending list
# ----------------------------------------------------------------------------

test study-3.1 {an unlisted miss fails the check} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.5 1.0]]
    set listed [::adasize::study::listed [studyTest::pending ""] miller_ota [studyTest::known]]
    ::adasize::study::check $rows $listed
} -match glob -result {{prediction misses not in signoff/pending: adasize:prediction:slew:miller_ota:i2_2u_cc_1p:fall (+50.0 %)}}

test study-3.2 {a listed miss passes the check} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.5 1.0]]
    set listed [::adasize::study::listed \
        [studyTest::pending "[studyTest::key i2_2u_cc_1p fall]  triode edge too slow\n"] \
        miller_ota [studyTest::known]]
    ::adasize::study::check $rows $listed
} -result {}

test study-3.3 {a listed miss that is met fails the check} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.1 1.0]]
    set listed [::adasize::study::listed \
        [studyTest::pending "[studyTest::key i2_2u_cc_1p fall]  triode edge too slow\n"] \
        miller_ota [studyTest::known]]
    ::adasize::study::check $rows $listed
} -result {{listed prediction misses that are now met: adasize:prediction:slew:miller_ota:i2_2u_cc_1p:fall (+10.0 %)}}

test study-3.4 {a listed miss of a point that did not run is not judged} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.0 1.0]]
    set listed [::adasize::study::listed \
        [studyTest::pending "[studyTest::key i2_16u_cc_0.1p rise]  X swings far\n"] \
        miller_ota [studyTest::known]]
    ::adasize::study::check $rows $listed
} -result {}

test study-3.5 {a failed point fails the check even where it is listed} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.5 1.0 \
        "failed: step: the falling edge did not reach 80 % of its step"]]
    set listed [::adasize::study::listed \
        [studyTest::pending "[studyTest::key i2_2u_cc_1p fall]  triode edge too slow\n"] \
        miller_ota [studyTest::known]]
    ::adasize::study::check $rows $listed
} -result {{points that failed: miller_ota i2_2u_cc_1p: failed: step: the falling edge did not reach 80 % of its step}}

test study-3.6 {a listed key that names no point of the sweep is refused} -body {
    ::adasize::study::listed [studyTest::pending "[studyTest::key i2_3u_cc_1p fall]  no such point\n"] \
        miller_ota [studyTest::known]
} -returnCodes error -match glob -result {*names no point, edge and model of the slew study}

test study-3.7 {a key of the other block with an unknown model is refused} -body {
    ::adasize::study::listed [studyTest::pending "adasize:prediction:slew:cmult_ota:i2_1u_cm_1p:rise:guessed  no such model\n"] \
        miller_ota [studyTest::known]
} -returnCodes error -match glob -result {*names no point, edge and model*}

test study-3.8 {a key listed twice is refused} -body {
    set key [studyTest::key i2_2u_cc_1p fall]
    ::adasize::study::listed [studyTest::pending "$key  one\n$key  two\n"] miller_ota [studyTest::known]
} -returnCodes error -match glob -result {*twice}

test study-3.9 {a key without a reason is refused} -body {
    ::adasize::study::listed [studyTest::pending "[studyTest::key i2_2u_cc_1p fall]\n"] miller_ota [studyTest::known]
} -returnCodes error -match glob -result {*without a reason}

test study-3.10 {a missing pending list is an error} -body {
    ::adasize::study::listed [file join $root build tests study none] miller_ota [studyTest::known]
} -returnCodes error -match glob -result {*pending list * is missing}

test study-3.11 {the committed pending list names only points of the sweep} -body {
    set spec [::adasize::spec::read [file join $root specs cmult_ota.tcl]]
    list [dict size [::adasize::study::listed [file join $root signoff pending] miller_ota [studyTest::known]]] \
        [expr {[dict size [::adasize::study::listed [file join $root signoff pending] cmult_ota \
            [::adasize::study::keys cmult_ota $spec]]] > 0}]
} -match glob -result {4* 1}

# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

test study-4.1 {an output without the falling slew fails} -body {
    ::adasize::study::figures "slew_rise_v_per_us = 8.2e-01\n" {slew_rise_v_per_us slew_fall_v_per_us}
} -result {problem {no slew_fall_v_per_us in the output}}

test study-4.2 {a garbled figure fails} -body {
    dict get [::adasize::study::figures "slew_rise_v_per_us = 8.2e-0x1\nslew_fall_v_per_us = 0.9\n" \
        {slew_rise_v_per_us slew_fall_v_per_us}] problem
} -match glob -result {*is not a number*}

test study-4.3 {an empty output fails} -body {
    ::adasize::study::figures "" {i1_rise i1_fall}
} -result {problem {no i1_rise in the output}}

test study-4.4 {a truncated output, cut inside the last figure, fails} -body {
    dict exists [::adasize::study::figures "i1_rise = 1.31e-06\ni1_fall = \n" {i1_rise i1_fall}] problem
} -result 1

test study-4.5 {a failed run is reported with its folder} -body {
    ::adasize::study::Outcome [dict create p/step [dict create state failed stdout "" \
        rundir /nonexistent/p/step problem "exit status 1"]] p/step {slew_rise_v_per_us}
} -result {problem {/nonexistent/p/step: exit status 1}}

test study-4.6 {a run that never started is reported} -body {
    ::adasize::study::Outcome {} p/step {slew_rise_v_per_us}
} -result {problem {the run never started}}

test study-4.7 {every job of a sweep runs, and a failed one is returned as failed} -body {
    set good "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\n.endc\n.end\n"
    set bad "broken\nv1 a 0 2\nr1 a b 1k\nx1 b 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    set folder [file join $root build tests study jobs]
    set states [::adasize::ngspice::run_all [list [list bad $bad $folder/bad] \
        [list good $good $folder/good] [list later $good $folder/later]] 1]
    list [dict get $states bad state] [dict get $states good state] [dict get $states later state] \
        [dict get [::adasize::study::Outcome $states later vb] vb]
} -result {failed done done 1.0}

# ----------------------------------------------------------------------------
# Points and copies
# ----------------------------------------------------------------------------

test study-5.1 {the CI points are three on each side of the validity condition} -body {
    set sides {}
    foreach point [::adasize::study::points miller_ota ci $studyTest::spec] {
        lappend sides [::adasize::equations::classic_valid 1.5e-6 [dict get $point i2] 5e-12 [dict get $point cap]]
    }
    list [llength [lsearch -all $sides 1]] [llength [lsearch -all $sides 0]]
} -result {3 3}

test study-5.2 {the full sweep of the central block adds four tuning points} -body {
    set spec [::adasize::spec::read [file join $root specs cmult_ota.tcl]]
    set points [::adasize::study::points cmult_ota full $spec]
    list [llength $points] [lmap point [lrange $points end-3 end] {dict get $point name}]
} -result {29 {itune_0.125u itune_0.25u itune_0.5u itune_1u}}

test study-5.3 {an unknown point set is refused} -body {
    ::adasize::study::points miller_ota some $studyTest::spec
} -returnCodes error -result {adasize: unknown point set 'some' (full or ci)}

test study-5.4 {an I_2 that is no whole number of sink units is refused} -body {
    set sizes [dict create cell miller_ota devices {M6 {units 15} M5 {units 15} CC {w 27 l 27}}]
    ::adasize::study::copy $sizes $studyTest::spec [dict create i2 1.2e-6 cap 1e-12 itune ""]
} -returnCodes error -match glob -result {*is not a whole number of sink units*}

test study-5.5 {a copy scales M6 and M5 together and redraws C_c} -body {
    set sizes [dict create cell miller_ota devices {M6 {units 15} M5 {units 15} CC {w 27 l 27}}]
    set copy [::adasize::study::copy $sizes $studyTest::spec [::adasize::study::grid_point miller_ota 4e-6 1e-12]]
    list [dict get $copy devices M6 units] [dict get $copy devices M5 units] [dict get $copy devices CC w]
} -result {8 8 22.21}

# ----------------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------------

test study-6.1 {the data file reads back as written} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.5 1.0]]
    set path [file join $root build tests study data.csv]
    benchkit::writeFile $path [::adasize::study::csv_text $rows "specs/miller_ota.tcl -points ci -out build"]
    set back [::adasize::study::read_csv $path]
    list [llength $back] [dict get [lindex $back 1] gap_pct] [::adasize::study::Source $path]
} -result {2 +50.0 {adasize study slew specs/miller_ota.tcl -points ci -out build}}

test study-6.2 {a data file with a short line is refused} -body {
    set path [file join $root build tests study short.csv]
    benchkit::writeFile $path "# Written by adasize study slew x. Do not edit.\n[join $::adasize::study::columns ,]\nmiller_ota,i2_1u_cc_1p\n"
    ::adasize::study::read_csv $path
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test study-6.3 {a data file with a garbled figure is refused} -body {
    set rows [studyTest::rows [studyTest::entry i2_2u_cc_1p 1.0 1.0 1.5 1.0]]
    set text [::adasize::study::csv_text $rows "x"]
    set path [file join $root build tests study garbled.csv]
    benchkit::writeFile $path [string map {,1.5000, ,1.5O00,} $text]
    ::adasize::study::read_csv $path
} -returnCodes error -match glob -result {*predicted is not a number*}

test study-6.4 {a missing data file is an error} -body {
    ::adasize::study::read_csv [file join $root build tests study none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test study-6.5 {a data file with the header alone is refused} -body {
    set path [file join $root build tests study empty.csv]
    benchkit::writeFile $path "# Written by adasize study slew x. Do not edit.\n[join $::adasize::study::columns ,]\n"
    ::adasize::study::read_csv $path
} -returnCodes error -match glob -result {*holds no rows}

# ----------------------------------------------------------------------------
# One point against a hand calculation
# ----------------------------------------------------------------------------
# I_2 2 uA and C_c 4 pF at tt_27, where the classic model fails. The drawn
# C_c is a 44.57 um square, 2 fF/um2 over (44.57 + 0.15)^2 um2 = 3.9998 pF.
# The operating point with X held gave these currents in the full sweep:
#
#   Quantity                          Hand value
#   I_1 on the rising edge            1.3142 uA
#   I_1/C_c, rising                   0.3286 V/us
#   I_2/(C_L + C_c) = 2 uA/8.9998 pF  0.2222 V/us, the bound of the falling edge
#
# Swapped edges would put the falling slew near 0.33 V/us, over its bound,
# and a factor of 2 on either edge leaves the 25 % band.

namespace eval ::studyTest {
    variable point {}
}

proc ::studyTest::point {} {
    variable point
    variable spec
    variable root
    if {$point eq {}} {
        set sizes [::adasize::sizing::miller_ota $spec]
        set points [list [::adasize::study::grid_point miller_ota 2e-6 4e-12]]
        set entries [::adasize::study::run $spec $sizes $points [file join $root build tests study run]]
        set point [dict get $entries i2_2u_cc_4p]
    }
    return $point
}

test study-7.1 {the tail current on the rising edge matches the sweep's operating point} -body {
    benchkit::near [dict get [studyTest::point] op i1_rise] 1.3142e-6 0.01
} -result 1

test study-7.2 {the predicted rising slew is I_1/C_c by hand} -body {
    benchkit::near [expr {1e-6 * [dict get [studyTest::point] predicted two_stage rise sr]}] 0.3286 0.005
} -result 1

test study-7.3 {the measured rising slew is within 25 % of I_1/C_c by hand} -body {
    benchkit::near [dict get [studyTest::point] measured slew_rise_v_per_us] 0.3286 0.25
} -result 1

test study-7.4 {the measured falling slew lies between half its bound and the bound} -body {
    set fall [dict get [studyTest::point] measured slew_fall_v_per_us]
    list [expr {$fall <= 0.2222}] [expr {$fall >= 0.5 * 0.2222}]
} -result {1 1}

test study-7.5 {the falling edge is predicted by equation (24), under its bound} -body {
    set fall [dict get [studyTest::point] predicted two_stage fall]
    list [dict get $fall rule] [expr {1e-6 * [dict get $fall sr] < 0.2222}]
} -result {triode 1}

benchkit::finish
cleanupTests
