# ============================================================================
# offset_bench.test    offset and psrr benches, mismatch hand check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchkit.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::offsetBench {
    # Copy of a bench without its print line of FIGURE
    # Offset stand-in: a gain of 1e6 with OFFSET in series with vinp. In
    # unity feedback vout - vinp = OFFSET - 0.9 uV.
    proc offsetCell {offset} {
        benchkit::standInCell [list \
            "voff   shifted vinp   dc [benchkit::spiceNumber $offset]" \
            "eout   vout    vss    shifted vinn 1e6"]
    }

    # Supply stand-in: the ripple GAIN (vdd - 1.8) is added to the input
    # difference of a gain of 1e6, so the closed-loop supply gain is GAIN.
    # With a CORNER frequency the ripple passes a first-order high-pass.
    proc supplyCell {gain {corner ""}} {
        set lines [list "esup   rail    vss    vdd vss [benchkit::spiceNumber $gain]"]
        if {$corner eq ""} {
            lappend lines "vrail  rail    ripple dc [benchkit::spiceNumber [expr {1.8 * $gain}]]"
        } else {
            set resistance [expr {1.0 / (2 * acos(-1) * $corner * 1e-6)}]
            lappend lines \
                "chigh  rail    ripple 1u" \
                "rhigh  ripple  vss    [benchkit::spiceNumber $resistance]"
        }
        lappend lines \
            "ediff  error   ripple vinp vinn 1" \
            "eout   vout    vss    error vss 1e6"
        benchkit::standInCell $lines
    }

    # Gate area in um2, unit count and model of one device of the netlist
    proc deviceArea {netlist device} {
        set area 0.0
        set units 0
        set sizes {}
        foreach line [split $netlist \n] {
            if {![regexp -nocase "^X${device}_\\S+\\s+(?:\\S+\\s+){4}(\\S+)\\s(.*)\$" $line -> model rest]} {
                continue
            }
            if {![regexp {\mw=(\S+)} $rest -> width] || ![regexp {\ml=(\S+)} $rest -> length]} {
                return -code error "adasize: $device unit without w and l: $line"
            }
            if {[regexp {\mmult=} $rest]} {
                return -code error "adasize: $device unit carries mult: $line"
            }
            lappend sizes [list $model $width $length]
            set area [expr {$area + $width * $length}]
            incr units
        }
        if {$units == 0} {
            return -code error "adasize: no unit of $device in the netlist"
        }
        if {[llength [lsort -unique $sizes]] != 1} {
            return -code error "adasize: units of $device differ: [lsort -unique $sizes]"
        }
        lassign [lindex $sizes 0] model width length
        return [dict create area $area units $units model $model w $width l $length]
    }
}

benchkit::start [file join $benchkit::root build run offset_bench.[pid]]

# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

test offset-1.1 {the committed offset and psrr decks are the generated ones} -body {
    set same {}
    foreach name {offset psrr} {
        set committed [benchkit::readFile [file join $benchkit::root benches miller_ota $name.sp]]
        lappend same [expr {$committed eq [benchkit::benchDeck $name]}]
    }
    set same
} -result {1 1}

test offset-1.2 {the decks keep their titles} -body {
    list [lindex [split [benchkit::benchDeck offset] \n] 0] \
        [lindex [split [benchkit::benchDeck psrr] \n] 0]
} -result {{miller_ota input offset in unity feedback} {miller_ota supply rejection in unity feedback}}

test offset-1.3 {removing a print line that is not there is refused} -body {
    benchkit::withoutPrint [benchkit::withoutPrint [benchkit::benchDeck offset] vos_mv] vos_mv
} -returnCodes error -result {adasize: bench has 0 print lines of vos_mv}

test offset-1.4 {the kit's tt_mm section turns mismatch on} -body {
    lsearch -inline -regexp [benchkit::kitSection tt_mm] {MC_MM_SWITCH}
} -result {.param MC_MM_SWITCH=1}

# ----------------------------------------------------------------------------
# Stand-in runs
# ----------------------------------------------------------------------------
# Supply gains of 1 (0 dB) and 1e-3 (60 dB) are flat. The third stand-in
# passes a gain of 0.01 through a high-pass at 10 Hz, so the bench must read
# 43.01 dB at 10 Hz (60.04 dB at 1 Hz, 40.04 dB at 100 Hz).

benchkit::runBatch [dict create \
    offset_plus3      [benchkit::swapDeck [benchkit::benchDeck offset] {} [offsetBench::offsetCell 3e-3]] \
    offset_minus2     [benchkit::swapDeck [benchkit::benchDeck offset] {} [offsetBench::offsetCell -2e-3]] \
    offset_no_print   [benchkit::swapDeck [benchkit::withoutPrint [benchkit::benchDeck offset] vos_mv] {} [offsetBench::offsetCell 3e-3]] \
    psrr_unity        [benchkit::swapDeck [benchkit::benchDeck psrr] {} [offsetBench::supplyCell 1]] \
    psrr_60db         [benchkit::swapDeck [benchkit::benchDeck psrr] {} [offsetBench::supplyCell 1e-3]] \
    psrr_high_pass    [benchkit::swapDeck [benchkit::benchDeck psrr] {} [offsetBench::supplyCell 0.01 10]] \
    psrr_no_print     [benchkit::swapDeck [benchkit::withoutPrint [benchkit::benchDeck psrr] psrr_db] {} [offsetBench::supplyCell 1]]] 3

test offset-2.1 {a +3 mV offset reads +3 mV within 0.05 mV} -body {
    benchkit::within [benchkit::figure offset_plus3 vos_mv] 3.0 0.05
} -result 1

test offset-2.2 {a -2 mV offset reads -2 mV within 0.05 mV} -body {
    benchkit::within [benchkit::figure offset_minus2 vos_mv] -2.0 0.05
} -result 1

test offset-2.3 {unity supply gain reads 0 dB within 0.5 dB} -body {
    benchkit::within [benchkit::figure psrr_unity psrr_db] 0.0 0.5
} -result 1

test offset-2.4 {a supply gain of 1e-3 reads 60 dB within 0.5 dB} -body {
    benchkit::within [benchkit::figure psrr_60db psrr_db] 60.0 0.5
} -result 1

test offset-2.5 {more rejection gives a larger psrr_db} -body {
    expr {[benchkit::figure psrr_60db psrr_db] > [benchkit::figure psrr_unity psrr_db] + 50}
} -result 1

test offset-2.6 {the figure is read at 10 Hz} -body {
    benchkit::within [benchkit::figure psrr_high_pass psrr_db] 43.01 0.5
} -result 1

test offset-2.7 {an offset deck that prints no vos_mv fails in the figure reader} -body {
    benchkit::figure offset_no_print vos_mv
} -returnCodes error -result {adasize: figure 'vos_mv' missing from the ngspice output}

test offset-2.8 {a psrr deck that prints no psrr_db fails in the figure reader} -body {
    benchkit::figure psrr_no_print psrr_db
} -returnCodes error -result {adasize: figure 'psrr_db' missing from the ngspice output}

# ----------------------------------------------------------------------------
# Mismatch hand check
# ----------------------------------------------------------------------------
# The offset deck runs on a copy of the sized netlist with the kit's tt_mm
# models and .option seed=1 to 40, as signoff sets its samples. ngspice draws
# every AGAUSS of the netlist afresh from that seed, so one seed gives one
# sample. A seed set through rndseed in .spiceinit is not enough, because
# repeated runs then differ. An operating point with mismatch off gives
# gm3/gm1.
#
# Pelgrom estimate, with A the sigma of one device's threshold times
# sqrt(W L) and W L the device's whole gate area:
#
#   sigma_Vos^2 = 2 A_VTn^2/(W1 L1) + 2 A_VTp^2/(W3 L3) (gm3/gm1)^2
#
# The kit draws a threshold shift for every instance, scaled by
# 1/sqrt(w l) of that instance (w, l in um), so the units of a device
# average as one device of their summed area. The coefficients are in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous:
#
#   nfet_01v8  sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356 mV um
#              (models_global.spice). In models_fet.spice the draw is part of
#              swx_vth, which delvto multiplies by
#              (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w l) + 0.999).
#              This is the narrow-device rise of kit-notes section 5. At
#              w 0.525, l 4 it is 1.008 x 1.4317 x 1.0257 = 1.480, so
#              A_VTn = 4.967 mV um.
#   pfet_01v8  sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856 mV um. The draw is
#              added to delvto after the geometry factor, so A_VTp is
#              5.856 mV um at every size.
#
# The committed netlist gives, at tt 27 C:
#
#   Quantity          Value
#   W1 L1 (M1)        4 x 0.525 x 4 = 8.40 um2
#   W3 L3 (M3)        3 x 0.73 x 2  = 4.38 um2
#   gm1, gm3          10.11 uS, 8.23 uS (gm3/gm1 = 0.814)
#   input pair term   2 x 4.967^2 / 8.40 = 5.88 mV2
#   load term         2 x 5.856^2 / 4.38 x 0.814^2 = 10.37 mV2
#   sigma_Vos         sqrt(16.24) = 4.03 mV
#
# The test computes the same sum from the netlist copy and the operating
# point. 40 samples leave the sample sigma about 11 % uncertain, so 30 %
# still catches a factor of 2.

namespace eval ::offsetBench {
    variable seeds 40
    variable netlistCopy [file join $benchkit::runs miller_ota.spice]
    variable netlist [benchkit::readFile [file join $benchkit::root netlists miller_ota.spice]]
    benchkit::writeFile $netlistCopy $netlist

    proc kitDeck {section {seed ""}} {
        variable netlistCopy
        benchkit::kitDeck [benchkit::benchDeck offset] $section [list $netlistCopy] $seed
    }

    # Pelgrom estimate in mV from the netlist and the operating point
    proc pelgrom {gmInput gmLoad} {
        variable netlist
        set input [deviceArea $netlist M1]
        set load [deviceArea $netlist M3]
        if {[dict get $input model] ne "sky130_fd_pr__nfet_01v8"
                || [dict get $load model] ne "sky130_fd_pr__pfet_01v8"} {
            return -code error "adasize: M1 and M3 are not nfet_01v8 and pfet_01v8"
        }

        # kit coefficients in mV um
        set width [dict get $input w]
        set length [dict get $input l]
        set factor [expr {(0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965)
                          * (0.001 * 56 / ($width * $length) + 0.999)}]
        set nfet [expr {3.356 * $factor}]
        set pfet 5.856

        set ratio [expr {$gmLoad / $gmInput}]
        return [expr {sqrt(2 * $nfet ** 2 / [dict get $input area]
                           + 2 * $pfet ** 2 / [dict get $load area] * $ratio ** 2)}]
    }
}

proc offsetBench::handCheckJobs {} {
    variable netlist
    variable netlistCopy
    variable seeds

    # nominal operating point with the transconductance sums
    set operatingPoint [join [list \
        "op" \
        "let gm_input = [benchkit::unitSum $netlist M1 sky130_fd_pr__nfet_01v8 gm]" \
        "let gm_load = [benchkit::unitSum $netlist M3 sky130_fd_pr__pfet_01v8 gm]" \
        "print gm_input" \
        "print gm_load"] \n]
    set jobs [dict create nominal [regsub -line {^op$} [kitDeck tt] $operatingPoint]]

    # samples, a repeat of seed 1 and seed 1 through the .lib line
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        dict set jobs seed_$seed [kitDeck tt_mm $seed]
    }
    dict set jobs seed_1_again [kitDeck tt_mm 1]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    dict set jobs seed_1_lib [benchkit::swapDeck [benchkit::benchDeck offset] \
        ".lib $library tt_mm\n.option seed=1" ".include $netlistCopy"]
    return $jobs
}

if {[catch {benchkit::runBatch [offsetBench::handCheckJobs] 3} message]} {
    foreach name {nominal seed_1 seed_1_again seed_1_lib} {
        dict set benchkit::results $name [dict create failure $message]
    }
}

proc offsetBench::samples {} {
    variable seeds
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend values [benchkit::figure seed_$seed vos_mv]
    }
    return $values
}

test offset-3.1 {the transconductance sums are read from the operating point} -body {
    set gmInput [benchkit::figure nominal gm_input]
    set gmLoad [benchkit::figure nominal gm_load]
    list [expr {$gmInput > 1e-6 && $gmInput < 1e-4}] [expr {$gmLoad > 1e-6 && $gmLoad < 1e-4}]
} -result {1 1}

test offset-3.2 {the same seed gives the same sample} -body {
    expr {[benchkit::figure seed_1 vos_mv] == [benchkit::figure seed_1_again vos_mv]}
} -result 1

test offset-3.3 {forty seeds give forty different samples} -body {
    llength [lsort -unique -real [offsetBench::samples]]
} -result 40

test offset-3.4 {the inlined tt_mm section draws as the .lib line does} -body {
    benchkit::within [benchkit::figure seed_1 vos_mv] [benchkit::figure seed_1_lib vos_mv] 1e-6
} -result 1

test offset-3.5 {offset sigma of 40 samples within 30 % of the Pelgrom estimate} -body {
    set estimate [offsetBench::pelgrom [benchkit::figure nominal gm_input] \
        [benchkit::figure nominal gm_load]]
    benchkit::near [benchkit::sampleSigma [offsetBench::samples]] $estimate 0.30
} -result 1

# ----------------------------------------------------------------------------
# Offset without mismatch
# ----------------------------------------------------------------------------
# Finding Y4: M5's unit width scaled from 0.73 to 0.51 um passed every row.
# It moves node X, which only the offset without mismatch shows. The deck
# runs at tt 27 C on the committed netlist and on a copy with the narrower
# M5, both without a mismatch section.

namespace eval ::offsetBench {
    set plain [benchkit::readFile [file join $benchkit::root netlists miller_ota.spice]]
    set narrow [regsub -all -line {^(XM5_\S+ .*) w=1\.46 } $plain {\1 w=1.02 }]
    benchkit::writeFile [file join $benchkit::runs m5_narrow.spice] $narrow
    benchkit::runBatch [dict create \
        plain_m5  [benchkit::cornerDeck [benchkit::benchDeck offset] tt_27 [list [file join $benchkit::root netlists miller_ota.spice]]] \
        narrow_m5 [benchkit::cornerDeck [benchkit::benchDeck offset] tt_27 [list [file join $benchkit::runs m5_narrow.spice]]]] 2
}

test offset-4.1 {the narrower M5 of finding Y4 is a copy of every M5 unit} -body {
    list [regexp -all -line {^XM5_\S+ .* w=1\.02 } $offsetBench::narrow] \
         [regexp -all -line {^XM5_} $offsetBench::plain] \
         [expr {[string length $offsetBench::narrow] == [string length $offsetBench::plain]}]
} -result {15 15 1}

test offset-4.2 {the offset without mismatch moves by more than 20 uV with the narrower M5} -body {
    set plain [benchkit::figure plain_m5 vos_mv]
    set narrow [benchkit::figure narrow_m5 vos_mv]
    list [expr {abs($plain) < 1.0}] [expr {$narrow - $plain < -0.02}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

benchkit::finish
cleanupTests
