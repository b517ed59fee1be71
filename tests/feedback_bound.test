# ============================================================================
# feedback_bound.test  capacitive-feedback bound against ngspice
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::feedbackBound {
    variable cell [file join $benchkit::root netlists cmult_ota.spice]
    variable multiplier [file join $benchkit::root netlists cap_multiplier.spice]

    # Sweep and verdict: sides in um, swing in mV, end and top in V
    variable sides       {2.5 3 3.5 4 5 6}
    variable swingLimit  1.0
    variable endLimit    0.01
    variable stepTop     0.91
    variable cload       5e-12

    # Accepted ratio of measured to predicted critical C_p, either way
    variable factor      1.6

    # Geometry of the MiM instance NAME as {w l}
    proc mimGeometry {netlist name} {
        set found {}
        foreach line [split $netlist \n] {
            if {[regexp -nocase "^${name}\\s.*\\msky130_fd_pr__cap_mim_m3_1\\s(.*)\$" $line -> rest]} {
                if {![regexp {\mw=(\S+)} $rest -> width] || ![regexp {\ml=(\S+)} $rest -> length]} {
                    return -code error "adasize: $name without w and l: $line"
                }
                lappend found [list $width $length]
            }
        }
        if {[llength $found] != 1} {
            return -code error "adasize: [llength $found] MiM instances named $name in the netlist"
        }
        return [lindex $found 0]
    }

    # C_p is changed on its one unit only, so a split C_p is refused.
    proc withSide {netlist side} {
        set units [regexp -all -nocase -line {^XCP_\S+\s} $netlist]
        if {$units != 1} {
            return -code error "adasize: C_p has $units units, not 1"
        }
        mimGeometry $netlist XCP_1
        set lines {}
        foreach line [split $netlist \n] {
            if {[regexp -nocase {^XCP_1\s} $line]} {
                regsub {\mw=\S+} $line "w=$side" line
                regsub {\ml=\S+} $line "l=$side" line
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    proc mimOf {geometry} {
        ::adasize::sizing::mim_capacitance {*}$geometry
    }

    # Unity-gain follower of the copy, with CONTROL as its control lines
    proc deck {source control} {
        variable cload
        join [list \
            "* feedback_bound.sp   cmult_ota copy in unity gain" \
            ".lib sky130.lib.spice tt" \
            ".include cmult_ota.spice" \
            ".temp 27" \
            "vsup   vdd    0      1.8" \
            "vgnd   vss    0      0" \
            "iref   vdd    ibias  0.5u" \
            "itune  vdd    itune  0.5u" \
            "vinp   vinp   0      $source" \
            "cload  vout   0      [benchkit::spiceNumber $cload]" \
            "xdut   vinp vout vout ibias itune vdd vss cmult_ota" \
            ".control" \
            "set num_threads=1" \
            {*}$control \
            ".endc" \
            ".end" \
            ""] \n
    }

    # A latched output has no swing either, so a run that decays must also
    # end near the top of the step.
    proc decays {name} {
        variable swingLimit
        variable endLimit
        variable stepTop
        set swing [benchkit::figure $name swing_mv]
        set end [benchkit::figure $name vout_end]
        expr {$swing < $swingLimit && abs($end - $stepTop) < $endLimit}
    }

    # C_p at which C_p (1 + K) meets the critical C_eq. The critical C_eq
    # holds C_p itself, so it is solved by repetition from START.
    proc criticalCp {cx cm k start} {
        variable cload
        set cp $start
        for {set step 0} {$step < 50} {incr step} {
            set next [expr {[::adasize::equations::feedback_critical_ceq $cx $cload $cm $cp] / (1.0 + $k)}]
            if {abs($next - $cp) <= 1e-9 * $cp} {
                return $next
            }
            set cp $next
        }
        return -code error "adasize: the critical C_p did not converge (last [format %.4g $cp] F)"
    }
}

# ----------------------------------------------------------------------------
# Helper input checks
# ----------------------------------------------------------------------------

set sample [join {
    {XCP_1    top s sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3}
    {XMK1_1   d1 g t vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1}
    {}
} \n]

test feedback-0.1 {only the geometry of XCP_1 is changed} -body {
    feedbackBound::withSide $sample 3.5
} -result [join {
    {XCP_1    top s sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5}
    {XMK1_1   d1 g t vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1}
    {}
} \n]

test feedback-0.2 {a C_p split into two units is refused} -body {
    feedbackBound::withSide "$sample[string map {XCP_1 XCP_2} $sample]" 3
} -returnCodes error -result {adasize: C_p has 2 units, not 1}

test feedback-0.3 {a C_p without its geometry is refused} -body {
    feedbackBound::withSide "XCP_1 top s sky130_fd_pr__cap_mim_m3_1 w=5.3\n" 3
} -returnCodes error -match glob -result {adasize: XCP_1 without w and l: *}

test feedback-0.4 {the MiM capacitance of a 3 um side is 2 fF/um2 on 3.15 um} -body {
    format %.4e [feedbackBound::mimOf {3 3}]
} -result 1.9845e-14

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

benchkit::start [file join $benchkit::root build run feedback_bound.[pid]]

namespace eval ::feedbackBound {
    variable cellText [benchkit::readFile $cell]
    variable multiplierText [benchkit::readFile $multiplier]
    variable cellCopy [file join $benchkit::runs cmult_ota.spice]
    benchkit::writeFile $cellCopy $cellText

    variable pair [benchkit::unitSum $multiplierText MK1 sky130_fd_pr__nfet_01v8 gm xdut.xmul]
    variable diode [benchkit::unitSum $multiplierText MK7 sky130_fd_pr__pfet_01v8 gm xdut.xmul]
    variable diodeOutput [benchkit::unitSum $multiplierText MK7 sky130_fd_pr__pfet_01v8 gds xdut.xmul]
    variable driverGates [benchkit::unitSum $cellText M5 sky130_fd_pr__pfet_01v8 cgg]

    # 10 mV step at 2 us, swing over the last third of 40 us
    variable step {pwl(0 0.9 2u 0.9 2.001u 0.91)}
    variable stepControl {
        {tran 10n 40u}
        {meas tran swing_top max v(vout) from=26.667u to=40u}
        {meas tran swing_bottom min v(vout) from=26.667u to=40u}
        {meas tran vout_end find v(vout) at=40u}
        {let swing_mv = 1e3*(swing_top - swing_bottom)}
        {print swing_mv}
    }

    variable jobs [dict create]
    foreach side $sides {
        set copy [file join $benchkit::runs cap_multiplier_$side.spice]
        benchkit::writeFile $copy [withSide $multiplierText $side]
        dict set jobs step_$side [benchkit::kitDeck [deck $step $stepControl] tt [list $copy $cellCopy]]
    }

    # The operating point does not depend on C_p, so the copy of the
    # first side serves.
    variable opControl [list \
        op \
        "let gm_pair = $pair" \
        "let gm_diode = $diode" \
        "let gds_diode = $diodeOutput" \
        "let cgg_driver = $driverGates" \
        {print gm_pair} \
        {print gm_diode} \
        {print gds_diode} \
        {print cgg_driver}]
    dict set jobs op [benchkit::kitDeck [deck 0.9 $opControl] tt \
        [list [file join $benchkit::runs cap_multiplier_[lindex $sides 0].spice] $cellCopy]]
}

benchkit::runBatch $feedbackBound::jobs 2

# ----------------------------------------------------------------------------
# Critical C_p
# ----------------------------------------------------------------------------
# The step runs find the first side whose output stops decaying, and the
# measured critical C_p is the geometric mean of the MiM capacitances on
# either side of it. The prediction takes K = g_mK/(g_m7 + g_ds7) and C_X
# as the gates of M5 at the operating point, with C_L and the committed
# C_m, and solves C_p (1 + K) = C_eq,crit.

# At the settling search's point (19 sink units, C_m 26 um, MKT1 at 3
# units) the boundary lies between 3 and 3.5 um (23.0 fF) against 30.7 fF
# predicted, a ratio of 0.75. With 17 sink units and 23 sense units, the
# sizing before the search, the 3 um side kept a swing of 1.06 mV against
# the limit of 1 mV, so the boundary lay between 2.5 and 3 um (16.7 fF)
# against 30.9 fF predicted, a ratio of 0.54. With 18 sink units and 21
# sense units it lay between 3 and 3.5 um (23.0 fF against 33.5 fF, 0.69),
# with 10 units between 2.5 and 3 um (16.7 fF against 34.5 fF, 0.48), and
# on the cells before the catch of G (C_m 22.88 um) at 30.3 fF against
# 33.5 fF.
test feedback-1.1 {the ngspice boundary lies within a factor of 1.6 of the predicted critical C_p} -body {
    namespace eval ::feedbackBound {
        set k [expr {[benchkit::figure op gm_pair]
            / ([benchkit::figure op gm_diode] + [benchkit::figure op gds_diode])}]
        set cx [benchkit::figure op cgg_driver]
        set cm [mimOf [mimGeometry $cellText XCM_1]]
        set predicted [criticalCp $cx $cm $k [mimOf [mimGeometry $multiplierText XCP_1]]]

        puts [format "  %-8s %-10s %-10s %-10s %s" side C_p swing end verdict]
        set verdicts {}
        foreach side $sides {
            set verdict [expr {[decays step_$side] ? "decays" : "stops decaying"}]
            lappend verdicts $verdict
            puts [format "  %-8s %-10s %-10s %-10s %s" "$side um" \
                "[format %.1f [expr {1e15 * [mimOf [list $side $side]]}]] fF" \
                "[format %.3g [benchkit::figure step_$side swing_mv]] mV" \
                "[format %.4f [benchkit::figure step_$side vout_end]] V" $verdict]
        }
        puts [format "  K %.1f, C_X %.1f fF, C_m %.3f pF, predicted critical C_p %.1f fF" \
            $k [expr {1e15 * $cx}] [expr {1e12 * $cm}] [expr {1e15 * $predicted}]]

        set first [lsearch -exact $verdicts "stops decaying"]
        if {$first < 0} {
            error "every side from [lindex $sides 0] to [lindex $sides end] um decays"
        }
        if {$first == 0} {
            error "every side from [lindex $sides 0] to [lindex $sides end] um stops decaying"
        }
        if {[lsearch -exact [lrange $verdicts $first end] decays] >= 0} {
            error "the verdicts do not change once: $verdicts"
        }
        set below [mimOf [lrepeat 2 [lindex $sides [expr {$first - 1}]]]]
        set above [mimOf [lrepeat 2 [lindex $sides $first]]]
        set measured [expr {sqrt($below * $above)}]
        puts [format "  measured critical C_p %.1f fF (%.1f to %.1f fF), measured over predicted %.3f" \
            [expr {1e15 * $measured}] [expr {1e15 * $below}] [expr {1e15 * $above}] \
            [expr {$measured / $predicted}]]
        expr {$measured <= $factor * $predicted && $predicted <= $factor * $measured}
    }
} -result 1

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
