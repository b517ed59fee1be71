# ============================================================================
# step_measure.test    step bench figures on piecewise-linear outputs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::stepMeasure {
    # Stand-in whose output follows a piecewise-linear waveform of time,
    # given as pairs of time and level. The pwl of a B source carries its
    # last slope on, so the last level is held to the end of the run.
    proc waveCell {points} {
        set values {}
        foreach {time level} $points {
            lappend values [benchkit::spiceNumber [::adasize::util::number $time]] \
                [benchkit::spiceNumber [::adasize::util::number $level]]
        }
        lappend values 1 [lindex $values end]
        benchkit::standInCell [list "bout   vout vss v=pwl(time, [join $values {, }])"]
    }
}

benchkit::start [file join $benchkit::root build run benchtests step_measure.[pid]]

# ----------------------------------------------------------------------------
# Helper checks
# ----------------------------------------------------------------------------

test measure-1.1 {a bench without its netlist include is refused} -body {
    benchkit::standInDeck "title\n.lib x tt\n.control\nop\n.endc\n.end" {}
} -returnCodes error -result {adasize: bench needs one .lib and one .include line, found 1 and 0}

test measure-1.2 {the generated step deck keeps its stimulus and loses the PDK lines} -body {
    set deck [benchkit::standInDeck [benchkit::benchDeck step] STANDIN]
    list [lindex [split $deck \n] 0] [regexp -line {^\.(lib|include)\s} $deck] \
        [regexp -line {^vstep\s} $deck]
} -result {{miller_ota step response in inverting unity gain} 0 1}

test measure-1.3 {a garbled level in the waveform is refused} -body {
    stepMeasure::waveCell {0 0.4 1u 0.4x}
} -returnCodes error -result {adasize: not a number: '0.4x'}

# ----------------------------------------------------------------------------
# Slew and settling
# ----------------------------------------------------------------------------
# The output steps between 0.4 V and 1.4 V, rising at 1 us and falling at
# 26 us. Each edge moves 0.2 V in 1 us, then the 0.6 V from 20 % to 80 % of
# the step at 1 V/us or 0.5 V/us, then the last 0.2 V in 1 us. The slews are
# those middle rates, and a bench reading other levels gets a mix of rates.
# An edge re-enters the 1 mV band 5 ns before its end, 2.595 us after its
# start for the fast edge and 3.195 us for the slow one.

benchkit::measure step fast_rise [stepMeasure::waveCell {
    0      0.4
    1u     0.4
    2u     0.6
    2.6u   1.2
    3.6u   1.4
    26u    1.4
    27u    1.2
    28.2u  0.6
    29.2u  0.4
}]

benchkit::measure step fast_fall [stepMeasure::waveCell {
    0      0.4
    1u     0.4
    2u     0.6
    3.2u   1.2
    4.2u   1.4
    26u    1.4
    27u    1.2
    27.6u  0.6
    28.6u  0.4
}]

test measure-2.1 {rising edge of 1 V/us and falling edge of 0.5 V/us} -body {
    list [benchkit::near [benchkit::figure fast_rise slew_rise_v_per_us] 1.0 0.01] \
        [benchkit::near [benchkit::figure fast_rise slew_fall_v_per_us] 0.5 0.01]
} -result {1 1}

test measure-2.2 {rising edge of 0.5 V/us and falling edge of 1 V/us} -body {
    list [benchkit::near [benchkit::figure fast_fall slew_rise_v_per_us] 0.5 0.01] \
        [benchkit::near [benchkit::figure fast_fall slew_fall_v_per_us] 1.0 0.01]
} -result {1 1}

test measure-2.3 {settling taken from the slower falling edge} -body {
    benchkit::within [benchkit::figure fast_rise settle_us] 3.195 0.01
} -result 1

test measure-2.4 {settling taken from the slower rising edge} -body {
    benchkit::within [benchkit::figure fast_fall settle_us] 3.195 0.01
} -result 1

test measure-2.5 {clean ramps print no dip and no error} -body {
    list [benchkit::figure fast_rise dip_mv] [benchkit::remarks fast_rise]
} -result {0.0 {}}

# ----------------------------------------------------------------------------
# Recovery dip
# ----------------------------------------------------------------------------
# Each edge ends in a pull-back that returns to the final level. Settling
# ends 1 mV short of the return, which the return rate (35, 40 or 20 mV/us)
# turns into a time ahead of the return.
#
#   run       edge     ramp end  dip     return   settle_us
#   rise_dip  rising   2 us      35 mV   4 us     2.971
#   rise_dip  falling  27 us     20 mV   28.5 us  2.475
#   fall_dip  rising   2 us      20 mV   4 us     2.950
#   fall_dip  falling  28 us     35 mV   30 us    3.971

benchkit::measure step rise_dip [stepMeasure::waveCell {
    0      0.4
    1u     0.4
    2u     1.4
    3u     1.365
    4u     1.4
    26u    1.4
    27u    0.4
    28u    0.42
    28.5u  0.4
}]

benchkit::measure step fall_dip [stepMeasure::waveCell {
    0    0.4
    1u   0.4
    2u   1.4
    3u   1.38
    4u   1.4
    26u  1.4
    28u  0.4
    29u  0.435
    30u  0.4
}]

test measure-3.1 {larger dip on the rising edge} -body {
    benchkit::within [benchkit::figure rise_dip dip_mv] 35.0 0.5
} -result 1

test measure-3.2 {larger dip on the falling edge} -body {
    benchkit::within [benchkit::figure fall_dip dip_mv] 35.0 0.5
} -result 1

test measure-3.3 {settling waits for the rising edge to stay in the band} -body {
    benchkit::within [benchkit::figure rise_dip settle_us] 2.971 0.01
} -result 1

test measure-3.4 {settling waits for the falling edge to stay in the band} -body {
    benchkit::within [benchkit::figure fall_dip settle_us] 3.971 0.01
} -result 1

# ----------------------------------------------------------------------------
# Edges short of 80 %
# ----------------------------------------------------------------------------
# Ramps of 1 V/us on the rise and 0.5 V/us on the fall that stop at 81 % or
# 79 % of the 1 V step. At 81 % both slews are the ramp rates. At 79 % the
# edge never reaches its 80 % level, which leaves out its own slew and the
# settling time and dip of the run. The fall of rise_79 goes on to 0.3 V,
# so that its own 80 % level (0.39 V) is reached and only the rise is short.

benchkit::measure step reach_81 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    1.81u   1.21
    26u     1.21
    27.62u  0.4
}]

benchkit::measure step rise_79 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    1.79u   1.19
    26u     1.19
    27.78u  0.3
}]

benchkit::measure step fall_79 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    2u      1.4
    26u     1.4
    27.58u  0.61
}]

test measure-4.1 {edges stopping at 81 % of the step give their slews} -body {
    list [benchkit::near [benchkit::figure reach_81 slew_rise_v_per_us] 1.0 0.01] \
        [benchkit::near [benchkit::figure reach_81 slew_fall_v_per_us] 0.5 0.01] \
        [benchkit::remarks reach_81]
} -result {1 1 {}}

test measure-4.2 {rising edge stopping at 79 % prints no rising slew, settling or dip} -body {
    list [lsort [dict keys [benchkit::figures rise_79]]] [benchkit::remarks rise_79]
} -result {slew_fall_v_per_us {{error: the rising edge did not reach 80 % of its step}}}

test measure-4.3 {falling edge stopping at 79 % prints no falling slew, settling or dip} -body {
    list [lsort [dict keys [benchkit::figures fall_79]]] [benchkit::remarks fall_79]
} -result {slew_rise_v_per_us {{error: the falling edge did not reach 80 % of its step}}}

test measure-4.4 {falling edge beside a short rise keeps its 0.5 V/us slew} -body {
    benchkit::near [benchkit::figure rise_79 slew_fall_v_per_us] 0.5 0.01
} -result 1

test measure-4.5 {rising edge beside a short fall keeps its 1 V/us slew} -body {
    benchkit::near [benchkit::figure fall_79 slew_rise_v_per_us] 1.0 0.01
} -result 1

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
