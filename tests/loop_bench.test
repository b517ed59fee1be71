# ============================================================================
# loop_bench.test      loop and supply benches on behavioural stand-ins
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::loopBench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs [file join $root build run benchtests loop_bench.[pid]]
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

    # Stand-in of miller_ota built from linear stages. Each stage is a
    # transconductance of 1 mS times its gain into a 1 kOhm network:
    #   pole  GAIN FREQUENCY         R parallel C
    #   peak  FREQUENCY HEIGHT Q     R in series with a parallel RLC tank
    #   notch FREQUENCY DEPTH Q      R parallel to a series RLC
    # A unit buffer drives vout, so the load and the probe do not move a pole.
    proc linearCell {stages} {
        variable ports
        set lines [list ".subckt miller_ota $ports" "rbias  ibias vss 1meg"]
        set input {vinp vinn}
        set index 0
        foreach stage $stages {
            incr index
            set node n$index
            set rest {}
            foreach word [lrange $stage 1 end] {
                lappend rest [::adasize::util::number $word]
            }
            set kind [lindex $stage 0]
            switch -- $kind {
                pole {
                    lassign $rest gain frequency
                    lappend lines \
                        "g$index  vss $node $input [spiceNumber [expr {$gain * 1e-3}]]" \
                        "r$index  $node vss 1k" \
                        "c$index  $node vss [spiceNumber [expr {1.0 / (2 * acos(-1) * $frequency * 1e3)}]]"
                }
                peak {
                    lassign $rest frequency height quality
                    set omega [expr {2 * acos(-1) * $frequency}]
                    set tank [expr {($height - 1) * 1e3}]
                    lappend lines \
                        "g$index  vss $node $input 1m" \
                        "ra$index $node m$index 1k" \
                        "rp$index m$index vss [spiceNumber $tank]" \
                        "l$index  m$index vss [spiceNumber [expr {$tank / ($quality * $omega)}]]" \
                        "c$index  m$index vss [spiceNumber [expr {$quality / ($tank * $omega)}]]"
                }
                notch {
                    lassign $rest frequency depth quality
                    set omega [expr {2 * acos(-1) * $frequency}]
                    set series [expr {1e3 * $depth / (1 - $depth)}]
                    set impedance [expr {$quality * ($series + 1e3)}]
                    lappend lines \
                        "g$index  vss $node $input 1m" \
                        "rt$index $node vss 1k" \
                        "rs$index $node a$index [spiceNumber $series]" \
                        "l$index  a$index b$index [spiceNumber [expr {$impedance / $omega}]]" \
                        "c$index  b$index vss [spiceNumber [expr {1.0 / ($impedance * $omega)}]]"
                }
                default {
                    return -code error "adasize: unknown stand-in stage '$kind'"
                }
            }
            set input "$node vss"
        }
        lappend lines "eout   vout vss $input 1" ".ends miller_ota"
        return [join $lines \n]
    }

    # Supply stand-in: a resistor from vdd to vss and a unit buffer of vinp
    proc supplyCell {load} {
        variable ports
        return [join [list \
            ".subckt miller_ota $ports" \
            "rbias  ibias vss 1meg" \
            "rload  vdd vss [spiceNumber [::adasize::util::number $load]]" \
            "eout   vout vss vinp vss 1" \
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
    }
}

# ----------------------------------------------------------------------------
# Helper checks
# ----------------------------------------------------------------------------

test loop-1.1 {a bench without its model line is refused} -body {
    loopBench::standaloneDeck "title\n.include x.spice\n.control\nop\n.endc\n.end" {}
} -returnCodes error -result {adasize: bench needs one .lib and one .include line, found 0 and 1}

test loop-1.2 {a bench without a control block is refused} -body {
    loopBench::standaloneDeck "title\n.lib x tt\n.include x.spice\n.end" {}
} -returnCodes error -result {adasize: bench has no .control block}

test loop-1.3 {the generated loop deck keeps its title and loses the PDK lines} -body {
    set deck [loopBench::standaloneDeck [loopBench::benchDeck loop] STANDIN]
    list [lindex [split $deck \n] 0] [regexp -line {^\.(lib|include)\s} $deck] \
        [regexp -all -line {^STANDIN$} $deck]
} -result {{miller_ota loop gain in unity feedback with a Tian probe} 0 1}

test loop-1.4 {an unknown stage is refused} -body {
    loopBench::linearCell {{pole 10 1k} {zero 1k}}
} -returnCodes error -result {adasize: unknown stand-in stage 'zero'}

test loop-1.5 {a garbled figure fails the parse} -body {
    ::adasize::ngspice::figures "ugf_hz = nan"
} -returnCodes error -match glob -result {adasize: figure 'ugf_hz'*not a number*}

# ----------------------------------------------------------------------------
# Two poles
# ----------------------------------------------------------------------------
# A0 = 1000, f1 = 100 Hz, f2 = 200 kHz. The unity crossing solves
# (1 + (f/f1)^2)(1 + (f/f2)^2) = A0^2, which gives fu = 91.02 kHz, and
# PM = 180 - atan(fu/f1) - atan(fu/f2) = 65.59 degrees. The gain at the
# first sweep point (1 Hz) is 60.00 dB.

loopBench::measure loop two_pole [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    200k}
}]

test loop-2.1 {DC gain of the two-pole loop within 0.2 dB} -body {
    loopBench::within [loopBench::figure two_pole dc_gain_db] 60.00 0.2
} -result 1

test loop-2.2 {UGF of the two-pole loop within 2 %} -body {
    loopBench::near [loopBench::figure two_pole ugf_hz] 91.02e3 0.02
} -result 1

test loop-2.3 {phase margin of the two-pole loop within 1 degree} -body {
    loopBench::within [loopBench::figure two_pole phase_margin_deg] 65.59 1.0
} -result 1

test loop-2.4 {one crossing, and a note for the missing -180 degree point} -body {
    list [format %g [loopBench::figure two_pole unity_crossings]] [loopBench::remarks two_pole]
} -result {1 {{note: no -180 degree crossing below 100 MHz, the loss at 100 MHz is printed as a floor}}}

# ----------------------------------------------------------------------------
# Three unity crossings
# ----------------------------------------------------------------------------
# The margins come from solving |T| = 1 on the transfer function of each
# stand-in, with its phase unwrapped on a fine grid.
#
# Peak above the first crossing, least margin at the third one:
#
#   crossing  frequency   margin
#   1         115.8 kHz   116.6
#   2         739.8 kHz   137.0
#   3         1.168 MHz    21.0
#
# Notch below the last crossing, least margin at the first one:
#
#   crossing  frequency   margin
#   1         16.16 kHz    44.6
#   2         35.66 kHz   142.7
#   3         69.05 kHz   126.6

loopBench::measure loop late_least [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    3meg}
    {peak 1meg 20 4}
}]

loopBench::measure loop first_least [loopBench::linearCell {
    {pole  1000 100}
    {pole  1    1meg}
    {notch 20k  0.1 0.3}
}]

test loop-3.1 {three crossings counted with the peak} -body {
    format %g [loopBench::figure late_least unity_crossings]
} -result 3

test loop-3.2 {least margin taken at the third crossing} -body {
    loopBench::within [loopBench::figure late_least phase_margin_deg] 21.0 1.0
} -result 1

test loop-3.3 {UGF is the first crossing with the peak} -body {
    loopBench::near [loopBench::figure late_least ugf_hz] 115.8e3 0.02
} -result 1

test loop-3.4 {three crossings counted with the notch} -body {
    format %g [loopBench::figure first_least unity_crossings]
} -result 3

test loop-3.5 {least margin taken at the first crossing} -body {
    loopBench::within [loopBench::figure first_least phase_margin_deg] 44.6 1.0
} -result 1

test loop-3.6 {UGF is the first crossing with the notch} -body {
    loopBench::near [loopBench::figure first_least ugf_hz] 16.16e3 0.02
} -result 1

# ----------------------------------------------------------------------------
# Gain margin and phase unwrapping
# ----------------------------------------------------------------------------
# Three equal poles at fp = 100 kHz reach -180 degrees at sqrt(3) fp, where
# |T| = A0/8, so GM = 20 log10(8/A0). A0 = 4 gives GM = 6.02 dB, the UGF at
# fp sqrt(4^(2/3) - 1) = 123.3 kHz and PM = 180 - 3 atan(1.233) = 27.14.
# A0 = 16 passes -180 degrees ahead of its crossing at 231.3 kHz, so
# PM = 180 - 3 atan(2.313) = -19.86 and GM = -6.02 dB. A margin read from
# the wrapped phase would be 340.14.

loopBench::measure loop three_pole [loopBench::linearCell {
    {pole 4 100k}
    {pole 1 100k}
    {pole 1 100k}
}]

loopBench::measure loop unstable [loopBench::linearCell {
    {pole 16 100k}
    {pole 1  100k}
    {pole 1  100k}
}]

# The two-pole loop above with its sign turned is positive feedback.
# Its phase starts at -180 degrees, so PM = 65.59 - 180 = -114.41. Read from
# a phase that starts at +180 degrees, it would pass as 245.59.

loopBench::measure loop positive_feedback [loopBench::linearCell {
    {pole -1000 100}
    {pole 1     200k}
}]

test loop-4.1 {gain margin of three equal poles within 0.2 dB} -body {
    loopBench::within [loopBench::figure three_pole gain_margin_db] 6.02 0.2
} -result 1

test loop-4.2 {UGF and phase margin of three equal poles} -body {
    list [loopBench::near [loopBench::figure three_pole ugf_hz] 123.3e3 0.02] \
        [loopBench::within [loopBench::figure three_pole phase_margin_deg] 27.14 1.0]
} -result {1 1}

test loop-4.3 {no remark when the -180 degree point lies in the sweep} -body {
    loopBench::remarks three_pole
} -result {}

test loop-4.4 {phase past -180 degrees ahead of the crossing gives a negative margin} -body {
    loopBench::within [loopBench::figure unstable phase_margin_deg] -19.86 1.0
} -result 1

test loop-4.5 {gain margin of the unstable loop is negative} -body {
    loopBench::within [loopBench::figure unstable gain_margin_db] -6.02 0.2
} -result 1

test loop-4.6 {negative loop gain at DC gives a negative margin} -body {
    loopBench::within [loopBench::figure positive_feedback phase_margin_deg] -114.41 1.0
} -result 1

# ----------------------------------------------------------------------------
# Unity gain limit
# ----------------------------------------------------------------------------
# One pole at 1 kHz. A0 = 0.98 (-0.175 dB) stays under 0 dB, and A0 = 1.02
# crosses at f1 sqrt(A0^2 - 1) = 201.0 Hz with PM = 180 - atan(0.201) = 168.63.
# A0 = 1000 with its pole at 1 MHz is still at 20 dB at the end of the sweep.

loopBench::measure loop below_unity [loopBench::linearCell {
    {pole 0.98 1k}
}]

loopBench::measure loop above_unity [loopBench::linearCell {
    {pole 1.02 1k}
}]

loopBench::measure loop over_unity [loopBench::linearCell {
    {pole 1000 1meg}
}]

test loop-5.1 {loop under 0 dB prints no UGF and no phase margin} -body {
    lsort [dict keys [loopBench::figures below_unity]]
} -result {dc_gain_db gain_margin_floor_db unity_crossings}

test loop-5.2 {loop under 0 dB reports no crossing and an error line} -body {
    list [format %g [loopBench::figure below_unity unity_crossings]] \
        [loopBench::remarks below_unity]
} -result {0 {{error: the loop gain has no unity crossing below 100 MHz} {note: no -180 degree crossing below 100 MHz, the loss at 100 MHz is printed as a floor}}}

test loop-5.3 {loop under 0 dB reads its DC gain} -body {
    loopBench::within [loopBench::figure below_unity dc_gain_db] -0.175 0.05
} -result 1

test loop-5.4 {loop just over 0 dB crosses once} -body {
    list [format %g [loopBench::figure above_unity unity_crossings]] \
        [loopBench::near [loopBench::figure above_unity ugf_hz] 201.0 0.02] \
        [loopBench::within [loopBench::figure above_unity phase_margin_deg] 168.63 1.0]
} -result {1 1 1}

test loop-5.5 {loop over 0 dB to the end of the sweep prints no UGF and no phase margin} -body {
    list [lsort [dict keys [loopBench::figures over_unity]]] \
        [lindex [loopBench::remarks over_unity] 0]
} -result {{dc_gain_db gain_margin_floor_db unity_crossings} {error: the loop gain has no unity crossing below 100 MHz}}

# ----------------------------------------------------------------------------
# Supply bench
# ----------------------------------------------------------------------------
# 600 kOhm across 1.8 V draws 3 uA, and iref adds its 0.5 uA.

loopBench::measure supply supply [loopBench::supplyCell 600k]

test loop-6.1 {idd is the load plus the reference current, as a positive figure} -body {
    loopBench::within [loopBench::figure supply idd_ua] 3.5 0.01
} -result 1

# ----------------------------------------------------------------------------
# Gain margin floor
# ----------------------------------------------------------------------------
# Poles at 10 kHz and 1 MHz with A0 = 100 leave the phase at -179.42 degrees
# at 100 MHz. The loss there is
# 10 log10(1 + 10^8) + 10 log10(1 + 10^4) - 40 = 80.0004 dB.

loopBench::measure loop short_of_180 [loopBench::linearCell {
    {pole 100 10k}
    {pole 1   1meg}
}]

test loop-7.1 {phase short of -180 degrees prints the floor and no gain margin} -body {
    lsort [dict keys [loopBench::figures short_of_180]]
} -result {dc_gain_db gain_margin_floor_db phase_margin_deg ugf_hz unity_crossings}

test loop-7.2 {floor is the loss at 100 MHz within 0.001 dB} -body {
    loopBench::within [loopBench::figure short_of_180 gain_margin_floor_db] 80.0004 0.001
} -result 1

test loop-7.3 {phase through -180 degrees prints the gain margin and no floor} -body {
    lsort [dict keys [loopBench::figures three_pole]]
} -result {dc_gain_db gain_margin_db phase_margin_deg ugf_hz unity_crossings}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------
# Run folders are kept when a test failed.

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::loopBench::runs
}

cleanupTests
