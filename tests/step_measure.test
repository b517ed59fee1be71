# ============================================================================
# step_measure.test    step bench figures on piecewise-linear outputs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::stepMeasure {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs [file join $root build run benchtests step_measure.[pid]]
    variable ports {vinp vinn vout ibias vdd vss}

    proc readFile {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc writeFile {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Decks as adasize writes them from the templates and the spec
    proc benchDeck {name} {
        variable root
        variable runs
        set out [file join $runs generated]
        if {![file isdirectory [file join $out benches miller_ota]]} {
            ::adasize::flow::benches [file join $root specs miller_ota.tcl] $out
        }
        return [readFile [file join $out benches miller_ota $name.sp]]
    }

    # The bench with its model library and netlist include taken out and the
    # stand-in cell put where the include was.
    proc standaloneDeck {bench cell} {
        set deck {}
        set libs 0
        set includes 0
        foreach line [split $bench \n] {
            if {[regexp {^\.lib\s} $line]} {
                incr libs
            } elseif {[regexp {^\.include\s} $line]} {
                lappend deck $cell
                incr includes
            } else {
                lappend deck $line
            }
        }
        if {$libs != 1 || $includes != 1} {
            return -code error "adasize: bench needs one .lib and one .include line, found $libs and $includes"
        }
        if {![regexp -line {^\.control\s*$} $bench] || ![regexp -line {^\.endc\s*$} $bench]} {
            return -code error "adasize: bench has no .control block"
        }
        return [join $deck \n]
    }

    proc spiceNumber {number} {
        format %.6g $number
    }

    # Stand-in whose output follows a piecewise-linear waveform of time,
    # given as pairs of time and level. The pwl of a B source carries its
    # last slope on, so the last level is held to the end of the run.
    proc waveCell {points} {
        variable ports
        set values {}
        foreach {time level} $points {
            lappend values [spiceNumber [::adasize::util::number $time]] [spiceNumber [::adasize::util::number $level]]
        }
        lappend values 1 [lindex $values end]
        return [join [list \
            ".subckt miller_ota $ports" \
            "rbias  ibias vss 1meg" \
            "bout   vout vss v=pwl(time, [join $values {, }])" \
            ".ends miller_ota"] \n]
    }

    # One ngspice run in its own folder. The log holds stdout and stderr.
    proc run {name deck} {
        variable runs
        if {[auto_execok ngspice] eq ""} {
            return -code error "adasize: ngspice not found"
        }
        set folder [file join $runs $name]
        file delete -force $folder
        file mkdir $folder
        writeFile [file join $folder deck.sp] $deck
        writeFile [file join $folder .spiceinit] $::adasize::ngspice::spiceinit

        set had [info exists ::env(OMP_NUM_THREADS)]
        if {$had} {
            set saved $::env(OMP_NUM_THREADS)
        }
        set ::env(OMP_NUM_THREADS) 1
        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b deck.sp < /dev/null 2>@1} log]
        cd $here
        if {$had} {
            set ::env(OMP_NUM_THREADS) $saved
        } else {
            unset ::env(OMP_NUM_THREADS)
        }
        writeFile [file join $folder run.log] $log
        if {$failed} {
            return -code error "adasize: ngspice failed in $folder: $log"
        }
        return $log
    }

    # Bench run on a stand-in. A failed run is kept as its message, so each
    # test that reads the run fails with it and the file goes on. The bench
    # echoes its own remarks in lower case ("error: ...", "note: ..."), which
    # keeps them apart from the capitalised errors of ngspice.
    proc measure {bench name cell} {
        variable results
        if {[catch {
            set log [run $name [standaloneDeck [benchDeck $bench] $cell]]
            set lines [split $log \n]
            set faults [lsearch -all -inline -regexp $lines {^\s*(\*+\s*)?(Error|ERROR|Fatal|FATAL)}]
            foreach phrase $::adasize::ngspice::error_phrases {
                lappend faults {*}[lsearch -all -inline -nocase $lines *$phrase*]
            }
            if {$faults ne {}} {
                error "adasize: ngspice reported errors in run $name: [join $faults { | }]"
            }
            set remarks [lsearch -all -inline -regexp $lines {^(error|note): }]
            dict create figures [::adasize::ngspice::figures $log] remarks $remarks
        } result]} {
            set result [dict create failure $result]
        }
        set results($name) $result
    }

    proc result {name} {
        variable results
        if {[dict exists $results($name) failure]} {
            return -code error [dict get $results($name) failure]
        }
        return $results($name)
    }

    # All figures of a run
    proc figures {name} {
        dict get [result $name] figures
    }

    # Error and note lines of the bench
    proc remarks {name} {
        dict get [result $name] remarks
    }

    proc figure {name key} {
        set figures [figures $name]
        if {![dict exists $figures $key]} {
            return -code error "adasize: run $name printed no $key"
        }
        return [dict get $figures $key]
    }

    proc within {value reference tolerance} {
        expr {abs($value - $reference) <= $tolerance}
    }

    proc near {value reference fraction} {
        expr {abs($value - $reference) <= $fraction * abs($reference)}
    }}

# ----------------------------------------------------------------------------
# Helper checks
# ----------------------------------------------------------------------------

test measure-1.1 {a bench without its netlist include is refused} -body {
    stepMeasure::standaloneDeck "title\n.lib x tt\n.control\nop\n.endc\n.end" {}
} -returnCodes error -result {adasize: bench needs one .lib and one .include line, found 1 and 0}

test measure-1.2 {the generated step deck keeps its stimulus and loses the PDK lines} -body {
    set deck [stepMeasure::standaloneDeck [stepMeasure::benchDeck step] STANDIN]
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

stepMeasure::measure step fast_rise [stepMeasure::waveCell {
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

stepMeasure::measure step fast_fall [stepMeasure::waveCell {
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
    list [stepMeasure::near [stepMeasure::figure fast_rise slew_rise_v_per_us] 1.0 0.01] \
        [stepMeasure::near [stepMeasure::figure fast_rise slew_fall_v_per_us] 0.5 0.01]
} -result {1 1}

test measure-2.2 {rising edge of 0.5 V/us and falling edge of 1 V/us} -body {
    list [stepMeasure::near [stepMeasure::figure fast_fall slew_rise_v_per_us] 0.5 0.01] \
        [stepMeasure::near [stepMeasure::figure fast_fall slew_fall_v_per_us] 1.0 0.01]
} -result {1 1}

test measure-2.3 {settling taken from the slower falling edge} -body {
    stepMeasure::within [stepMeasure::figure fast_rise settle_us] 3.195 0.01
} -result 1

test measure-2.4 {settling taken from the slower rising edge} -body {
    stepMeasure::within [stepMeasure::figure fast_fall settle_us] 3.195 0.01
} -result 1

test measure-2.5 {clean ramps print no dip and no error} -body {
    list [stepMeasure::figure fast_rise dip_mv] [stepMeasure::remarks fast_rise]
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

stepMeasure::measure step rise_dip [stepMeasure::waveCell {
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

stepMeasure::measure step fall_dip [stepMeasure::waveCell {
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
    stepMeasure::within [stepMeasure::figure rise_dip dip_mv] 35.0 0.5
} -result 1

test measure-3.2 {larger dip on the falling edge} -body {
    stepMeasure::within [stepMeasure::figure fall_dip dip_mv] 35.0 0.5
} -result 1

test measure-3.3 {settling waits for the rising edge to stay in the band} -body {
    stepMeasure::within [stepMeasure::figure rise_dip settle_us] 2.971 0.01
} -result 1

test measure-3.4 {settling waits for the falling edge to stay in the band} -body {
    stepMeasure::within [stepMeasure::figure fall_dip settle_us] 3.971 0.01
} -result 1

# ----------------------------------------------------------------------------
# Edges short of 80 %
# ----------------------------------------------------------------------------
# Ramps of 1 V/us on the rise and 0.5 V/us on the fall that stop at 81 % or
# 79 % of the 1 V step. At 81 % both slews are the ramp rates. At 79 % the
# edge never reaches its 80 % level, which leaves out its own slew and the
# settling time and dip of the run. The fall of rise_79 goes on to 0.3 V,
# so that its own 80 % level (0.39 V) is reached and only the rise is short.

stepMeasure::measure step reach_81 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    1.81u   1.21
    26u     1.21
    27.62u  0.4
}]

stepMeasure::measure step rise_79 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    1.79u   1.19
    26u     1.19
    27.78u  0.3
}]

stepMeasure::measure step fall_79 [stepMeasure::waveCell {
    0       0.4
    1u      0.4
    2u      1.4
    26u     1.4
    27.58u  0.61
}]

test measure-4.1 {edges stopping at 81 % of the step give their slews} -body {
    list [stepMeasure::near [stepMeasure::figure reach_81 slew_rise_v_per_us] 1.0 0.01] \
        [stepMeasure::near [stepMeasure::figure reach_81 slew_fall_v_per_us] 0.5 0.01] \
        [stepMeasure::remarks reach_81]
} -result {1 1 {}}

test measure-4.2 {rising edge stopping at 79 % prints no rising slew, settling or dip} -body {
    list [lsort [dict keys [stepMeasure::figures rise_79]]] [stepMeasure::remarks rise_79]
} -result {slew_fall_v_per_us {{error: the rising edge did not reach 80 % of its step}}}

test measure-4.3 {falling edge stopping at 79 % prints no falling slew, settling or dip} -body {
    list [lsort [dict keys [stepMeasure::figures fall_79]]] [stepMeasure::remarks fall_79]
} -result {slew_rise_v_per_us {{error: the falling edge did not reach 80 % of its step}}}

test measure-4.4 {falling edge beside a short rise keeps its 0.5 V/us slew} -body {
    stepMeasure::near [stepMeasure::figure rise_79 slew_fall_v_per_us] 0.5 0.01
} -result 1

test measure-4.5 {rising edge beside a short fall keeps its 1 V/us slew} -body {
    stepMeasure::near [stepMeasure::figure fall_79 slew_rise_v_per_us] 1.0 0.01
} -result 1

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------
# Run folders are kept when a test failed.

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::stepMeasure::runs
}

cleanupTests
