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
    # Piecewise-linear waveform of time, given as pairs of time and level.
    # The pwl of a B source carries its last slope on, so the last level is
    # held to the end of the run.
    proc wave {points} {
        set values {}
        foreach {time level} $points {
            lappend values [benchkit::spiceNumber [::adasize::util::number $time]] \
                [benchkit::spiceNumber [::adasize::util::number $level]]
        }
        lappend values 1 [lindex $values end]
        return "pwl(time, [join $values {, }])"
    }

    # Stand-in whose output follows a waveform
    proc waveCell {points} {
        benchkit::standInCell [list "bout   vout vss v=[wave $points]"]
    }

    # Stand-in of cmult_ota whose output and node G of its multiplier each
    # follow a waveform. G is an inner node of xmul, as in the real cell.
    proc tunedCell {output gate} {
        join [list \
            ".subckt multiplier_standin vss" \
            "bgate  g vss v=[wave $gate]" \
            ".ends multiplier_standin" \
            ".subckt cmult_ota vinp vinn vout ibias itune vdd vss" \
            "rbias  ibias vss 1meg" \
            "rtune  itune vss 1meg" \
            "bout   vout vss v=[wave $output]" \
            "xmul   vss multiplier_standin" \
            ".ends cmult_ota"] \n
    }

    # cmult_ota step bench as adasize writes it. The flow is not used,
    # because it writes every bench of the block and the kfactor bench needs
    # the sizes, which the step bench does not.
    proc tunedDeck {} {
        set spec [::adasize::spec::read [file join $benchkit::root specs cmult_ota.tcl]]
        set template [file join $::adasize::benches::templates step.sp]
        ::adasize::benches::render $template cmult_ota $spec specs/cmult_ota.tcl {} step
    }

    # The deck with its transient stopped at STOP
    proc cutAt {deck stop} {
        if {[regsub -line {^tran 2n 50u } $deck "tran 2n $stop " deck] != 1} {
            return -code error "adasize: step deck has no transient to 50 us"
        }
        return $deck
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

test measure-1.4 {the miller_ota step deck has no line of node G} -body {
    set deck [benchkit::benchDeck step]
    list [regexp -line {^\*tuned} $deck] [regexp {xmul|g_shift} $deck]
} -result {0 0}

test measure-1.5 {the cmult_ota step deck reads node G without the mark} -body {
    set deck [stepMeasure::tunedDeck]
    list [regexp -line {^\*tuned} $deck] [regexp -line {^let vgate = v\(xdut\.xmul\.g\)$} $deck] \
        [regexp -all -line {^  print g_shift_(rise|fall)_mv$} $deck]
} -result {0 1 2}

test measure-1.6 {a template line with an unknown mark is refused} -body {
    set template [file join $benchkit::runs marked.sp]
    benchkit::writeFile $template "title\n*tune let x = 1\n.end\n"
    set spec [::adasize::spec::read [file join $benchkit::root specs miller_ota.tcl]]
    ::adasize::benches::render $template miller_ota $spec specs/miller_ota.tcl
} -returnCodes error -match glob -result {adasize: bench template */marked.sp has a line with an unknown mark: \*tune let x = 1}

test measure-1.7 {a deck without the 50 us transient is not cut} -body {
    stepMeasure::cutAt "title\ntran 1n 10u\n.end" 20u
} -returnCodes error -result {adasize: step deck has no transient to 50 us}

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

test measure-2.6 {each edge settles on its own, the slower falling edge gives settle_us} -body {
    set rise [benchkit::figure fast_rise settle_rise_us]
    set fall [benchkit::figure fast_rise settle_fall_us]
    list [benchkit::within $rise 2.595 0.01] [benchkit::within $fall 3.195 0.01] \
        [expr {[benchkit::figure fast_rise settle_us] == max($rise, $fall)}]
} -result {1 1 1}

test measure-2.7 {each edge settles on its own, the slower rising edge gives settle_us} -body {
    set rise [benchkit::figure fast_fall settle_rise_us]
    set fall [benchkit::figure fast_fall settle_fall_us]
    list [benchkit::within $rise 3.195 0.01] [benchkit::within $fall 2.595 0.01] \
        [expr {[benchkit::figure fast_fall settle_us] == max($rise, $fall)}]
} -result {1 1 1}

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

test measure-3.5 {each edge of the dip runs settles at its own time} -body {
    list [benchkit::within [benchkit::figure rise_dip settle_rise_us] 2.971 0.01] \
        [benchkit::within [benchkit::figure rise_dip settle_fall_us] 2.475 0.01] \
        [benchkit::within [benchkit::figure fall_dip settle_rise_us] 2.950 0.01] \
        [benchkit::within [benchkit::figure fall_dip settle_fall_us] 3.971 0.01]
} -result {1 1 1 1}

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
# Settling near the end of the window
# ----------------------------------------------------------------------------
# The output rises at 1 V/us and enters the 1 mV band at 1.999 us, 0.999 us
# after the edge. A blip then lifts it 1.1 mV or 0.9 mV over its final level
# at 25.9 us, rising over 100 ns and falling back over 10 ns. The 1.1 mV blip
# leaves the band until 25.9 us + 10 ns * 0.1/1.1 = 25.901 us, which makes
# the rising edge settle at 24.90 us, to within one 2 ns step. The 0.9 mV
# blip stays inside, so the rise settles at 0.999 us. The fall, 1 V/us from
# 26 us, settles at 0.999 us.

benchkit::measure step blip_out [stepMeasure::waveCell {
    0        0.4
    1u       0.4
    2u       1.4
    25.8u    1.4
    25.9u    1.4011
    25.91u   1.4
    26u      1.4
    27u      0.4
}]

benchkit::measure step blip_in [stepMeasure::waveCell {
    0        0.4
    1u       0.4
    2u       1.4
    25.8u    1.4
    25.9u    1.4009
    25.91u   1.4
    26u      1.4
    27u      0.4
}]

test measure-5.1 {a blip out of the band near the window's end sets the rising settling} -body {
    list [benchkit::within [benchkit::figure blip_out settle_rise_us] 24.90 0.01] \
        [benchkit::within [benchkit::figure blip_out settle_fall_us] 0.999 0.01] \
        [benchkit::within [benchkit::figure blip_out settle_us] 24.90 0.01]
} -result {1 1 1}

test measure-5.2 {a blip inside the band leaves the rising settling at the entry} -body {
    list [benchkit::within [benchkit::figure blip_in settle_rise_us] 0.999 0.01] \
        [benchkit::within [benchkit::figure blip_in settle_fall_us] 0.999 0.01]
} -result {1 1}

# ----------------------------------------------------------------------------
# Runs without both edges
# ----------------------------------------------------------------------------
# A transient cut at 20 us has no falling edge, and an output held at 0.4 V
# has neither. Neither run may report a settling time.

benchkit::measureDeck cut [stepMeasure::cutAt [benchkit::standInDeck [benchkit::benchDeck step] \
    [stepMeasure::waveCell {0 0.4 1u 0.4 2u 1.4 26u 1.4 27u 0.4}]] 20u]

benchkit::measure step still [stepMeasure::waveCell {0 0.4}]

test measure-6.1 {a run cut before the falling edge prints the rising slew only} -body {
    list [lsort [dict keys [benchkit::figures cut]]] [benchkit::remarks cut]
} -result {slew_rise_v_per_us {{error: the falling edge did not reach 80 % of its step}}}

test measure-6.2 {the falling settling of a cut run is missing, not zero} -body {
    benchkit::figure cut settle_fall_us
} -returnCodes error -result {adasize: run cut printed no settle_fall_us}

test measure-6.3 {an output that never moves prints no figure} -body {
    list [dict keys [benchkit::figures still]] [benchkit::remarks still]
} -result {{} {{error: the rising edge did not reach 80 % of its step} {error: the falling edge did not reach 80 % of its step}}}

test measure-6.4 {the settling of an output that never moves is missing, not zero} -body {
    benchkit::figure still settle_rise_us
} -returnCodes error -result {adasize: run still printed no settle_rise_us}

# ----------------------------------------------------------------------------
# Node G of cmult_ota
# ----------------------------------------------------------------------------
# The output rises at 1 V/us from 1 us and passes 90 % (1.3 V) at 1.9 us. It
# falls at 0.5 V/us from 26 us and passes 90 % (0.5 V) at 27.8 us. G rests
# at 0.9 V before the rise, is held at 0.94 V from 1.5 us to 2.5 us, rests
# at 0.92 V before the fall and is held at 0.895 V from 27 us to 28.5 us.
#
#   edge     G at 90 %  G before the edge  g_shift_*_mv
#   rising   0.94 V     0.9 V              +40
#   falling  0.895 V    0.92 V             -25
#
# In gate_short the rise stops at 1.25 V, past 80 % and short of 90 %, and
# the fall goes on to 0.25 V, past its own 90 % level (0.35 V).

namespace eval ::stepMeasure {
    variable gate {
        0      0.9
        1u     0.9
        1.5u   0.94
        2.5u   0.94
        3u     0.92
        26u    0.92
        27u    0.895
        28.5u  0.895
        29u    0.92
    }
}

benchkit::measureDeck gate_shift [benchkit::standInDeck [stepMeasure::tunedDeck] \
    [stepMeasure::tunedCell {0 0.4 1u 0.4 2u 1.4 26u 1.4 28u 0.4} $stepMeasure::gate]]

benchkit::measureDeck gate_short [benchkit::standInDeck [stepMeasure::tunedDeck] \
    [stepMeasure::tunedCell {0 0.4 1u 0.4 1.85u 1.25 26u 1.25 28u 0.25} $stepMeasure::gate]]

test measure-7.1 {G shifts by +40 mV on the rising edge and -25 mV on the falling edge} -body {
    list [benchkit::within [benchkit::figure gate_shift g_shift_rise_mv] 40.0 0.01] \
        [benchkit::within [benchkit::figure gate_shift g_shift_fall_mv] -25.0 0.01] \
        [benchkit::remarks gate_shift]
} -result {1 1 {}}

test measure-7.2 {a rise short of 90 % prints no shift of G on that edge} -body {
    list [benchkit::within [benchkit::figure gate_short g_shift_fall_mv] -25.0 0.01] \
        [benchkit::remarks gate_short]
} -result {1 {{error: the rising edge did not reach 90 % of its step}}}

test measure-7.3 {the missing shift of G is an error, not zero} -body {
    benchkit::figure gate_short g_shift_rise_mv
} -returnCodes error -result {adasize: run gate_short printed no g_shift_rise_mv}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
