# ============================================================================
# loop_bench.test      loop and supply benches on behavioural stand-ins
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::loopBench {
    # Stand-in of miller_ota built from linear stages. Each stage is a
    # transconductance of 1 mS times its gain into a 1 kOhm network:
    #   pole  GAIN FREQUENCY         R parallel C
    #   track GAIN FREQUENCY         pole driven by the stage before less vinn
    #   peak  FREQUENCY HEIGHT Q     R in series with a parallel RLC tank
    #   notch FREQUENCY DEPTH Q      R parallel to a series RLC
    # A unit buffer drives vout, so the load and the probe do not move a pole.
    # INPUT is the pair that drives the first stage.
    proc linearCell {stages {input {vinp vinn}}} {
        set lines {}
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
                pole - track {
                    lassign $rest gain frequency
                    if {$kind eq "track"} {
                        set input "[lindex $input 0] vinn"
                    }
                    lappend lines \
                        "g$index  vss $node $input [benchkit::spiceNumber [expr {$gain * 1e-3}]]" \
                        "r$index  $node vss 1k" \
                        "c$index  $node vss [benchkit::spiceNumber [expr {1.0 / (2 * acos(-1) * $frequency * 1e3)}]]"
                }
                peak {
                    lassign $rest frequency height quality
                    set omega [expr {2 * acos(-1) * $frequency}]
                    set tank [expr {($height - 1) * 1e3}]
                    lappend lines \
                        "g$index  vss $node $input 1m" \
                        "ra$index $node m$index 1k" \
                        "rp$index m$index vss [benchkit::spiceNumber $tank]" \
                        "l$index  m$index vss [benchkit::spiceNumber [expr {$tank / ($quality * $omega)}]]" \
                        "c$index  m$index vss [benchkit::spiceNumber [expr {$quality / ($tank * $omega)}]]"
                }
                notch {
                    lassign $rest frequency depth quality
                    set omega [expr {2 * acos(-1) * $frequency}]
                    set series [expr {1e3 * $depth / (1 - $depth)}]
                    set impedance [expr {$quality * ($series + 1e3)}]
                    lappend lines \
                        "g$index  vss $node $input 1m" \
                        "rt$index $node vss 1k" \
                        "rs$index $node a$index [benchkit::spiceNumber $series]" \
                        "l$index  a$index b$index [benchkit::spiceNumber [expr {$impedance / $omega}]]" \
                        "c$index  b$index vss [benchkit::spiceNumber [expr {1.0 / ($impedance * $omega)}]]"
                }
                default {
                    return -code error "adasize: unknown stand-in stage '$kind'"
                }
            }
            set input "$node vss"
        }
        lappend lines "eout   vout vss $input 1"
        benchkit::standInCell $lines
    }

    # Supply stand-in: a resistor from vdd to vss and a unit buffer of vinp
    proc supplyCell {load} {
        benchkit::standInCell [list \
            "rload  vdd vss [benchkit::spiceNumber [::adasize::util::number $load]]" \
            "eout   vout vss vinp vss 1"]
    }
}

benchkit::start [file join $benchkit::root build run benchtests loop_bench.[pid]]

# ----------------------------------------------------------------------------
# Helper checks
# ----------------------------------------------------------------------------

test loop-1.1 {a bench without its model line is refused} -body {
    benchkit::standInDeck "title\n.include x.spice\n.control\nop\n.endc\n.end" {}
} -returnCodes error -result {adasize: bench needs one .lib and one .include line, found 0 and 1}

test loop-1.2 {a bench without a control block is refused} -body {
    benchkit::standInDeck "title\n.lib x tt\n.include x.spice\n.end" {}
} -returnCodes error -result {adasize: bench has no .control block}

test loop-1.3 {the generated loop deck keeps its title and loses the PDK lines} -body {
    set deck [benchkit::standInDeck [benchkit::benchDeck loop] STANDIN]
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

benchkit::measure loop two_pole [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    200k}
}]

test loop-2.1 {DC gain of the two-pole loop within 0.2 dB} -body {
    benchkit::within [benchkit::figure two_pole dc_gain_db] 60.00 0.2
} -result 1

test loop-2.2 {UGF of the two-pole loop within 2 %} -body {
    benchkit::near [benchkit::figure two_pole ugf_hz] 91.02e3 0.02
} -result 1

test loop-2.3 {phase margin of the two-pole loop within 1 degree} -body {
    benchkit::within [benchkit::figure two_pole phase_margin_deg] 65.59 1.0
} -result 1

test loop-2.4 {one crossing, and a note for the missing -180 degree point} -body {
    list [format %g [benchkit::figure two_pole unity_crossings]] [benchkit::remarks two_pole]
} -result {1 {{note: no closed-loop peak above the 10 Hz gain, peak_hz is not printed} {note: no -180 degree crossing below 100 MHz, the loss at 100 MHz is printed as a floor}}}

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

benchkit::measure loop late_least [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    3meg}
    {peak 1meg 20 4}
}]

benchkit::measure loop first_least [loopBench::linearCell {
    {pole  1000 100}
    {pole  1    1meg}
    {notch 20k  0.1 0.3}
}]

test loop-3.1 {three crossings counted with the peak} -body {
    format %g [benchkit::figure late_least unity_crossings]
} -result 3

test loop-3.2 {least margin taken at the third crossing} -body {
    benchkit::within [benchkit::figure late_least phase_margin_deg] 21.0 1.0
} -result 1

test loop-3.3 {UGF is the first crossing with the peak} -body {
    benchkit::near [benchkit::figure late_least ugf_hz] 115.8e3 0.02
} -result 1

test loop-3.4 {three crossings counted with the notch} -body {
    format %g [benchkit::figure first_least unity_crossings]
} -result 3

test loop-3.5 {least margin taken at the first crossing} -body {
    benchkit::within [benchkit::figure first_least phase_margin_deg] 44.6 1.0
} -result 1

test loop-3.6 {UGF is the first crossing with the notch} -body {
    benchkit::near [benchkit::figure first_least ugf_hz] 16.16e3 0.02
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

benchkit::measure loop three_pole [loopBench::linearCell {
    {pole 4 100k}
    {pole 1 100k}
    {pole 1 100k}
}]

benchkit::measure loop unstable [loopBench::linearCell {
    {pole 16 100k}
    {pole 1  100k}
    {pole 1  100k}
}]

# The two-pole loop above with its sign turned is positive feedback.
# Its phase starts at -180 degrees, so PM = 65.59 - 180 = -114.41. Read from
# a phase that starts at +180 degrees, it would pass as 245.59.

benchkit::measure loop positive_feedback [loopBench::linearCell {
    {pole -1000 100}
    {pole 1     200k}
}]

test loop-4.1 {gain margin of three equal poles within 0.2 dB} -body {
    benchkit::within [benchkit::figure three_pole gain_margin_db] 6.02 0.2
} -result 1

test loop-4.2 {UGF and phase margin of three equal poles} -body {
    list [benchkit::near [benchkit::figure three_pole ugf_hz] 123.3e3 0.02] \
        [benchkit::within [benchkit::figure three_pole phase_margin_deg] 27.14 1.0]
} -result {1 1}

test loop-4.3 {no remark when the -180 degree point lies in the sweep} -body {
    benchkit::remarks three_pole
} -result {}

test loop-4.4 {phase past -180 degrees ahead of the crossing gives a negative margin} -body {
    benchkit::within [benchkit::figure unstable phase_margin_deg] -19.86 1.0
} -result 1

test loop-4.5 {gain margin of the unstable loop is negative} -body {
    benchkit::within [benchkit::figure unstable gain_margin_db] -6.02 0.2
} -result 1

test loop-4.6 {negative loop gain at DC gives a negative margin} -body {
    benchkit::within [benchkit::figure positive_feedback phase_margin_deg] -114.41 1.0
} -result 1

# Two peaks of height 15 at 1 MHz on a pole of 100 at 100 Hz (and a pole at
# 3 MHz) lift the phase past 0 degrees at the second of three crossings.
# With Q = 1.5 the margin there reads 184.5 degrees, which is taken as
# -175.5, and with Q = 2 it reads 177.3 and stands; the third crossings
# have -3.2 and -5.9 degrees. These figures come from the same transfer
# function evaluated in Python.

benchkit::measure loop lead_past [loopBench::linearCell {
    {pole 100 100}
    {pole 1   3meg}
    {peak 1meg 15 1.5}
    {peak 1meg 15 1.5}
}]

benchkit::measure loop lead_under [loopBench::linearCell {
    {pole 100 100}
    {pole 1   3meg}
    {peak 1meg 15 2}
    {peak 1meg 15 2}
}]

test loop-4.7 {a margin just over 180 degrees is taken less 360} -body {
    list [format %g [benchkit::figure lead_past unity_crossings]] \
         [benchkit::within [benchkit::figure lead_past phase_margin_deg] -175.5 2.0]
} -result {3 1}

test loop-4.8 {a margin just under 180 degrees stands} -body {
    list [format %g [benchkit::figure lead_under unity_crossings]] \
         [benchkit::within [benchkit::figure lead_under phase_margin_deg] -5.9 1.5]
} -result {3 1}

# ----------------------------------------------------------------------------
# Unity gain limit
# ----------------------------------------------------------------------------
# One pole at 1 kHz. A0 = 0.98 (-0.175 dB) stays under 0 dB, and A0 = 1.02
# crosses at f1 sqrt(A0^2 - 1) = 201.0 Hz with PM = 180 - atan(0.201) = 168.63.
# A0 = 1000 with its pole at 1 MHz is still at 20 dB at the end of the sweep.

benchkit::measure loop below_unity [loopBench::linearCell {
    {pole 0.98 1k}
}]

benchkit::measure loop above_unity [loopBench::linearCell {
    {pole 1.02 1k}
}]

benchkit::measure loop over_unity [loopBench::linearCell {
    {pole 1000 1meg}
}]

test loop-5.1 {loop under 0 dB prints no UGF and no phase margin} -body {
    lsort [dict keys [benchkit::figures below_unity]]
} -result {dc_gain_db gain_margin_floor_db peaking_db unity_crossings}

test loop-5.2 {loop under 0 dB reports no crossing and an error line} -body {
    list [format %g [benchkit::figure below_unity unity_crossings]] \
        [benchkit::remarks below_unity]
} -result {0 {{note: no closed-loop peak above the 10 Hz gain, peak_hz is not printed} {error: the loop gain has no unity crossing below 100 MHz} {note: no -180 degree crossing below 100 MHz, the loss at 100 MHz is printed as a floor}}}

test loop-5.3 {loop under 0 dB reads its DC gain} -body {
    benchkit::within [benchkit::figure below_unity dc_gain_db] -0.175 0.05
} -result 1

test loop-5.4 {loop just over 0 dB crosses once} -body {
    list [format %g [benchkit::figure above_unity unity_crossings]] \
        [benchkit::near [benchkit::figure above_unity ugf_hz] 201.0 0.02] \
        [benchkit::within [benchkit::figure above_unity phase_margin_deg] 168.63 1.0]
} -result {1 1 1}

test loop-5.5 {loop over 0 dB to the end of the sweep prints no UGF and no phase margin} -body {
    list [lsort [dict keys [benchkit::figures over_unity]]] \
        [lsearch -all -inline [benchkit::remarks over_unity] error:*]
} -result {{dc_gain_db gain_margin_floor_db peaking_db unity_crossings} {{error: the loop gain has no unity crossing below 100 MHz}}}

# ----------------------------------------------------------------------------
# Supply bench
# ----------------------------------------------------------------------------
# 600 kOhm across 1.8 V draws 3 uA, and iref adds its 0.5 uA.

benchkit::measure supply supply [loopBench::supplyCell 600k]

test loop-6.1 {idd is the load plus the reference current, as a positive figure} -body {
    benchkit::within [benchkit::figure supply idd_ua] 3.5 0.01
} -result 1

# ----------------------------------------------------------------------------
# Gain margin floor
# ----------------------------------------------------------------------------
# Poles at 10 kHz and 1 MHz with A0 = 100 leave the phase at -179.42 degrees
# at 100 MHz. The loss there is
# 10 log10(1 + 10^8) + 10 log10(1 + 10^4) - 40 = 80.0004 dB.

benchkit::measure loop short_of_180 [loopBench::linearCell {
    {pole 100 10k}
    {pole 1   1meg}
}]

test loop-7.1 {phase short of -180 degrees prints the floor and no gain margin} -body {
    lsort [dict keys [benchkit::figures short_of_180]]
} -result {dc_gain_db gain_margin_floor_db peak_hz peaking_db phase_margin_deg ugf_hz unity_crossings}

test loop-7.2 {floor is the loss at 100 MHz within 0.001 dB} -body {
    benchkit::within [benchkit::figure short_of_180 gain_margin_floor_db] 80.0004 0.001
} -result 1

test loop-7.3 {phase through -180 degrees prints the gain margin and no floor} -body {
    lsort [dict keys [benchkit::figures three_pole]]
} -result {dc_gain_db gain_margin_db peak_hz peaking_db phase_margin_deg ugf_hz unity_crossings}

# ----------------------------------------------------------------------------
# Closed-loop peak
# ----------------------------------------------------------------------------
# Two poles in unity feedback give exactly a second-order response with
# fn = sqrt(f1 f2 (A0 + 1)) and zeta = (f1 + f2)/(2 fn). For zeta under
# 0.707 it peaks by 1/(2 zeta sqrt(1 - zeta^2)) at fn sqrt(1 - 2 zeta^2).
# With A0 = 1000 and f1 = 100 Hz:
#
#   f2          fn           zeta     peak       peak frequency
#   40 kHz      63.28 kHz    0.3169   4.422 dB   56.57 kHz
#   107.2 kHz   103.59 kHz   0.5179   1.051 dB   70.53 kHz
#   111.3 kHz   105.55 kHz   0.5277   0.949 dB   70.26 kHz
#
# A single pole in unity feedback falls off without a peak.

benchkit::measure loop damped [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    40k}
}]

benchkit::measure loop over_one_db [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    107.2k}
}]

benchkit::measure loop under_one_db [loopBench::linearCell {
    {pole 1000 100}
    {pole 1    111.3k}
}]

benchkit::measure loop flat [loopBench::linearCell {
    {pole 1000 100}
}]

# Two tanks of Q = 4 ahead of a loop of A0 = 10^4 with its pole at 1 kHz,
# so vout follows the tanks to well past 100 kHz. Each tank peaks at its
# own height, 3 (9.542 dB) or 2 (6.021 dB), to within 0.001 dB.

benchkit::measure loop low_peak_greater [loopBench::linearCell {
    {peak  1k    3 4}
    {peak  100k  2 4}
    {track 10000 1k}
} {vinp vss}]

benchkit::measure loop high_peak_greater [loopBench::linearCell {
    {peak  1k    2 4}
    {peak  100k  3 4}
    {track 10000 1k}
} {vinp vss}]

test loop-8.1 {peak of the damped loop within 0.2 dB of the second-order value} -body {
    benchkit::within [benchkit::figure damped peaking_db] 4.422 0.2
} -result 1

test loop-8.2 {peak frequency within 5 % of fn sqrt(1 - 2 zeta^2)} -body {
    benchkit::near [benchkit::figure damped peak_hz] 56.57e3 0.05
} -result 1

test loop-8.3 {a loop without a peak prints 0 and no peak frequency} -body {
    list [format %g [benchkit::figure flat peaking_db]] \
        [dict exists [benchkit::figures flat] peak_hz] \
        [lsearch -inline [benchkit::remarks flat] {note: no closed-loop peak*}]
} -result {0 0 {note: no closed-loop peak above the 10 Hz gain, peak_hz is not printed}}

test loop-8.4 {the greater peak is taken when it comes first} -body {
    list [benchkit::within [benchkit::figure low_peak_greater peaking_db] 9.542 0.2] \
        [benchkit::near [benchkit::figure low_peak_greater peak_hz] 1e3 0.05]
} -result {1 1}

test loop-8.5 {the greater peak is taken when it comes last} -body {
    list [benchkit::within [benchkit::figure high_peak_greater peaking_db] 9.542 0.2] \
        [benchkit::near [benchkit::figure high_peak_greater peak_hz] 100e3 0.05]
} -result {1 1}

test loop-8.6 {a peak of 1.051 dB reads over 1 dB} -body {
    set peak [benchkit::figure over_one_db peaking_db]
    list [expr {$peak > 1}] [benchkit::within $peak 1.051 0.02] \
        [benchkit::near [benchkit::figure over_one_db peak_hz] 70.53e3 0.05]
} -result {1 1 1}

test loop-8.7 {a peak of 0.949 dB reads under 1 dB} -body {
    set peak [benchkit::figure under_one_db peaking_db]
    list [expr {$peak < 1}] [benchkit::within $peak 0.949 0.02] \
        [benchkit::near [benchkit::figure under_one_db peak_hz] 70.26e3 0.05]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
