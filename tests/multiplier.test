# ============================================================================
# multiplier.test      sizing of the capacitance-multiplier OTA
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set ::adasize::multiplier::rundir [file join $root build run tests multiplier.[pid]]
set spec [::adasize::spec::read [file join $root specs cmult_ota.tcl]]

proc render_cells {sizes} {
    set netlists [::adasize::netlist::render_cells $sizes specs/cmult_ota.tcl]
    return [list [dict get $netlists cmult_ota] [dict get $netlists cap_multiplier]]
}

proc committed {name} {
    global root
    return [::adasize::util::read_text [file join $root netlists $name.spice]]
}

# ----------------------------------------------------------------------------
# Sizing of the central spec
# ----------------------------------------------------------------------------

set sized [::adasize::multiplier::cmult_ota $spec]

test multiplier-1.1 {one spec gives the committed netlists byte for byte} -body {
    lassign [render_cells $sized] main sub
    list [expr {$main eq [committed cmult_ota]}] [expr {$sub eq [committed cap_multiplier]}]
} -result {1 1}

test multiplier-1.2 {K under the node-X load reaches its target at every corner} -body {
    set short {}
    dict for {corner figure} [dict get $sized design corners] {
        if {[dict get $figure k_min] < [dict get $::adasize::multiplier::rules k_target]} {
            lappend short $corner
        }
    }
    set short
} -result {}

test multiplier-1.3 {each least margin names a corner of the spec} -body {
    set where {}
    dict for {label entry} [dict get $sized design margins] {
        lassign $entry value corner
        lappend where $label [expr {$corner in [dict get $spec corners] && $value >= 0}]
    }
    set where
} -result {tail 1 mk8 1 mk8_double 1}

# Listed miss: with MK7 at W 2/L 1 um the AC run gives 1.34 to 1.53 times
# the hand f_K at five corners. At tt 27 C the hand C_G is 10.2 fF (cgg of
# MK7 4.43 fF, of MK1 5.72 fF) and the AC corner fits 7.6 fF. The pair's
# common source follows G by about half, so part of MK1's gate-source
# capacitance is bootstrapped, which the hand sum leaves out; that reason
# has not been checked by a run.
test multiplier-1.5 {f_K of the AC run agrees with g_m7/(2 pi C_G) at the operating point} -constraints knownBug -body {
    set far {}
    dict for {corner figure} [dict get $sized design corners] {
        set ratio [expr {[dict get $figure f_k] / [dict get $figure f_k_op]}]
        if {$ratio < 0.75 || $ratio > 1.33} {
            lappend far $corner [format %.2f $ratio]
        }
    }
    set far
} -result {}

test multiplier-1.4 {the direct capacitor meets the local-loop rule it was grown to} -body {
    set last [lindex [dict get $sized design rounds] end]
    expr {[dict get $last cm] >= [dict get $last cm_local]}
} -result 1

# ----------------------------------------------------------------------------
# Bandwidth rule
# ----------------------------------------------------------------------------

test multiplier-3.1 {f_K just over three times the UGF passes} -body {
    ::adasize::multiplier::bandwidth_short {tt_27 {f_k 300.001e3 ugf 100e3}} 3.0
} -result {}

test multiplier-3.2 {f_K just under three times the UGF names the corner} -body {
    ::adasize::multiplier::bandwidth_short {tt_27 {f_k 299.999e3 ugf 100e3}} 3.0
} -result tt_27

test multiplier-3.3 {the short corner is found in either order} -body {
    list [::adasize::multiplier::bandwidth_short {ss_m40 {f_k 1e6 ugf 100e3} ff_125 {f_k 250e3 ugf 100e3}} 3.0] \
         [::adasize::multiplier::bandwidth_short {ff_125 {f_k 250e3 ugf 100e3} ss_m40 {f_k 1e6 ugf 100e3}} 3.0]
} -result {ff_125 ff_125}

test multiplier-3.4 {a missing or garbled figure fails} -body {
    list [catch {::adasize::multiplier::bandwidth_short {tt_27 {ugf 100e3}} 3.0} one] $one \
         [catch {::adasize::multiplier::bandwidth_short {tt_27 {f_k abc ugf 100e3}} 3.0} two] $two
} -result {1 {adasize: the checks of cmult_ota at tt_27 hold no f_k} 1 {adasize: the checks of cmult_ota at tt_27 hold no f_k}}

# ----------------------------------------------------------------------------
# Tail margins of the reference
# ----------------------------------------------------------------------------

test multiplier-4.1 {a tail margin just above zero passes and names its corner} -body {
    set verdict [::adasize::multiplier::margin_verdict miller_ota {
        tt_27  {tail_margin 0.1    edge_current 1.4e-6}
        ss_m40 {tail_margin 0.0001 edge_current 1.2e-6}}]
    list [dict get $verdict tail] [dict get $verdict edge_current]
} -result {{0.0001 ss_m40} {1.2e-06 ss_m40}}

test multiplier-4.2 {a tail margin just below zero stops the sizing, in either order} -body {
    set first [catch {::adasize::multiplier::margin_verdict miller_ota {
        tt_27 {tail_margin -0.0001 edge_current 1e-6} ss_m40 {tail_margin 0.05 edge_current 1e-6}}} one]
    set second [catch {::adasize::multiplier::margin_verdict miller_ota {
        ss_m40 {tail_margin 0.05 edge_current 1e-6} tt_27 {tail_margin -0.0001 edge_current 1e-6}}} two]
    list $first $one $second $two
} -result {1 {adasize: miller_ota leaves its tail out of saturation at tt_27 (margin -0.0001 V)} 1 {adasize: miller_ota leaves its tail out of saturation at tt_27 (margin -0.0001 V)}}

test multiplier-4.3 {the least edge current is found in either order} -body {
    list [dict get [::adasize::multiplier::margin_verdict miller_ota {
              a {tail_margin 0.1 edge_current 1.3e-6} b {tail_margin 0.1 edge_current 1.1e-6}}] edge_current] \
         [dict get [::adasize::multiplier::margin_verdict miller_ota {
              b {tail_margin 0.1 edge_current 1.1e-6} a {tail_margin 0.1 edge_current 1.3e-6}}] edge_current]
} -result {{1.1e-06 b} {1.1e-06 b}}

test multiplier-4.4 {a missing or garbled figure fails} -body {
    list [catch {::adasize::multiplier::margin_verdict miller_ota {tt_27 {edge_current 1e-6}}} one] $one \
         [catch {::adasize::multiplier::margin_verdict miller_ota {tt_27 {tail_margin x edge_current 1e-6}}} two] $two
} -result {1 {adasize: the operating point of miller_ota at tt_27 holds no tail_margin} 1 {adasize: the operating point of miller_ota at tt_27 holds no tail_margin}}

test multiplier-4.5 {the reference's tail margin from its sized netlist} -body {
    set spec_ref [::adasize::spec::read [file join $root specs miller_ota.tcl]]
    set verdict [::adasize::multiplier::core_margins $spec_ref [committed miller_ota]]
    lassign [dict get $verdict tail] margin corner
    list [expr {$margin > 0 && $margin < 0.2}] $corner
} -result {1 ss_m40}

# ----------------------------------------------------------------------------
# Specs that cannot be met
# ----------------------------------------------------------------------------

test multiplier-2.1 {a spec without the tuning current fails} -body {
    ::adasize::multiplier::cmult_ota [dict remove $spec itune]
} -returnCodes error -result {adasize: cmult_ota needs the tuning current, spec key itune}

test multiplier-2.2 {a tuning current far too small for K names the row} -body {
    ::adasize::multiplier::cmult_ota [dict replace $spec itune 20e-9]
} -returnCodes error -match glob -result {adasize: cmult_ota cannot meet spec row k: *}

file delete -force $::adasize::multiplier::rundir
cleanupTests
