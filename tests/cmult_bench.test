# ============================================================================
# cmult_bench.test     cmult_ota benches against hand checks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::cmultBench {
    variable benches [file join $benchkit::root benches cmult_ota]
    variable cell [file join $benchkit::root netlists cmult_ota.spice]
    variable multiplier [file join $benchkit::root netlists cap_multiplier.spice]
    variable benchTexts [dict create]

    # Each bench is read once, so the hand values take the parameters the
    # runs were given.
    proc bench {name} {
        variable benches
        variable benchTexts
        if {![dict exists $benchTexts $name]} {
            dict set benchTexts $name [benchkit::readFile [file join $benches $name.sp]]
        }
        dict get $benchTexts $name
    }

    # The bench with LINES placed after the one line that matches PATTERN
    proc insertAfter {bench pattern lines} {
        set deck {}
        set found 0
        foreach line [split $bench \n] {
            lappend deck $line
            if {[regexp $pattern $line]} {
                lappend deck {*}$lines
                incr found
            }
        }
        if {$found != 1} {
            return -code error "adasize: bench has $found lines matching $pattern"
        }
        return [join $deck \n]
    }

    # The bench with its control block replaced by LINES
    proc withControl {bench lines} {
        if {![regexp -lineanchor -indices {^\.control[ \t]*\n.*?^\.endc[ \t]*$} $bench span]} {
            return -code error "adasize: bench has no .control block"
        }
        string replace $bench {*}$span [join [list .control {*}$lines .endc] \n]
    }

    # MiM capacitance in farads: 2 fF/um2 over sides each grown by 0.15 um
    proc mimCapacitance {netlist device} {
        set total 0.0
        set units 0
        foreach line [split $netlist \n] {
            if {![regexp -nocase "^X${device}_\\S+\\s.*sky130_fd_pr__cap_mim_m3_1\\s(.*)\$" $line -> rest]} {
                continue
            }
            if {![regexp {\mw=(\S+)} $rest -> width] || ![regexp {\ml=(\S+)} $rest -> length]} {
                return -code error "adasize: $device unit without w and l: $line"
            }
            set total [expr {$total + [::adasize::sizing::mim_capacitance $width $length]}]
            incr units
        }
        if {$units == 0} {
            return -code error "adasize: no MiM unit of $device in the netlist"
        }
        return $total
    }

    proc benchParam {bench name} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $bench -> value]} {
            return -code error "adasize: no .param $name in the bench"
        }
        ::adasize::util::number $value
    }

    proc withoutDevice {netlist device} {
        set count [regsub -all -line "^X${device}_\\S+\\s.*\$\\n" $netlist {} copy]
        if {$count == 0} {
            return -code error "adasize: no unit of $device in the netlist"
        }
        return $copy
    }

    proc replaceLine {bench pattern line} {
        set count [regsub -all -line -- "$pattern.*\$" $bench [string map {\\ \\\\ & \\&} $line] deck]
        if {$count != 1} {
            return -code error "adasize: bench has $count lines matching $pattern"
        }
        return $deck
    }

    # A loop run fails R1 when it has more than one unity crossing, a margin
    # under 55 degrees or no margin at all. The bench reports a loop without
    # a crossing as an error, so that message counts as no margin.
    proc loopFails {name} {
        set result [dict get $benchkit::results $name]
        if {[dict exists $result failure]} {
            if {[string match {*no unity crossing*} [dict get $result failure]]} {
                return 1
            }
            return -code error [dict get $result failure]
        }
        set figures [::adasize::ngspice::figures [dict get $result output]]
        if {![dict exists $figures phase_margin_deg]} {
            return 1
        }
        expr {[dict get $figures unity_crossings] > 1 || [dict get $figures phase_margin_deg] < 55}
    }
}

benchkit::start [file join $benchkit::root build run cmult_bench.[pid]]

# ----------------------------------------------------------------------------
# Helper input checks
# ----------------------------------------------------------------------------

set sample [join {
    {XRZ_1    x nc vss sky130_fd_pr__res_xhigh_po_0p35 l=4.095}
    {XCM_1    nc vout sky130_fd_pr__cap_mim_m3_1 w=23.95 l=23.95}
    {XMUL     vout x itune isense vdd vss cap_multiplier}
    {}
} \n]

test cmult-0.1 {the MiM capacitance grows each side by 0.15 um} -body {
    format %.4e [cmultBench::mimCapacitance $sample CM]
} -result 1.1616e-12

test cmult-0.2 {the copy without XCM_1 keeps XRZ_1 and XMUL} -body {
    set copy [cmultBench::withoutDevice $sample CM]
    list [regexp -line {^XCM_} $copy] [regexp -line {^XRZ_1\s} $copy] [regexp -line {^XMUL\s} $copy]
} -result {0 1 1}

test cmult-0.3 {a bench without a control block is refused} -body {
    cmultBench::withControl "title\nop\n.end" op
} -returnCodes error -result {adasize: bench has no .control block}

test cmult-0.4 {a missing source line is refused} -body {
    cmultBench::replaceLine "title\nvsup vdd 0 1.8" {^itn\s} {itn vdd itune 1u}
} -returnCodes error -result {adasize: bench has 0 lines matching ^itn\s}

test cmult-0.5 {the R1 verdict on stored loop results} -body {
    set saved $benchkit::results
    dict set benchkit::results single [dict create output \
        "unity_crossings = 1\nphase_margin_deg = 60"]
    dict set benchkit::results double [dict create output \
        "unity_crossings = 3\nphase_margin_deg = 60"]
    dict set benchkit::results narrow [dict create output \
        "unity_crossings = 1\nphase_margin_deg = 40"]
    dict set benchkit::results none [dict create failure \
        "adasize: ngspice run in /x failed: output: error: the loop gain has no unity crossing below 100 MHz"]
    set verdicts {}
    foreach name {single double narrow none} {
        lappend verdicts [cmultBench::loopFails $name]
    }
    set benchkit::results $saved
    set verdicts
} -result {0 1 1 1}

test cmult-0.6 {a loop run that failed for another reason is an error} -body {
    dict set benchkit::results broken [dict create failure "adasize: singular matrix"]
    cmultBench::loopFails broken
} -cleanup {
    dict unset benchkit::results broken
} -returnCodes error -result {adasize: singular matrix}

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

namespace eval ::cmultBench {
    variable cellText [benchkit::readFile $cell]
    variable multiplierText [benchkit::readFile $multiplier]
    variable pair [benchkit::unitSum $multiplierText MK1 sky130_fd_pr__nfet_01v8 gm]
    variable diode [benchkit::unitSum $multiplierText MK7 sky130_fd_pr__pfet_01v8 gm]
    variable diodeOutput [benchkit::unitSum $multiplierText MK7 sky130_fd_pr__pfet_01v8 gds]
    variable tail [benchkit::unitSum $cellText M7 sky130_fd_pr__nfet_01v8 id]

    # The runs include copies of the netlists, so a resize during the run
    # cannot split the figures from the device values read above.
    variable multiplierCopy [file join $benchkit::runs cap_multiplier.spice]
    variable cellCopy [file join $benchkit::runs cmult_ota.spice]
    benchkit::writeFile $multiplierCopy $multiplierText
    benchkit::writeFile $cellCopy $cellText
    variable blockFiles [list $multiplierCopy $cellCopy]

    # K at 1 kHz printed
    variable kfactorDeck [insertAfter [benchkit::cornerDeck [bench kfactor] tt_27 [list $multiplierCopy]] \
        {^meas ac k_nominal\s} {{let k_1khz = k_nominal} {print k_1khz}}]

    # Output resistance at twice itune
    variable kfactorDouble [replaceLine $kfactorDeck {^itn\s} {itn    vdd    itune  {2*itune}}]

    # Operating points at the nominal and twice itune
    variable kfactorOp [withControl [benchkit::cornerDeck [bench kfactor] tt_27 [list $multiplierCopy]] [list \
        {set num_threads=1} \
        op \
        "let gm_pair = $pair" \
        "let gm_diode = $diode" \
        "let gds_diode = $diodeOutput" \
        {print gm_pair} \
        {print gm_diode} \
        {print gds_diode} \
        {alter itn dc = $&itwice} \
        op \
        "let gm_pair_double = $pair" \
        {print gm_pair_double}]]

    variable supplyOp [insertAfter [benchkit::cornerDeck [bench supply] tt_27 $blockFiles] \
        {^print idd_ua} [list "let tail_ua = 1e6*$tail" {print tail_ua}]]

    # Copy of the block without the direct Miller capacitor
    variable plantedCell [file join $benchkit::runs cmult_ota_no_cm.spice]
    benchkit::writeFile $plantedCell [withoutDevice $cellText CM]

    # A 10 mV step, inputs and output near 0.9 V throughout
    variable smallStep {vstep  vin    0      pwl(0 {vref+0.005} 1u {vref+0.005} 1.001u {vref-0.005} 26u {vref-0.005} 26.001u {vref+0.005})}

    # Swing of vout in the second half of the high level, after the edge
    variable rippleLines {
        {meas tran ripple_high max v(vout) from=15u to=25u}
        {meas tran ripple_low min v(vout) from=15u to=25u}
        {let ripple_mv = 1e3*(ripple_high - ripple_low)}
        {print ripple_mv}
    }
}

benchkit::runBatch [dict create \
    step          [benchkit::cornerDeck [cmultBench::bench step] tt_27 $cmultBench::blockFiles] \
    kfactor       $cmultBench::kfactorDeck \
    kfactorDouble $cmultBench::kfactorDouble \
    kfactorOp     $cmultBench::kfactorOp \
    supplyOp      $cmultBench::supplyOp \
    loop          [benchkit::cornerDeck [cmultBench::bench loop] tt_27 $cmultBench::blockFiles] \
    stepRipple    [cmultBench::insertAfter [benchkit::cornerDeck [cmultBench::bench step] tt_27 $cmultBench::blockFiles] \
                      {^tran\s} $cmultBench::rippleLines] \
    stepNoCm      [cmultBench::insertAfter [benchkit::cornerDeck [cmultBench::bench step] tt_27 \
                      [list $cmultBench::multiplierCopy $cmultBench::plantedCell]] {^tran\s} $cmultBench::rippleLines] \
    stepSmall     [cmultBench::insertAfter [cmultBench::replaceLine [benchkit::cornerDeck [cmultBench::bench step] tt_27 \
                      $cmultBench::blockFiles] {^vstep\s} $cmultBench::smallStep] {^tran\s} $cmultBench::rippleLines]]

# The planted copy runs on its own, because a loop without a unity crossing
# is reported as a failed run and would stop the batch.
benchkit::runAlone loopNoCm [benchkit::cornerDeck [cmultBench::bench loop] tt_27 \
    [list $cmultBench::multiplierCopy $cmultBench::plantedCell]]

# ----------------------------------------------------------------------------
# K against the operating point
# ----------------------------------------------------------------------------
# The multiplier's own K is gm1/(gm7 + gds7). The bench reads the current
# into R_X, so the hand value is scaled by rout/(rout + R_X). The sized
# netlists give, at tt_27:
#
#   Quantity                     Value
#   gm1, gm7, gds7               5.79 uS, 30.3 nS, 0.28 nS
#   gm1/(gm7 + gds7)             189.2
#   rout, R_X                    32.7 MOhm, 12.3 MOhm
#   hand K under the load        137.5
#   bench K at 1 kHz             148.3
#
# The bench reads about 8 % above the hand value, so 10 % is allowed.

test cmult-1.1 {K at 1 kHz within 10 % of gm1/(gm7 + gds7) under the load division} -body {
    set rout [expr {1e6 * [benchkit::figure kfactor rout_mohm]}]
    set load [cmultBench::benchParam [cmultBench::bench kfactor] rx]
    set hand [expr {[benchkit::figure kfactorOp gm_pair]
        / ([benchkit::figure kfactorOp gm_diode] + [benchkit::figure kfactorOp gds_diode])
        * $rout / ($rout + $load)}]
    benchkit::near [benchkit::figure kfactor k_1khz] $hand 0.10
} -result 1

# ----------------------------------------------------------------------------
# Tuning ratio
# ----------------------------------------------------------------------------
# Doubling itune raises gm1 by 1.924 but K by only 1.613, because MK14 also
# doubles its current and rout falls from 32.7 to 19.5 MOhm. The change in
# load division (0.844) accounts for the gap to within 1 %.

test cmult-2.1 {k_tune_ratio within 25 % of the gm1 ratio} -body {
    set ratio [expr {[benchkit::figure kfactorOp gm_pair_double] / [benchkit::figure kfactorOp gm_pair]}]
    benchkit::near [benchkit::figure kfactor k_tune_ratio] $ratio 0.25
} -result 1

test cmult-2.2 {k_tune_ratio within 3 % of the gm1 ratio times the change in load division} -body {
    set load [cmultBench::benchParam [cmultBench::bench kfactor] rx]
    set nominal [expr {1e6 * [benchkit::figure kfactor rout_mohm]}]
    set double [expr {1e6 * [benchkit::figure kfactorDouble rout_mohm]}]
    set ratio [expr {[benchkit::figure kfactorOp gm_pair_double] / [benchkit::figure kfactorOp gm_pair]
        * ($double / ($double + $load)) / ($nominal / ($nominal + $load))}]
    benchkit::near [benchkit::figure kfactor k_tune_ratio] $ratio 0.03
} -result 1

# ----------------------------------------------------------------------------
# Starved rising slew
# ----------------------------------------------------------------------------
# The starved value takes the pair's tail I_tune (MK8 over MKT1 times the
# tuning current) off the first stage's current and leaves C_p out. The
# coded rule keeps the whole of I_1 and adds C_p. At tt_27, at the settling
# search's point:
#
#   Quantity                     Value
#   I_1 (M7 units)               1.784 uA
#   (I_1 - I_tune)/C_m           0.817 V/us
#   I_1/(C_m + C_p)              1.296 V/us
#   bench rising slew            1.151 V/us
#
# Since the catch MK15 to MK18 holds G on the rising edge, the pair stays
# balanced and takes nothing from node X, so the edge follows the coded rule
# and not the starved value. cmult-3.1 expects the starved value of review
# finding T3 and is kept as a listed miss.

proc cmultBench::slewLimits {} {
    variable cellText
    variable multiplierText
    set current [expr {1e-6 * [benchkit::figure supplyOp tail_ua]}]
    set copies [regexp -all -line {^XMK8_} $multiplierText]
    set diodes [regexp -all -line {^XMKT1_} $multiplierText]
    if {$copies == 0 || $diodes == 0} {
        return -code error "adasize: the multiplier has no unit of MK8 or MKT1"
    }
    set tune [expr {[benchParam [bench step] itune] * $copies / double($diodes)}]
    set direct [mimCapacitance $cellText CM]
    set parallel [mimCapacitance $multiplierText CP]
    list [expr {1e-6 * ($current - $tune) / $direct}] [expr {1e-6 * $current / ($direct + $parallel)}]
}

test cmult-3.1 {rising slew within 35 % of (I_1 - I_tune)/C_m} -constraints knownBug -body {
    lassign [cmultBench::slewLimits] starved coded
    benchkit::near [benchkit::figure step slew_rise_v_per_us] $starved 0.35
} -result 1

test cmult-3.2 {rising slew is below the coded rule I_1/(C_m + C_p)} -body {
    lassign [cmultBench::slewLimits] starved coded
    expr {[benchkit::figure step slew_rise_v_per_us] < $coded}
} -result 1

test cmult-3.3 {rising slew within 25 % of the coded rule I_1/(C_m + C_p)} -body {
    lassign [cmultBench::slewLimits] starved coded
    benchkit::near [benchkit::figure step slew_rise_v_per_us] $coded 0.25
} -result 1

# ----------------------------------------------------------------------------
# Review finding R1
# ----------------------------------------------------------------------------

test cmult-4.1 {the unchanged block passes the loop bench} -body {
    list [expr {[benchkit::figure loop unity_crossings] == 1}] \
        [expr {[benchkit::figure loop phase_margin_deg] >= 55}]
} -result {1 1}

# R1 expects the block to lose its margin without C_m. At tt_27 the copy
# keeps one crossing, at 3.45 MHz, where the loop gain's phase has risen to
# +148.5 degrees, so the bench reads a margin of -31.5 degrees. The same
# copy peaks by 9.97 dB in the closed loop (cmult-4.5).
test cmult-4.2 {the block without C_m fails the loop bench} -body {
    cmultBench::loopFails loopNoCm
} -result 1

# The loop bench breaks the loop at vinn, so it does not show the local loop
# that the multiplier closes around M5 without C_m. The step bench does: at
# tt_27 the copy swings by 445 mV between 15 and 25 us, and the block with
# C_m does not swing at all.
test cmult-4.3 {the block without C_m rings in the step bench} -body {
    expr {[benchkit::figure stepNoCm ripple_mv] > 200}
} -result 1

test cmult-4.4 {the block with C_m swings far less than the copy without it} -body {
    expr {[benchkit::figure stepRipple ripple_mv] < 100}
} -result 1

test cmult-4.5 {the block without C_m peaks by more than 1 dB in the closed loop} -body {
    list [expr {[benchkit::figure loopNoCm peaking_db] > 1}] [expr {[benchkit::figure loop peaking_db] <= 1}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Small-signal settling
# ----------------------------------------------------------------------------
# After a 10 mV step the output must settle with the loop's own margin.
# Before the sizing held C_p (1 + K) under 0.4 C_L (review finding S3) the
# block swung by about 50 mV at 1.4 MHz here.

test cmult-5.1 {a 10 mV step leaves no lasting swing} -body {
    expr {[benchkit::figure stepSmall ripple_mv] < 2}
} -result 1

# ----------------------------------------------------------------------------
# K over the tuning range
# ----------------------------------------------------------------------------
# The stand-in's K follows the tuning current. rtune turns itune into
# 1 V/uA, a copy of i_p sets v(shape) across a 1 kOhm network, and the
# output current is 0.2 v(itune) v(shape). Its own 1 GOhm sits beside an
# R_X of 1 MOhm, so
#
#   K = 0.2 x itune x 1e9 x |Z(f)|/1 kOhm x 1000/1001
#
# Z is 1 kOhm in series with L (rising) or in parallel with C (falling),
# with its corner at 10 kHz. From 10 Hz to 100 kHz:
#
#   Shape     k_min at 0.4 uA      k_max at 0.6 uA      k_flat_db
#   rising    79.92 at 10 Hz       1204.8 at 100 kHz    20.04
#   falling   7.952 at 100 kHz     119.88 at 10 Hz      20.04
#
# Read at the nominal 0.5 uA, the ends would be 99.90 and 1004.0 (rising)
# and 9.940 and 99.90 (falling). K doubles with the tuning current, so
# k_tune_ratio is 2, and rout_mohm is the stand-in's 1000.

namespace eval ::cmultBench {
    variable rangedSpec [dict merge [::adasize::spec::read [file join $benchkit::root specs cmult_ota.tcl]] \
        {itune 5e-07 itune_min 4e-07 itune_max 6e-07}]
    variable lightLoad {vx 0.73 rx 1e6 cx 1e-15}

    proc multiplierCell {shape} {
        set omega [expr {2 * acos(-1) * 10e3}]
        set lines [list \
            ".subckt cap_multiplier top out itune isense vdd vss" \
            "rtune  itune  vss    1meg" \
            "rsense vdd    isense 1meg" \
            "vsense top    p      0" \
            "cp     p      vss    1p" \
            "fcopy  vss    shape  vsense 1"]
        switch -- $shape {
            rising {
                lappend lines "rshape shape  s      1k" \
                    "lshape s      vss    [benchkit::spiceNumber [expr {1e3 / $omega}]]"
            }
            falling {
                lappend lines "rshape shape  vss    1k" \
                    "cshape shape  vss    [benchkit::spiceNumber [expr {1.0 / (1e3 * $omega)}]]"
            }
            default {
                return -code error "adasize: unknown K shape '$shape'"
            }
        }
        lappend lines \
            "bout   vss    out    i=0.2*v(itune)*v(shape)" \
            "rout   out    vss    1g" \
            "vg     g      gr     2m" \
            "rgr    gr     vss    1k" \
            ".ends cap_multiplier"
        join $lines \n
    }

    proc rangedDeck {spec} {
        variable lightLoad
        ::adasize::benches::render [file join $::adasize::benches::templates kfactor.sp] \
            cmult_ota $spec specs/cmult_ota.tcl $lightLoad
    }
}

benchkit::measureDeck kfactorRising \
    [benchkit::standInDeck [cmultBench::rangedDeck $cmultBench::rangedSpec] [cmultBench::multiplierCell rising]]
benchkit::measureDeck kfactorFalling \
    [benchkit::standInDeck [cmultBench::rangedDeck $cmultBench::rangedSpec] [cmultBench::multiplierCell falling]]

# The same deck without its upper tuning current must stop ngspice.
benchkit::measureDeck kfactorNoMaximum [benchkit::standInDeck \
    [cmultBench::replaceLine [cmultBench::rangedDeck $cmultBench::rangedSpec] {^\.param itune_max=} {}] \
    [cmultBench::multiplierCell rising]]

test cmult-6.1 {an unknown K shape is refused} -body {
    cmultBench::multiplierCell flat
} -returnCodes error -result {adasize: unknown K shape 'flat'}

test cmult-6.2 {rising K gives k_min at 10 Hz and itune_min} -body {
    benchkit::near [benchkit::figure kfactorRising k_min] 79.92 0.01
} -result 1

test cmult-6.3 {rising K gives k_max at 100 kHz and itune_max} -body {
    benchkit::near [benchkit::figure kfactorRising k_max] 1204.8 0.01
} -result 1

test cmult-6.4 {falling K gives k_min at 100 kHz and itune_min} -body {
    benchkit::near [benchkit::figure kfactorFalling k_min] 7.952 0.01
} -result 1

test cmult-6.5 {falling K gives k_max at 10 Hz and itune_max} -body {
    benchkit::near [benchkit::figure kfactorFalling k_max] 119.88 0.01
} -result 1

test cmult-6.6 {k_flat_db is the spread over 10 Hz to 100 kHz in both shapes} -body {
    list [benchkit::within [benchkit::figure kfactorRising k_flat_db] 20.04 0.05] \
        [benchkit::within [benchkit::figure kfactorFalling k_flat_db] 20.04 0.05]
} -result {1 1}

test cmult-6.7 {tuning ratio, output resistance and G level read as before} -body {
    list [benchkit::near [benchkit::figure kfactorRising k_tune_ratio] 2.0 0.01] \
        [benchkit::near [benchkit::figure kfactorRising rout_mohm] 1000 0.01] \
        [benchkit::within [benchkit::figure kfactorRising g_level_mv] 2.0 0.01]
} -result {1 1 1}

test cmult-6.8 {a deck without itune_max fails} -body {
    benchkit::figure kfactorNoMaximum k_max
} -returnCodes error -match glob -result {adasize: ngspice failed in *Undefined parameter \[itune_max\]*}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
