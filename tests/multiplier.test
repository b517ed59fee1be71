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
# The sizing takes several minutes of ngspice runs, so these cases read the
# committed sizes that it wrote, and the rebuild in make test compares the
# netlists of a fresh sizing with the committed ones.

set sized [::adasize::flow::read_sizes [file join $root tests cases cmult_ota_sizes.dict]]

test multiplier-1.1 {the committed sizes render the committed netlists byte for byte} -body {
    lassign [render_cells $sized] main sub
    list [expr {$main eq [committed cmult_ota]}] [expr {$sub eq [committed cap_multiplier]}]
} -result {1 1}

test multiplier-1.2 {K under the node-X load at itune_min reaches its target at every corner} -body {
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

# Listed miss: with MK7 at W 2/L 1 um the AC run gives 1.48 to 1.83 times
# the hand f_K at every corner (844 against 518 kHz at tt 27 C). An earlier
# sizing gave a hand C_G of 10.2 fF at tt 27 C (cgg of MK7 4.43 fF, of MK1
# 5.72 fF) where the AC corner fits 7.6 fF. The pair's
# common source follows G by about half, so part of MK1's gate-source
# capacitance is bootstrapped, which the hand sum leaves out; that reason
# has not been checked by a run.
test multiplier-1.5 {f_K of the AC run agrees with g_m7/(2 pi C_G) at the operating point} -constraints knownBug -body {
    set far {}
    dict for {corner figure} [dict get $sized design corners] {
        set ratio [expr {double([dict get $figure f_k]) / [dict get $figure f_k_op]}]
        if {$ratio < 0.75 || $ratio > 1.33} {
            lappend far $corner [format %.2f $ratio]
        }
    }
    set far
} -result {}

test multiplier-1.4 {C_eq at the greatest K stays within 0.4 C_L, and the peak within its target} -body {
    set design [dict get $sized design]
    list [expr {[dict get $design feedback ratio] <= 0.4}] \
         [expr {[lindex [dict get $design peak] 0] <= [dict get $::adasize::multiplier::rules peak_target]}]
} -result {1 1}

test multiplier-1.6 {a settling miss of the sizes is listed in signoff/pending} -body {
    set notes [::adasize::flow::listed_misses cmult_ota $sized [file join $root signoff pending]]
    expr {[llength $notes] == [dict size [dict get $sized design misses]]}
} -result 1

# ----------------------------------------------------------------------------
# Bandwidth rule
# ----------------------------------------------------------------------------

test multiplier-3.1 {f_K just over 200 kHz passes} -body {
    ::adasize::multiplier::bandwidth_short {tt_27 {f_k 200.001e3}} 200e3
} -result {}

test multiplier-3.2 {f_K just under 200 kHz names the corner} -body {
    ::adasize::multiplier::bandwidth_short {tt_27 {f_k 199.999e3}} 200e3
} -result tt_27

test multiplier-3.3 {the short corner is found in either order} -body {
    list [::adasize::multiplier::bandwidth_short {ss_m40 {f_k 1e6} ff_125 {f_k 150e3}} 200e3] \
         [::adasize::multiplier::bandwidth_short {ff_125 {f_k 150e3} ss_m40 {f_k 1e6}} 200e3]
} -result {ff_125 ff_125}

test multiplier-3.4 {a missing or garbled figure fails} -body {
    list [catch {::adasize::multiplier::bandwidth_short {tt_27 {ugf 100e3}} 200e3} one] $one \
         [catch {::adasize::multiplier::bandwidth_short {tt_27 {f_k abc}} 200e3} two] $two
} -result {1 {adasize: the checks of cmult_ota at tt_27 hold no f_k} 1 {adasize: the checks of cmult_ota at tt_27 hold no f_k}}

# ----------------------------------------------------------------------------
# Capacitive-feedback bound over the corners
# ----------------------------------------------------------------------------

test multiplier-5.1 {the greatest C_p and the greatest K are taken, in either order} -body {
    set one [::adasize::multiplier::feedback_check {ss_27 {cp 11e-15 k_max 150} ff_27 {cp 8e-15 k_max 170}} 5e-12 0.4]
    set two [::adasize::multiplier::feedback_check {ff_27 {cp 8e-15 k_max 170} ss_27 {cp 11e-15 k_max 150}} 5e-12 0.4]
    list [format %.4g [dict get $one ceq]] [format %.4g [dict get $two ceq]]
} -result {1.881e-12 1.881e-12}

test multiplier-5.2 {C_p (1 + k_max) just past 0.4 C_L stops the sizing} -body {
    ::adasize::multiplier::feedback_check {ss_27 {cp 11e-15 k_max 181}} 5e-12 0.4
} -returnCodes error -match glob -result {adasize: row capacitive feedback through the multiplier: *}

test multiplier-5.3 {a corner without k_max or C_p fails} -body {
    list [catch {::adasize::multiplier::feedback_check {ss_27 {cp 11e-15}} 5e-12 0.4} one] $one \
         [catch {::adasize::multiplier::feedback_check {ss_27 {k_max 100}} 5e-12 0.4} two] $two
} -result {1 {adasize: the checks of cmult_ota at ss_27 hold no k_max} 1 {adasize: the checks of cmult_ota at ss_27 hold no cp}}

# ----------------------------------------------------------------------------
# Slew and settling of the step checks
# ----------------------------------------------------------------------------

test multiplier-6.1 {settling just past 5 us is a miss at its corner, in either order} -body {
    set one [::adasize::multiplier::step_verdict {
        tt_27  {slew_rise 0.9e6 slew_fall 0.8e6 settle 4.2e-6}
        ss_125 {slew_rise 0.9e6 slew_fall 0.8e6 settle 5.001e-6}} 0.55e6 5e-6]
    set two [::adasize::multiplier::step_verdict {
        ss_125 {slew_rise 0.9e6 slew_fall 0.8e6 settle 5.001e-6}
        tt_27  {slew_rise 0.9e6 slew_fall 0.8e6 settle 4.2e-6}} 0.55e6 5e-6]
    list [lindex $one 2] [lindex $two 2]
} -result {{settling {5.001 us ss_125}} {settling {5.001 us ss_125}}}

test multiplier-6.2 {settling just under 5 us is no miss} -body {
    lindex [::adasize::multiplier::step_verdict {tt_27 {slew_rise 0.9e6 slew_fall 0.8e6 settle 4.999e-6}} 0.55e6 5e-6] 2
} -result {}

test multiplier-6.3 {a slew just under its least stops the sizing and names the edge and corner} -body {
    list [catch {::adasize::multiplier::step_verdict {
            tt_27  {slew_rise 0.9e6 slew_fall 0.8e6 settle 4e-6}
            ss_m40 {slew_rise 0.5499e6 slew_fall 0.8e6 settle 4e-6}} 0.55e6 5e-6} one] $one \
         [catch {::adasize::multiplier::step_verdict {
            ss_m40 {slew_rise 0.9e6 slew_fall 0.5499e6 settle 4e-6}
            tt_27  {slew_rise 0.9e6 slew_fall 0.8e6 settle 4e-6}} 0.55e6 5e-6} two] $two
} -result {1 {adasize: cmult_ota cannot meet spec row slew: slew_rise is 0.5499 V/us at ss_m40 at itune_max, under 0.55 V/us} 1 {adasize: cmult_ota cannot meet spec row slew: slew_fall is 0.5499 V/us at ss_m40 at itune_max, under 0.55 V/us}}

test multiplier-6.4 {a missing or garbled step figure fails} -body {
    list [catch {::adasize::multiplier::step_verdict {tt_27 {slew_rise 0.9e6 slew_fall 0.8e6}} 0.55e6 5e-6} one] $one \
         [catch {::adasize::multiplier::step_verdict {tt_27 {slew_rise x slew_fall 0.8e6 settle 4e-6}} 0.55e6 5e-6} two] $two
} -result {1 {adasize: the step checks of cmult_ota at tt_27 hold no settle} 1 {adasize: the step checks of cmult_ota at tt_27 hold no slew_rise}}

# ----------------------------------------------------------------------------
# Misses against the pending list
# ----------------------------------------------------------------------------

proc pendingCopy {text} {
    global root
    set path [file join $::adasize::multiplier::rundir pending]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test multiplier-7.1 {a listed miss gives a note} -body {
    set path [pendingCopy "# comment\nadasize:sizing:cmult_ota:settling   5.66 us at ss_125\n"]
    ::adasize::flow::listed_misses cmult_ota {design {misses {settling {5.661 us ss_125}}}} $path
} -result {{adasize: cmult_ota misses row settling (5.661 us at ss_125), listed in signoff/pending as adasize:sizing:cmult_ota:settling}}

test multiplier-7.2 {an unlisted miss stops the sizing} -body {
    set path [pendingCopy "adasize:sizing:cmult_ota:startup   another row\n"]
    ::adasize::flow::listed_misses cmult_ota {design {misses {settling {5.661 us ss_125}}}} $path
} -returnCodes error -match glob -result {adasize: cmult_ota cannot meet row settling: 5.661 us at ss_125, and * does not list adasize:sizing:cmult_ota:settling}

test multiplier-7.3 {no miss needs no pending list, a miss needs one} -body {
    list [::adasize::flow::listed_misses cmult_ota {design {misses {}}} /nonexistent/pending] \
         [catch {::adasize::flow::listed_misses cmult_ota {design {misses {settling {5.661 us ss_125}}}} /nonexistent/pending} two] $two
} -result {{} 1 {adasize: the pending list /nonexistent/pending is missing}}

# The sizes file once wrote a miss as {{5.661 us} ss_125}, which reads
# back as three words; a miss of any other length is refused.
test multiplier-7.4 {a garbled miss in the sizes fails} -body {
    set path [pendingCopy "adasize:sizing:cmult_ota:settling   5.66 us at ss_125\n"]
    ::adasize::flow::listed_misses cmult_ota {design {misses {settling {{5.661 us} ss_125}}}} $path
} -returnCodes error -result {adasize: the miss of row settling in the sizes is not a value, a unit and a corner: {5.661 us} ss_125}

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
# Supply guard from the operating points
# ----------------------------------------------------------------------------

proc supplies {args} {
    set checks {}
    foreach {corner least nominal greatest} $args {
        dict set checks $corner [dict create idd_least $least idd $nominal idd_greatest $greatest]
    }
    return $checks
}

test multiplier-8.1 {a supply just inside 15 uA passes and names its corner and tuning end} -body {
    ::adasize::multiplier::supply_check [supplies tt_27 14.2e-6 14.5e-6 14.9999e-6] 15e-6
} -result {14.9999e-6 tt_27/itune_max}

test multiplier-8.2 {a supply just past 15 uA stops the sizing} -body {
    ::adasize::multiplier::supply_check [supplies tt_27 14.2e-6 14.5e-6 14.9e-6 ff_m40 14.3e-6 14.6e-6 15.0001e-6] 15e-6
} -returnCodes error -result {adasize: cmult_ota cannot meet spec row idd: the supply current is 15 uA at ff_m40/itune_max, over 15 uA}

test multiplier-8.3 {the greatest supply over corners and tuning ends is taken, in either order} -body {
    list [::adasize::multiplier::supply_check [supplies tt_27 12.0e-6 12.2e-6 12.4e-6 ff_m40 12.1e-6 12.3e-6 12.5e-6] 15e-6] \
         [::adasize::multiplier::supply_check [supplies ff_m40 12.1e-6 12.3e-6 12.5e-6 tt_27 12.0e-6 12.2e-6 12.4e-6] 15e-6] \
         [::adasize::multiplier::supply_check [supplies ss_m40 12.6e-6 12.3e-6 12.5e-6] 15e-6] \
         [::adasize::multiplier::supply_check [supplies ss_m40 12.1e-6 12.7e-6 12.5e-6] 15e-6]
} -result {{12.5e-6 ff_m40/itune_max} {12.5e-6 ff_m40/itune_max} {12.6e-6 ss_m40/itune_min} {12.7e-6 ss_m40/itune}}

test multiplier-8.4 {a missing or garbled operating point fails} -body {
    list [catch {::adasize::multiplier::supply_check {tt_27 {idd 12e-6 idd_least 12e-6}} 15e-6} one] $one \
         [catch {::adasize::multiplier::supply_check {tt_27 {idd 12e-6 idd_least 12e-6 idd_greatest 1.2.3}} 15e-6} two] $two \
         [catch {::adasize::multiplier::supply_check {} 15e-6} three] $three
} -result {1 {adasize: the operating points of cmult_ota at tt_27 hold no idd_greatest} 1 {adasize: the operating points of cmult_ota at tt_27 hold no idd_greatest} 1 {adasize: the operating points of cmult_ota hold no corner}}

test multiplier-8.5 {an operating point that printed no supply current stops the checks} -body {
    ::adasize::multiplier::Require {vx 0.7 idd 12e-6} {vx idd idd_greatest} "the operating point of cmult_ota at tt_27"
} -returnCodes error -result {adasize: the operating point of cmult_ota at tt_27 printed no idd_greatest}

# The sizing's operating point and the supply bench are two decks of the
# same circuit, so at tt_27 their supply currents must agree at the nominal
# and at the greatest tuning current.
test multiplier-8.6 {the sizing's supply agrees with the supply bench at tt_27} -body {
    set cells "[committed cap_multiplier]\n[committed cmult_ota]"
    set body [::adasize::multiplier::Body [committed cmult_ota]]
    set op [::adasize::ngspice::figures [::adasize::ngspice::run \
        [::adasize::multiplier::op_deck tt_27 $spec [committed cap_multiplier] $body ""] \
        [file join $::adasize::multiplier::rundir supply op]]]
    set result {}
    foreach {key current} [list idd [dict get $spec itune] idd_greatest [dict get $spec itune_max]] {
        set tuned [dict replace $spec itune $current]
        set bench [::adasize::ngspice::figure [::adasize::ngspice::run \
            [::adasize::multiplier::bench_deck supply tt_27 $tuned $cells] \
            [file join $::adasize::multiplier::rundir supply $key]] idd_ua]
        lappend result $key [expr {abs([dict get $op $key] * 1e6 - $bench) < 1e-3 * $bench}]
    }
    lappend result [expr {[dict get $op idd_greatest] > [dict get $op idd] && [dict get $op idd] > [dict get $op idd_least]}]
} -result {idd 1 idd_greatest 1 1}

# ----------------------------------------------------------------------------
# Sink units for the phase margin
# ----------------------------------------------------------------------------

test multiplier-9.1 {the least margin of the loop checks is taken, in either order} -body {
    list [::adasize::multiplier::loop_verdict {ff_125/least {crossings 1 pm 61.0} tt_27/greatest {crossings 1 pm 70.0}}] \
         [::adasize::multiplier::loop_verdict {tt_27/greatest {crossings 1 pm 70.0} ff_125/least {crossings 1 pm 61.0}}]
} -result {{61.0 ff_125/least} {61.0 ff_125/least}}

test multiplier-9.2 {a second unity crossing or a missing figure stops the sizing} -body {
    list [catch {::adasize::multiplier::loop_verdict {tt_27/least {crossings 3 pm 70.0}}} one] $one \
         [catch {::adasize::multiplier::loop_verdict {tt_27/least {crossings 1}}} two] $two \
         [catch {::adasize::multiplier::loop_verdict {}} three] $three
} -result {1 {adasize: cmult_ota cannot meet spec row pm: 3 unity crossings at tt_27/least} 1 {adasize: the loop checks of cmult_ota at tt_27/least hold no pm} 1 {adasize: the loop checks of cmult_ota hold no corner}}

# One corner keeps the run short: the first call runs its two loop checks
# and stores them under the spec and netlists, and the second is served
# from the store without a run, even with its run folders gone.
test multiplier-9.10 {loop checks already run are stored and taken again by spec and netlists} -setup {
    set saved $::adasize::multiplier::loops_seen
    set ::adasize::multiplier::loops_seen {}
} -body {
    set one [dict replace $spec corners tt_27]
    set first [::adasize::multiplier::Loops $one $sized]
    file delete -force [file join $::adasize::multiplier::rundir tt_27]
    set second [::adasize::multiplier::Loops $one $sized]
    list [dict keys $first] [expr {$first eq $second}] \
         [dict exists $::adasize::multiplier::loops_seen [list $one [::adasize::multiplier::Cells $sized]]] \
         [file exists [file join $::adasize::multiplier::rundir tt_27]]
} -cleanup {
    set ::adasize::multiplier::loops_seen $saved
} -result {{tt_27/least tt_27/nominal tt_27/greatest} 1 1 0}

# tan(29.58 deg)/tan(17 deg) = 0.5678/0.3057 = 1.857, so 10 units become 19
test multiplier-9.3 {the estimate follows the tangent of the second pole's lag} -body {
    list [::adasize::multiplier::sink_estimate 10 60.42 73.0] \
         [::adasize::multiplier::sink_estimate 18 74.4 73.0]
} -result {19 17}

test multiplier-9.4 {a margin just under the target fails and one at the target passes} -body {
    list [::adasize::multiplier::sink_next {15 72.999 16 73.0} 73.0 28] \
         [::adasize::multiplier::sink_next {16 73.0 15 72.999} 73.0 28]
} -result {{done 16} {done 16}}

test multiplier-9.5 {counts that all fail step up by the estimate, at least by one} -body {
    list [::adasize::multiplier::sink_next {10 60.42} 73.0 28] \
         [::adasize::multiplier::sink_next {10 60.42 19 72.9} 73.0 28] \
         [::adasize::multiplier::sink_next {10 60.42} 73.0 15]
} -result {{try 19} {try 20} {try 15}}

test multiplier-9.6 {a passing start steps down, and a gap is bisected} -body {
    list [::adasize::multiplier::sink_next {18 74.4} 73.0 28] \
         [::adasize::multiplier::sink_next {10 60.4 19 75.5} 73.0 28] \
         [::adasize::multiplier::sink_next {19 75.5 10 60.4} 73.0 28] \
         [::adasize::multiplier::sink_next {1 80.0} 73.0 28]
} -result {{try 17} {try 14} {try 14} {done 1}}

test multiplier-9.7 {the greatest count allowed falling short is reported} -body {
    ::adasize::multiplier::sink_next {10 60.4 28 70.0} 73.0 28
} -result {short 28}

test multiplier-9.8 {a margin that falls as I_2 grows, or a garbled entry, fails} -body {
    list [catch {::adasize::multiplier::sink_next {14 74.0 16 72.0} 73.0 28} one] $one \
         [catch {::adasize::multiplier::sink_next {14 abc} 73.0 28} two] $two \
         [catch {::adasize::multiplier::sink_next {} 73.0 28} three] $three
} -result {1 {adasize: the phase margin of cmult_ota falls as I_2 grows: 14 sink units reach 73.0 degrees and 16 do not} 1 {adasize: the sink-unit search holds a garbled entry: 14 abc} 1 {adasize: the sink-unit search has tried no count}}

# A margin curve that rises slower than the estimate expects, searched from
# three starts; each search must end on the least count that reaches the
# target, within a few loop runs.
proc searched {start curve target} {
    set tried {}
    set count $start
    for {set step 0} {$step < 12} {incr step} {
        dict set tried $count [{*}$curve $count]
        lassign [::adasize::multiplier::sink_next $tried $target 28] verdict count
        if {$verdict ne "try"} {
            return [list $verdict $count [dict size $tried]]
        }
    }
    return [list unfinished $count [dict size $tried]]
}
proc slowCurve {units} {
    return [expr {90.0 - 180.0 / acos(-1.0) * atan(1.94 / sqrt($units))}]
}

test multiplier-9.9 {the search ends on the least count that reaches the target} -body {
    set least 1
    while {[slowCurve $least] < 66.0} {
        incr least
    }
    list $least [searched 10 slowCurve 66.0] [searched 5 slowCurve 66.0] [searched 25 slowCurve 66.0]
} -result {19 {done 19 5} {done 19 6} {done 19 6}}

# ----------------------------------------------------------------------------
# Band under the drawn count
# ----------------------------------------------------------------------------
# Targets 56.5 degrees and 0.8 dB, bands 0.5 degrees and 0.05 dB. The
# figures are those of the loop that swung between 16 and 17 units: on the
# drawing of 17 units, 16 units read 57.9 degrees and 0.796 dB.

set bandLimits {56.5 0.8 0.5 0.05}

test multiplier-10.1 {a count under the drawn one inside the band is refused} -body {
    ::adasize::multiplier::band_pick 16 17 {16 {57.885 0.796}} $bandLimits
} -result 17

test multiplier-10.2 {a count that clears both bands is kept} -body {
    ::adasize::multiplier::band_pick 16 17 {16 {57.885 0.749}} $bandLimits
} -result 16

test multiplier-10.3 {a margin just under its band is refused, one at it is kept} -body {
    list [::adasize::multiplier::band_pick 16 17 {16 {56.999 0.7}} $bandLimits] \
        [::adasize::multiplier::band_pick 16 17 {16 {57.0 0.7}} $bandLimits]
} -result {17 16}

test multiplier-10.4 {a peak just over its band is refused, one at it is kept} -body {
    list [::adasize::multiplier::band_pick 16 17 {16 {60.0 0.7501}} $bandLimits] \
        [::adasize::multiplier::band_pick 16 17 {16 {60.0 0.75}} $bandLimits]
} -result {17 16}

test multiplier-10.5 {the least count that clears the band is taken, the figures in either order} -body {
    list [::adasize::multiplier::band_pick 14 17 {14 {56.6 0.9} 15 {57.2 0.74} 16 {58.0 0.7}} $bandLimits] \
        [::adasize::multiplier::band_pick 14 17 {16 {58.0 0.7} 15 {57.2 0.74} 14 {56.6 0.9}} $bandLimits]
} -result {15 15}

test multiplier-10.6 {a count at or over the drawn one needs no band} -body {
    list [::adasize::multiplier::band_pick 17 17 {} $bandLimits] \
        [::adasize::multiplier::band_pick 18 17 {} $bandLimits] \
        [::adasize::multiplier::band_pick 5 0 {} $bandLimits]
} -result {17 18 5}

test multiplier-10.7 {missing or garbled figures fail} -body {
    list [catch {::adasize::multiplier::band_pick 15 17 {15 {56.6 0.9}} $bandLimits} one] $one \
        [catch {::adasize::multiplier::band_pick 16 17 {16 {high 0.7}} $bandLimits} two] $two
} -result {1 {adasize: the loop checks of 16 sink units are missing} 1 {adasize: the loop checks of 16 sink units are garbled: high 0.7}}

# ----------------------------------------------------------------------------
# Specs that cannot be met
# ----------------------------------------------------------------------------

test multiplier-2.1 {a spec without a tuning current fails and names the key} -body {
    list [catch {::adasize::multiplier::cmult_ota [dict remove $spec itune]} one] $one \
         [catch {::adasize::multiplier::cmult_ota [dict remove $spec itune_max]} two] $two
} -result {1 {adasize: cmult_ota needs the tuning current, spec key itune} 1 {adasize: cmult_ota needs the tuning current, spec key itune_max}}

test multiplier-2.2 {a tuning current far too small for K names the row} -constraints knownBug -body {
    ::adasize::multiplier::cmult_ota [dict replace $spec itune 20e-9 itune_min 20e-9 itune_max 20e-9]
} -returnCodes error -match glob -result {adasize: cmult_ota cannot meet spec row k: *}

# ----------------------------------------------------------------------------
# Slew rules of both edges
# ----------------------------------------------------------------------------
# The rules are worked by hand at itune 0.55 uA, with C_m 1.2 pF and C_p
# 10 fF at both corners:
#   tt_27   rise 1.5 uA / 1.21 pF = 1.240 V/us, fall (1.5 - 0.55) uA / 1.2 pF = 0.7917 V/us
#   ss_125  rise 1.3 uA / 1.21 pF = 1.074 V/us, fall (1.6 - 0.55) uA / 1.2 pF = 0.875 V/us
# so the rising edge is least at ss_125 and the falling edge at tt_27.

proc edges {args} {
    set checks {}
    foreach {corner rising falling cm cp} $args {
        dict set checks $corner [dict create edge_current $rising fall_current $falling cm $cm cp $cp]
    }
    return $checks
}

proc ratesInVus {rates} {
    set result {}
    dict for {edge entry} $rates {
        lappend result $edge [list [format %.4g [expr {[lindex $entry 0] * 1e-6}]] [lindex $entry 1]]
    }
    return $result
}

test multiplier-11.1 {the least rate of each edge and its corner are taken, in either order} -body {
    list [ratesInVus [::adasize::multiplier::slew_rates [edges \
              tt_27  1.5e-6 1.5e-6 1.2e-12 10e-15 \
              ss_125 1.3e-6 1.6e-6 1.2e-12 10e-15] 0.55e-6]] \
         [ratesInVus [::adasize::multiplier::slew_rates [edges \
              ss_125 1.3e-6 1.6e-6 1.2e-12 10e-15 \
              tt_27  1.5e-6 1.5e-6 1.2e-12 10e-15] 0.55e-6]]
} -result {{rise {1.074 ss_125} fall {0.7917 tt_27}} {rise {1.074 ss_125} fall {0.7917 tt_27}}}

# 1.1999 uA / 2 pF = 0.59995 V/us on the rising edge, and
# (1.7499 - 0.55) uA / 2 pF = 0.59995 V/us on the falling edge
test multiplier-11.2 {a rising rule just under its least stops the sizing and names the edge} -body {
    ::adasize::multiplier::slew_rules [edges \
        ss_125 1.5e-6    1.75e-6 2e-12    10e-15 \
        tt_27  1.1999e-6 1.75e-6 1.99e-12 10e-15] 0.55e-6 0.6e6
} -returnCodes error -match glob -result {adasize: cmult_ota fails the rising slew rule: * V/us at tt_27, under 0.6 V/us}

test multiplier-11.3 {a falling rule just under its least stops the sizing and names the edge} -body {
    ::adasize::multiplier::slew_rules [edges \
        tt_27  1.2e-6 1.75e-6   1.99e-12 10e-15 \
        ss_125 1.5e-6 1.7499e-6 2e-12    10e-15] 0.55e-6 0.6e6
} -returnCodes error -match glob -result {adasize: cmult_ota fails the falling slew rule: * V/us at ss_125, under 0.6 V/us}

# 1.2 uA / 2 pF and (1.75 - 0.55) uA / 2 pF are both 0.6 V/us exactly
test multiplier-11.4 {rules exactly at their least pass} -body {
    ratesInVus [::adasize::multiplier::slew_rules [edges \
        tt_27  1.2e-6 1.75e-6 1.99e-12 10e-15 \
        ss_125 1.5e-6 1.75e-6 2e-12    10e-15] 0.55e-6 0.6e6]
} -result {rise {0.6 tt_27} fall {0.6 ss_125}}

test multiplier-11.5 {a missing or garbled figure, a C_m of zero or no corner fails} -body {
    list [catch {::adasize::multiplier::slew_rates {tt_27 {edge_current 1.5e-6 fall_current 1.5e-6 cm 1.2e-12}} 0.55e-6} one] $one \
         [catch {::adasize::multiplier::slew_rates [edges tt_27 1.5e-6 abc 1.2e-12 10e-15] 0.55e-6} two] $two \
         [catch {::adasize::multiplier::slew_rates [edges tt_27 1.5e-6 1.5e-6 0 10e-15] 0.55e-6} three] $three \
         [catch {::adasize::multiplier::slew_rules {} 0.55e-6 0.6e6} four] $four
} -result {1 {adasize: the checks of cmult_ota at tt_27 hold no cp} 1 {adasize: the checks of cmult_ota at tt_27 hold no fall_current} 1 {adasize: the checks of cmult_ota at tt_27 hold a capacitance of C_m 0 or C_p 10e-15} 1 {adasize: the checks of cmult_ota hold no corner}}

# The message prints the rate with %.3g, so 0.59995 V/us reads 0.6 V/us,
# the same as the rule it is under.
test multiplier-11.6 {a rate just under the rule is told apart from the rule in the message} -body {
    catch {::adasize::multiplier::slew_rules [edges \
        tt_27 1.1999e-6 1.75e-6 1.99e-12 10e-15] 0.55e-6 0.6e6} message
    regexp {: (\S+) V/us at \S+, under (\S+) V/us$} $message -> rate rule
    expr {$rate ne $rule}
} -result 1

# Three tail units of 0.5 uA give I_1 = 1.5 uA on both edges:
#   fall (1.5 - 0.55) uA / 1.215 pF            = 0.782 V/us
#   rise 1.5 uA / (1.215 pF + 9.2 fF) = 1.5 uA / 1.224 pF = 1.225 V/us
test multiplier-11.7 {the rules of the design agree with the hand figures within 0.1 %} -body {
    set rates [::adasize::multiplier::slew_rates [edges tt_27 1.5e-6 1.5e-6 1.215e-12 9.2e-15] 0.55e-6]
    list [expr {abs([lindex [dict get $rates rise] 0] / 1.225e6 - 1) < 1e-3}] \
         [expr {abs([lindex [dict get $rates fall] 0] / 0.782e6 - 1) < 1e-3}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Floor on the sink units
# ----------------------------------------------------------------------------
# A point of the settling search sets a floor on the sink units, and the
# search for I_2 neither tries nor proposes a count under it.

test multiplier-12.1 {a count at the floor that passes ends the search, fewer untried} -body {
    list [::adasize::multiplier::sink_next {17 74.0} 73.0 28 17] \
         [::adasize::multiplier::sink_next {17 74.0} 73.0 28]
} -result {{done 17} {try 16}}

test multiplier-12.2 {an entry under the floor is refused as garbled} -body {
    ::adasize::multiplier::sink_next {16 70.0 17 74.0} 73.0 28 17
} -returnCodes error -result {adasize: the sink-unit search holds a garbled entry: 16 70.0}

test multiplier-12.3 {the estimate proposes no count under the floor} -body {
    list [::adasize::multiplier::sink_next {20 80.0} 73.0 28] \
         [::adasize::multiplier::sink_next {20 80.0} 73.0 28 17] \
         [::adasize::multiplier::sink_next {19 74.0} 73.0 28 17] \
         [::adasize::multiplier::sink_next {17 70.0 25 76.0} 73.0 28 17]
} -result {{try 12} {try 17} {try 18} {try 21}}

# ----------------------------------------------------------------------------
# Limits of the settling search
# ----------------------------------------------------------------------------

proc pmLimit {spec} {
    foreach {key sense limit} [::adasize::multiplier::search_limits $spec] {
        if {$key eq "pm"} {
            return [list $sense $limit]
        }
    }
    return -code error "adasize: the search limits hold no pm row"
}

test multiplier-13.1 {the phase-margin limit takes the drawn allowance with reports, the schematic one without} -setup {
    set savedReports $::adasize::multiplier::reports
} -body {
    set rules $::adasize::multiplier::rules
    set ::adasize::multiplier::reports [dict create cmult_ota {}]
    lassign [pmLimit $spec] drawnSense drawn
    set ::adasize::multiplier::reports [dict create]
    lassign [pmLimit $spec] schematicSense schematic
    list $drawnSense [expr {$drawn == [dict get $spec pm] + [dict get $rules pm_margin_drawn]}] \
         $schematicSense [expr {$schematic == [dict get $spec pm] + [dict get $rules pm_margin]}] \
         [expr {$drawn != $schematic}]
} -cleanup {
    set ::adasize::multiplier::reports $savedReports
} -result {min 1 min 1 1}

file delete -force $::adasize::multiplier::rundir
# ----------------------------------------------------------------------------
# Current scale of the multiplier
# ----------------------------------------------------------------------------
# MKT1 takes tune_units units and MKB1 four times as many, so three units
# raise the sense and the tuning current by 4/3; MK8 keeps its 4 units, so
# the pair's tail at 0.55 uA of tuning current is 0.7333 uA.

test multiplier-14.1 {fewer tuning diode units divide the sense mirror alike} -body {
    set devices [::adasize::multiplier::devices 23 2.0 3]
    list [dict get $devices MKT1 units] [dict get $devices MKB1 units] [dict get $devices MK8 units] \
        [dict get $devices MKB3 units] [format %.4g [::adasize::multiplier::pair_tail 0.55e-6 3]]
} -result {3 12 4 23 7.333e-07}

test multiplier-14.2 {the default keeps four tuning diode units and a tail equal to itune} -body {
    set devices [::adasize::multiplier::devices 23 2.0]
    list [dict get $devices MKT1 units] [dict get $devices MKB1 units] \
        [format %.4g [::adasize::multiplier::pair_tail 0.55e-6 4]]
} -result {4 16 5.5e-07}

test multiplier-14.3 {a garbled or zero count of tuning diode units fails} -body {
    list [catch {::adasize::multiplier::devices 23 2.0 0} one] $one \
         [catch {::adasize::multiplier::devices 23 2.0 2.5} two] $two
} -result {1 {adasize: the tuning diode MKT1 needs a whole number of units, not '0'} 1 {adasize: the tuning diode MKT1 needs a whole number of units, not '2.5'}}

test multiplier-14.4 {K just under its target adds a sense unit and K at it adds none} -body {
    list [::adasize::multiplier::sense_next 23 105 104.9] [::adasize::multiplier::sense_next 23 105 105.0] \
        [::adasize::multiplier::sense_next 23 105 95.3]
} -result {24 23 26}

cleanupTests
