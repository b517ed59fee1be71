# ============================================================================
# step_bench.test      step bench slews against the slew limits
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

set root $benchkit::root

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::stepBench {

    # Copy of the schematic with the M6 and M5 units scaled. A factor above 1
    # repeats each unit, and a factor below 1 keeps that share of the units, so
    # M5 keeps the current density of M4 and the copy stays free of offset.
    proc scaledNetlist {text factor} {
        set found {M6 0 M5 0}
        set kept {M6 0 M5 0}
        set lines {}
        foreach line [split $text \n] {
            if {![regexp {^X(M6|M5)_(\S+)(\s.*)$} $line -> device unit rest]} {
                lappend lines $line
                continue
            }
            dict incr found $device
            if {$factor >= 1} {
                for {set copy 1} {$copy <= $factor} {incr copy} {
                    lappend lines "X${device}_${unit}_$copy$rest"
                }
            } elseif {[dict get $kept $device] < [dict get $found $device] * $factor} {
                dict incr kept $device
                lappend lines $line
            }
        }
        dict for {device count} $found {
            if {$count == 0} {
                return -code error "adasize: no unit of $device in the schematic"
            }
        }
        return [join $lines \n]
    }

    # Bench deck for a standalone run: the tt models, the scaled schematic and
    # an operating point ahead of the transient that prints the branch currents.
    proc standaloneDeck {bench netlistFile netlist pdk} {
        set tail {}
        set sink {}
        set pair {}
        foreach line [split $netlist \n] {
            if {[regexp {^X(M7_\S+)\s} $line -> name]} {
                lappend tail "@m.xdut.x[string tolower $name].msky130_fd_pr__nfet_01v8\[id\]"
            }
            if {[regexp {^X(M1_\S+)\s} $line -> name]} {
                lappend pair "@m.xdut.x[string tolower $name].msky130_fd_pr__nfet_01v8\[gm\]"
            }
            if {[regexp {^X(M6_\S+)\s} $line -> name]} {
                lappend sink "@m.xdut.x[string tolower $name].msky130_fd_pr__nfet_01v8\[id\]"
            }
            if {[regexp {^X(CC\S*)\s} $line -> name]} {
                set capacitor "@c.xdut.x[string tolower $name].c1\[capacitance\]"
            }
        }
        if {![info exists capacitor]} {
            return -code error "adasize: no CC in the schematic"
        }
        if {[llength $tail] == 0} {
            return -code error "adasize: no unit of M7 in the schematic"
        }
        set lib ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
        set probe [join [list \
            "op" \
            "let tail_ua = 1e6*([join $tail { + }])" \
            "let sink_ua = 1e6*([join $sink { + }])" \
            "let cc_pf = 1e12*$capacitor" \
            "print tail_ua sink_ua cc_pf"] \n]
        if {$pair ne {}} {
            append probe "\nlet gm1_us = 1e6*([join $pair { + }])\nprint gm1_us"
        }
        set deck {}
        set libs 0
        set includes 0
        set threads 0
        foreach line [split $bench \n] {
            if {[regexp {^\.lib\s} $line]} {
                lappend deck $lib
                incr libs
            } elseif {[regexp {^\.include\s} $line]} {
                lappend deck ".include $netlistFile"
                incr includes
            } elseif {[string trim $line] eq "set num_threads=1"} {
                lappend deck $line $probe
                incr threads
            } else {
                lappend deck $line
            }
        }
        if {$libs != 1 || $includes != 1 || $threads != 1} {
            return -code error "adasize: step bench needs one .lib, one .include and one set num_threads=1"
        }
        return [join $deck \n]
    }

    # Figures printed as "name = number". Tcl reads nan and inf as doubles, so
    # they are refused by name.
    proc benchFigures {log names} {
        set figures {}
        foreach line [split $log \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]
                    && ![regexp -nocase {nan|inf} $value]} {
                dict set figures $name $value
            }
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                return -code error "adasize: step bench printed no $name"
            }
        }
        return $figures
    }

    proc benchLoad {bench} {
        if {![regexp -line {^\.param\s+cload\s*=\s*(\S+)\s*$} $bench -> value]} {
            return -code error "adasize: no cload in the step bench"
        }
        return [expr {[::adasize::util::number $value] * 1e12}]
    }

    # One transient of the step bench at tt 27 C on a scaled copy.
    proc runScaled {root factor} {
        if {![info exists ::env(PDK_ROOT)]} {
            return -code error "adasize: PDK_ROOT is not set"
        }
        if {[auto_execok ngspice] eq ""} {
            return -code error "adasize: ngspice not found"
        }
        set bench [benchkit::readFile [file join $root benches miller_ota step.sp]]
        set netlist [scaledNetlist [benchkit::readFile [file join $root netlists miller_ota.spice]] $factor]

        set run [file join $root build run step_bench.[pid].$factor]
        file delete -force $run
        file mkdir $run
        benchkit::writeFile [file join $run miller_ota.spice] "$netlist\n"
        benchkit::writeFile [file join $run step.sp] \
            "[standaloneDeck $bench miller_ota.spice $netlist $::env(PDK_ROOT)]\n"

        set ::env(OMP_NUM_THREADS) 1
        set here [pwd]
        cd $run
        set failed [catch {exec ngspice -b step.sp 2>@1} log]
        cd $here
        benchkit::writeFile [file join $run run.log] "$log\n"
        if {$failed || [regexp -line {^Error} $log]} {
            return -code error "adasize: ngspice failed in $run"
        }

        set figures [benchFigures $log {slew_rise_v_per_us slew_fall_v_per_us tail_ua sink_ua cc_pf}]
        dict set figures cload_pf [benchLoad $bench]
        file delete -force $run
        return $figures
    }

    # Slew limits in V/us from currents in uA and capacitances in pF.
    proc slewLimits {figures} {
        dict with figures {
            set first [expr {$tail_ua / $cc_pf}]
            set second [expr {$sink_ua / ($cload_pf + $cc_pf)}]
            set valid [expr {$sink_ua > (1.0 + $cload_pf / $cc_pf) * $tail_ua}]
        }
        return [list $first $second $valid]
    }
}

# ----------------------------------------------------------------------------
# Helper input checks
# ----------------------------------------------------------------------------

set sample [join {
    {XM7_1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1}
    {XM6_1 vout ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1}
    {XM6_2 vout ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1}
    {XM5_1 vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=1 nf=1}
    {XM5_2 vout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=1 nf=1}
    {XCC_1 nc vout sky130_fd_pr__cap_mim_m3_1 w=27 l=27}
} \n]

test step-1.1 {tripled copy repeats every M6 and M5 unit} -body {
    set text [stepBench::scaledNetlist $sample 3]
    list [regexp -all -line {^XM6_} $text] [regexp -all -line {^XM5_} $text] \
        [regexp -all -line {^XM7_} $text]
} -result {6 6 1}

test step-1.2 {halved copy keeps half of the units} -body {
    set text [stepBench::scaledNetlist $sample 0.5]
    list [regexp -all -line {^XM6_} $text] [regexp -all -line {^XM5_} $text]
} -result {1 1}

test step-1.3 {schematic without M6 units is refused} -body {
    stepBench::scaledNetlist [regsub -all -line {^XM6_.*$} $sample {}] 3
} -returnCodes error -result {adasize: no unit of M6 in the schematic}

test step-1.4 {bench without its include line is refused} -body {
    stepBench::standaloneDeck "title\n.lib x tt\n.control\nset num_threads=1\n.endc" ota.spice $sample /pdk
} -returnCodes error -match glob -result {adasize: step bench needs*}

test step-1.5 {missing figure is an error} -body {
    stepBench::benchFigures "slew_rise_v_per_us = 9.1e-01\nslew_fall_v_per_us = nan" \
        {slew_rise_v_per_us slew_fall_v_per_us}
} -returnCodes error -result {adasize: step bench printed no slew_fall_v_per_us}

test step-1.6 {a bench without a load is refused} -body {
    stepBench::benchLoad ".param vref=0.9"
} -returnCodes error -result {adasize: no cload in the step bench}

test step-1.7 {a garbled load is refused} -body {
    stepBench::benchLoad ".param cload=5pp"
} -returnCodes error -match glob -result {adasize: not a number*}

test step-1.8 {the load is read in picofarads} -body {
    list [stepBench::benchLoad ".param cload=5e-12"] [stepBench::benchLoad ".param cload=5p"]
} -result {5.0 5.0}

# ----------------------------------------------------------------------------
# Classic regime: I2 tripled, so I2 > (1 + CL/Cc) I1
# ----------------------------------------------------------------------------

set classic [stepBench::runScaled $root 3]
lassign [stepBench::slewLimits $classic] firstLimit secondLimit classicValid
set rise [dict get $classic slew_rise_v_per_us]
set fall [dict get $classic slew_fall_v_per_us]

test step-2.1 {tripled copy meets the validity condition of the classic model} -body {
    set classicValid
} -result 1

test step-2.2 {rising slew is I1/Cc within 15 %} -body {
    benchkit::near $rise $firstLimit 0.15
} -result 1

test step-2.3 {rising slew is not I2/(CL + Cc)} -body {
    benchkit::near $rise $secondLimit 0.15
} -result 0

# The plan compares the falling edge with I2/(CL + Cc) in this regime. The
# Miller capacitor must still draw Cc dV/dt from node x, which the first
# stage feeds with at most I1, so the edge stays near I1/Cc (about a third
# of I2/(CL + Cc) here). The case is kept and listed as a miss.
test step-2.4 {falling slew is I2/(CL + Cc) within 15 %} -constraints knownBug -body {
    benchkit::near $fall $secondLimit 0.15
} -result 1

test step-2.5 {falling slew is held near I1/Cc by the first stage} -body {
    list [benchkit::near $fall $firstLimit 0.15] [expr {$fall < 0.5 * $secondLimit}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Second stage limit: I2 halved, so I2/(CL + Cc) < I1/Cc
# ----------------------------------------------------------------------------

set starved [stepBench::runScaled $root 0.5]
lassign [stepBench::slewLimits $starved] firstLimit secondLimit starvedValid
set rise [dict get $starved slew_rise_v_per_us]
set fall [dict get $starved slew_fall_v_per_us]

test step-3.1 {halved copy breaks the validity condition} -body {
    set starvedValid
} -result 0

test step-3.2 {rising slew is still I1/Cc within 15 %} -body {
    benchkit::near $rise $firstLimit 0.15
} -result 1

# M4 in triode and the feedback resistors take a little from I2, so the edge
# runs about 12 % under I2/(CL + Cc) at tt_27.
test step-3.3 {falling slew is I2/(CL + Cc) within 15 %} -body {
    benchkit::near $fall $secondLimit 0.15
} -result 1

test step-3.5 {falling slew is not I1/Cc} -body {
    benchkit::near $fall $firstLimit 0.15
} -result 0

test step-3.4 {falling edge is the slower one} -body {
    expr {$fall < 0.75 * $rise}
} -result 1

# The sizing's prediction of the same copy: 8 of the 15 sink units, so
# I_2 = 4 uA against the bound of 6.5 uA, and equation (24) of the slewing
# model applies. The datasheet's 25 % rule holds it to the measured edge.
test step-3.6 {falling slew within 25 % of the triode-limited prediction} -body {
    set spec [::adasize::spec::read [file join $root specs miller_ota.tcl]]
    set sizes [::adasize::sizing::miller_ota $spec]
    dict set sizes design inputs i2 [expr {8 * [dict get $spec iref]}]
    dict set sizes design inputs sink_units 8
    set predicted [dict get [::adasize::sizing::predict $spec $sizes] tt_27]
    list [dict get $predicted slew_fall_model] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap \
             [dict get $predicted slew_fall_v_per_us] $fall linear]]
} -result {triode 0}

# ----------------------------------------------------------------------------
# Settling against a hand calculation
# ----------------------------------------------------------------------------
# The reference as signed off, at tt 27 C: slewing until the pair leaves
# full switching, then one pole at beta times the loop's unity-gain
# frequency, with beta = 0.5 for the bench's equal resistors. Its margin
# is high, so the step should follow the estimate. A factor of 2 or a
# settling time read from the other edge would fall outside 30 %.

benchkit::start [file join $root build run benchtests step_bench.[pid]]
set signed [stepBench::runScaled $root 1]
set loopDeck [benchkit::cornerDeck [benchkit::benchDeck loop] tt_27 \
    [list [file join $root netlists miller_ota.spice]]]
benchkit::runAlone handLoop $loopDeck

test step-4.1 {rising edge settles within 30 % of slew plus one closed-loop pole} -body {
    set estimate [::adasize::equations::settling_time 1.0 \
        [expr {[dict get $signed slew_rise_v_per_us] * 1e6}] \
        [expr {[dict get $signed tail_ua] * 1e-6}] [expr {[dict get $signed gm1_us] * 1e-6}] \
        0.5 [benchkit::figure handLoop ugf_hz] 1e-3]
    benchkit::near [dict get $signed settle_rise_us] [expr {$estimate * 1e6}] 0.3
} -result 1

test step-4.2 {falling edge settles within 30 % of slew plus one closed-loop pole} -body {
    set estimate [::adasize::equations::settling_time 1.0 \
        [expr {[dict get $signed slew_fall_v_per_us] * 1e6}] \
        [expr {[dict get $signed tail_ua] * 1e-6}] [expr {[dict get $signed gm1_us] * 1e-6}] \
        0.5 [benchkit::figure handLoop ugf_hz] 1e-3]
    benchkit::near [dict get $signed settle_fall_us] [expr {$estimate * 1e6}] 0.3
} -result 1

benchkit::finish
cleanupTests
