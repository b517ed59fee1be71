# ============================================================================
# compare.test         sizing figures beside the signed-off figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

# Sizing figures are SI (seconds, amperes, V/s); the report's are in its
# rows' units.
set corners {
    tt_27  {pm_nominal 65.9 pm_greatest 65.7 peaking_db_nominal 0.34 peaking_db_greatest 0.40
            ugf_nominal 1.125e6 slew_rise_max 0.9e6 slew_fall_max 0.8e6 settle_max 11e-6
            idd 12.0e-6 idd_greatest 13.0e-6 k_min 110.0 k_tune_ratio 1.9}
    ff_125 {pm_nominal 59.9 pm_greatest 59.8 peaking_db_nominal 0.65 peaking_db_greatest 0.69
            ugf_nominal 1.08e6 slew_rise_max 1.2e6 slew_fall_max 1.0e6 settle_max 9e-6
            idd 13.5e-6 idd_greatest 14.0e-6 k_min 102.0 k_tune_ratio 1.8}
}

proc row {value unit where} {
    dict create value $value unit $unit limit "" where $where status pass
}

# ============================================================================
# Worst over corners
# ============================================================================

foreach {case order} {
    lower-first  {a {pm 50.0} b {pm 60.0}}
    lower-second {b {pm 60.0} a {pm 50.0}}
} {
    test compare-1.1.$case "the least is picked in either order ($case)" -body {
        ::adasize::compare::worst $order pm min
    } -result {50.0 a}
    test compare-1.2.$case "the greatest is picked in either order ($case)" -body {
        ::adasize::compare::worst $order pm max
    } -result {60.0 b}
}

test compare-1.3 {a corner without the figure fails} -body {
    ::adasize::compare::worst {a {pm 50.0} b {ugf 1e6}} pm min
} -returnCodes error -result {adasize: the sizing's figures at b hold no pm}

test compare-1.4 {a garbled figure fails} -body {
    ::adasize::compare::worst {a {pm 50.0} b {pm fifty}} pm min
} -returnCodes error -result {adasize: the sizing's pm at b is not a number: 'fifty'}

test compare-1.5 {no corners fail} -body {
    ::adasize::compare::worst {} pm min
} -returnCodes error -result {adasize: the sizing holds no corner}

# ============================================================================
# Table
# ============================================================================

test compare-2.1 {the signed-off figure is set beside the sizing's at the same corner} -body {
    set report [dict create rows [dict create phase_margin [row 59.49 deg ff_125]]]
    set line [lindex [::adasize::compare::table [dict create design [dict create corners $corners]] $report] 0]
    list [dict get $line sizing] [dict get $line sizing_worst] [format %.4f [dict get $line gap]]
} -result {59.9 {59.9 ff_125} -0.0068}

# 14.24 us signed off against 9 us in the sizing: +58.2 %, in us
test compare-2.2 {a figure in another unit is scaled to the row's} -body {
    set report [dict create rows [dict create settling_itune_max [row 14.24 us ff_125] \
        supply_current_itune_max [row 14.03 uA ff_125]]]
    lmap line [::adasize::compare::table [dict create design [dict create corners $corners]] $report] {
        list [format %.3f [dict get $line sizing]] [format %.3f [dict get $line gap]] [dict get $line sizing_worst]
    }
} -result {{9.000 0.582 {11.0 tt_27}} {14.000 0.002 {14.0 ff_125}}}

test compare-2.7 {a row run at a tuning current of its own is found by its corner} -body {
    set report [dict create rows [dict create phase_margin_itune_max [row 59.5 deg "ff_125 itune=550n"]]]
    set line [lindex [::adasize::compare::table [dict create design [dict create corners $corners]] $report] 0]
    list [dict get $line where] [dict get $line sizing]
} -result {ff_125 59.8}

test compare-2.3 {a row the sizing does not run is printed without a figure} -body {
    set report [dict create rows [dict create dc_gain [row 72.57 dB ss_m40] area [row 14128 um2 ""]]]
    lmap line [::adasize::compare::table [dict create design [dict create corners $corners]] $report] {
        list [dict get $line row] [dict get $line sizing]
    }
} -result {{dc_gain {}} {area {}}}

test compare-2.4 {a row worst at a corner the sizing did not run fails} -body {
    set report [dict create rows [dict create phase_margin [row 59.49 deg ss_125]]]
    ::adasize::compare::table [dict create design [dict create corners $corners]] $report
} -returnCodes error -result {adasize: the sizing did not run ss_125, where row phase_margin is worst}

test compare-2.5 {sizes without the sizing's figures fail} -body {
    ::adasize::compare::table {cell amp} [dict create rows {}]
} -returnCodes error -result {adasize: the sizes hold no figures of the sizing's checks}

test compare-2.6 {the printed table holds a line for each row} -body {
    set report [dict create rows [dict create phase_margin [row 59.49 deg ff_125] dc_gain [row 72.57 dB ss_m40]]]
    set text [::adasize::compare::render [::adasize::compare::table [dict create design [dict create corners $corners]] $report]]
    list [llength [split $text \n]] [regexp {phase_margin\s+deg\s+59.49\s+ff_125\s+59.9\s+59.9 ff_125\s+-0.7%} $text] \
        [regexp {dc_gain\s+dB\s+72.57\s+ss_m40\s+not run} $text]
} -result {3 1 1}

cleanupTests
