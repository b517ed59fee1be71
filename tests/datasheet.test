# ============================================================================
# datasheet.test       predictions, gaps, misses and the sign-off report
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set spec [::adasize::spec::read [file join $root specs miller_ota.tcl]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] adasize-datasheet-[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every figure at one value; the named figures at others
proc figures_at {base args} {
    set result {}
    foreach figure [dict keys $::adasize::datasheet::figures] {
        dict set result $figure $base
    }
    foreach {figure value} $args {
        dict set result $figure $value
    }
    return $result
}

# ============================================================================
# Gaps
# ============================================================================

test datasheet-1.1 {a prediction 24.9 % high or low is met} -body {
    list [::adasize::datasheet::is_miss [::adasize::datasheet::gap 1.249 1.0 linear]] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap 0.751 1.0 linear]]
} -result {0 0}

test datasheet-1.2 {a prediction 25.1 % high or low is a miss} -body {
    list [::adasize::datasheet::is_miss [::adasize::datasheet::gap 1.251 1.0 linear]] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap 0.749 1.0 linear]]
} -result {1 1}

test datasheet-1.3 {the gap is signed and taken over the measurement} -body {
    list [close_to [::adasize::datasheet::gap 1.2 1.0 linear] 0.2 1e-12] \
         [close_to [::adasize::datasheet::gap 1.0 1.2 linear] -0.16667 1e-4] \
         [close_to [::adasize::datasheet::gap -0.9 -1.0 linear] 0.1 1e-12]
} -result {1 1 1}

# 20 log10(1.25) = 1.9382 dB, so 1.93 dB high is met and 1.95 dB is not;
# 20 log10(0.75) = -2.4988 dB, so 2.49 dB low is met and 2.51 dB is not
test datasheet-1.4 {a gain in dB is compared as a linear gain, both ways} -body {
    list [::adasize::datasheet::is_miss [::adasize::datasheet::gap 81.93 80.0 db]] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap 81.95 80.0 db]] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap 77.51 80.0 db]] \
         [::adasize::datasheet::is_miss [::adasize::datasheet::gap 77.49 80.0 db]]
} -result {0 1 0 1}

# 12 dB is a factor of 3.98 in gain
test datasheet-1.5 {12 dB of gain reads as a gap of 298 %} -body {
    close_to [::adasize::datasheet::gap 92.0 80.0 db] 2.98107 1e-5
} -result 1

test datasheet-1.6 {a figure that is not a number or a zero measurement fails} -body {
    list [catch {::adasize::datasheet::gap 1.0 nan linear} one] $one \
         [catch {::adasize::datasheet::gap 1.0 0.0 linear} two] $two \
         [catch {::adasize::datasheet::gap 1.0 1.0 square} three] $three
} -result {1 {adasize: measured figure is not a number: 'nan'} 1 {adasize: a measured figure of zero leaves no gap to compare} 1 {adasize: unknown figure kind 'square'}}

# ============================================================================
# Worst corners
# ============================================================================

proc two_corners {first second} {
    set predicted [dict create a [figures_at 1.0] b [figures_at 1.0]]
    set measured [dict create]
    dict set measured [lindex $first 0] [figures_at 1.0 {*}[lrange $first 1 end]]
    dict set measured [lindex $second 0] [figures_at 1.0 {*}[lrange $second 1 end]]
    ::adasize::datasheet::summary [::adasize::datasheet::compare $predicted $measured]
}

test datasheet-2.1 {the least slew is worst in either order of corners} -body {
    set one [two_corners {a slew_rise_v_per_us 0.9} {b slew_rise_v_per_us 0.85}]
    set two [two_corners {b slew_rise_v_per_us 0.85} {a slew_rise_v_per_us 0.9}]
    list [dict get $one slew_rise_v_per_us where] [dict get $two slew_rise_v_per_us where] \
         [dict get $one slew_rise_v_per_us worst]
} -result {b b 0.85}

test datasheet-2.2 {the greatest supply current is worst in either order} -body {
    set one [two_corners {a idd_ua 1.1} {b idd_ua 1.05}]
    set two [two_corners {b idd_ua 1.05} {a idd_ua 1.1}]
    list [dict get $one idd_ua where] [dict get $two idd_ua where]
} -result {a a}

test datasheet-2.3 {the largest gap and its corner in either order} -body {
    set one [two_corners {a ugf_hz 0.7} {b ugf_hz 0.9}]
    set two [two_corners {b ugf_hz 0.9} {a ugf_hz 0.7}]
    list [dict get $one ugf_hz gap_corner] [dict get $two ugf_hz gap_corner] \
         [format %.4f [dict get $one ugf_hz gap]] [dict get $two ugf_hz misses]
} -result {a a 0.4286 a}

test datasheet-2.4 {a figure missing at a corner fails} -body {
    set predicted [dict create a [figures_at 1.0]]
    set measured [dict create a [dict remove [figures_at 1.0] cc_pf]]
    ::adasize::datasheet::compare $predicted $measured
} -returnCodes error -result {adasize: measured figure cc_pf is missing at a}

test datasheet-2.5 {a measured corner without a prediction fails} -body {
    ::adasize::datasheet::compare [dict create a [figures_at 1.0]] [dict create b [figures_at 1.0]]
} -returnCodes error -result {adasize: corner b is measured but not predicted}

# ============================================================================
# Listed misses
# ============================================================================

set pendingText {
# comment
adasize:cmult_ota                              not built yet
adasize:prediction:miller_ota:unity_gain_freq  UGF predicted high
adasize:prediction:cmult_ota:dc_gain           another block's row
}

test datasheet-3.1 {the block's prediction rows are read with their reasons} -body {
    ::adasize::datasheet::listed [write_case pending.txt $pendingText] miller_ota
} -result {unity_gain_freq {UGF predicted high}}

test datasheet-3.2 {a missing pending list fails} -body {
    ::adasize::datasheet::listed [file join $scratch nothing.txt] miller_ota
} -returnCodes error -match glob -result {adasize: the pending list * is missing}

test datasheet-3.3 {a prediction row naming no figure fails} -body {
    ::adasize::datasheet::listed [write_case garbled.txt "adasize:prediction:miller_ota:ugf  typo\n"] miller_ota
} -returnCodes error -match glob -result {adasize: * lists adasize:prediction:miller_ota:ugf, which names no predicted figure*}

test datasheet-3.7 {a prediction row listed twice fails} -body {
    ::adasize::datasheet::listed [write_case twice.txt "adasize:prediction:miller_ota:cc  one\nadasize:prediction:miller_ota:cc  two\n"] miller_ota
} -returnCodes error -match glob -result {adasize: * lists adasize:prediction:miller_ota:cc twice}

proc summary_with {args} {
    set predicted [dict create tt_27 [figures_at 1.0]]
    set measured [dict create tt_27 [figures_at 1.0 {*}$args]]
    ::adasize::datasheet::summary [::adasize::datasheet::compare $predicted $measured]
}

test datasheet-3.4 {a miss on the list passes the check} -body {
    ::adasize::datasheet::check [summary_with ugf_hz 0.7] {unity_gain_freq listed} miller_ota
} -result {}

test datasheet-3.5 {a miss not on the list fails the check} -body {
    ::adasize::datasheet::check [summary_with ugf_hz 0.7 slew_rise_v_per_us 1.5] {unity_gain_freq listed} miller_ota
} -result {prediction misses not in signoff/pending: adasize:prediction:miller_ota:slew_rise (tt_27)}

test datasheet-3.6 {a listed miss that is now met fails the check} -body {
    ::adasize::datasheet::check [summary_with ugf_hz 0.81] {unity_gain_freq listed} miller_ota
} -result {listed prediction misses that are now met: adasize:prediction:miller_ota:unity_gain_freq}

# ============================================================================
# Sign-off report
# ============================================================================

# A report.json of signoff run signoff/miller_ota.toml, kept as a fixture
set fixture [file join $root tests fixtures miller_ota_report.json]

test datasheet-4.1 {the rows of a sign-off report are read with their corners} -body {
    set report [::adasize::datasheet::read_report $fixture]
    list [dict get $report verdict] \
         [dict get $report rows dc_gain value] [dict get $report rows dc_gain unit] \
         [dict get $report rows dc_gain where] [dict get $report rows dc_gain limit] \
         [dict get $report rows recovery_dip status] [dict exists $report rows corners]
} -result {PASS 78.89703 dB ss_125 {at least 70} {met (stretch)} 0}

test datasheet-4.2 {a missing report fails} -body {
    ::adasize::datasheet::read_report [file join $scratch report.json]
} -returnCodes error -match glob -result {adasize: sign-off report * is missing: run signoff first}

test datasheet-4.3 {a truncated report fails} -body {
    set text [read_case $fixture]
    ::adasize::datasheet::read_report [write_case truncated.json [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result {adasize: sign-off report * is not valid JSON: *}

test datasheet-4.4 {a report without its spec check fails} -body {
    ::adasize::datasheet::read_report [write_case nospec.json {{"version": "1", "verdict": "PASS", "checks": {"lvs": {}}}}]
} -returnCodes error -match glob -result {adasize: sign-off report * has no spec check}

test datasheet-4.5 {a spec row that cannot be read fails} -body {
    set text [read_case $fixture]
    set text [string map {{"78.89703 dB (at least 70) at ss_125;} {"about 79 dB at ss_125;}} $text]
    ::adasize::datasheet::read_report [write_case garbled.json $text]
} -returnCodes error -match glob -result {adasize: sign-off report *: cannot read row dc_gain from 'about 79 dB*}

test datasheet-4.6 {a row without a unit, as K has, reads with an empty unit} -body {
    ::adasize::datasheet::ReportFigure report.json k_loaded {109.3058 (at least 100) at ff_125; 9 values from 109.31 to 126.16}
} -result {value 109.3058 unit {} limit {at least 100} where ff_125}

test datasheet-4.7 {a row run at its own tuning current keeps the condition in where} -body {
    dict get [::adasize::datasheet::ReportFigure report.json supply_current_itune_max {13.52 uA (at most 15) at ff_m40 itune=550n; 9 values from 12.1 to 13.52}] where
} -result {ff_m40 itune=550n}

# ============================================================================
# Bench output and decks
# ============================================================================

test datasheet-5.1 {a bench output without its figure fails} -body {
    ::adasize::datasheet::bench_figures loop "dc_gain_db = 80.9\nugf_hz = 1.0e6\n"
} -returnCodes error -result {adasize: bench loop printed no phase_margin_deg}

test datasheet-5.2 {a garbled figure fails} -body {
    ::adasize::datasheet::bench_figures supply "idd_ua = 9.5uA\n"
} -returnCodes error -match glob -result {adasize: figure 'idd_ua' on output line 1 is not a number*}

test datasheet-5.3 {a bench deck gets the corner's models and the netlist} -body {
    set deck [::adasize::datasheet::schematic_deck \
        "title\n.lib \$PDK_ROOT/x.lib tt\n.include ../../netlists/miller_ota.spice\n.end" /some/where.spice ss_m40]
    list [regexp {parameters_res_high\.spice} $deck] [regexp -line {^\.temp -40$} $deck] \
         [regexp -line {^\.include /some/where\.spice$} $deck] [regexp {\.lib} $deck]
} -result {1 1 1 0}

test datasheet-5.4 {a deck without its .lib line fails} -body {
    ::adasize::datasheet::schematic_deck "title\n.include x.spice\n.end" /x.spice tt_27
} -returnCodes error -result {adasize: a bench deck needs one .lib and one .include line, not 0 and 1}

# Second calculation of the C_c measurement: 2 fF/um2 over the drawn sides
# grown by 0.15 um, (27.235 + 0.15)^2 * 2 fF = 1.49988 pF at tt
test datasheet-5.5 {the C_c run against the kit's area rule} -body {
    set deck [::adasize::datasheet::cap_deck miller_ota \
        {model sky130_fd_pr__cap_mim_m3_1 w 27.235 l 27.235} tt_27]
    set output [::adasize::ngspice::run $deck [file join $scratch cap]]
    close_to [::adasize::ngspice::figure $output cc_pf] 1.49988 0.01
} -result 1

# ============================================================================
# Predictions
# ============================================================================

set sizes [::adasize::sizing::miller_ota $spec]
set predicted [::adasize::sizing::predict $spec $sizes]

# The sized reference at tt_27: I_1 = 3 * 0.5 uA, I_2 = 15 * 0.5 uA,
# C_c = 2 fF (27.385 um)^2 = 1.49988 pF, so
#   slew  = 1.5 uA / 1.49988 pF           = 1.00008 V/us on both edges
#   idd   = 0.5 + 1.5 + 7.5               = 9.5 uA
#   UGF   = gm/ID 16.0246 * 0.75 uA / (2 pi 1.49988 pF) = 1.2753 MHz
test datasheet-6.1 {predictions at tt_27 against a hand calculation} -body {
    set tt [dict get $predicted tt_27]
    list [close_to [dict get $tt slew_rise_v_per_us] 1.00008 1e-4] \
         [close_to [dict get $tt slew_fall_v_per_us] 1.00008 1e-4] \
         [dict get $tt slew_fall_model] \
         [close_to [dict get $tt idd_ua] 9.5 1e-9] \
         [close_to [dict get $tt ugf_hz] 1.2753e6 1e-3] \
         [close_to [dict get $tt cc_pf] 1.49988 1e-4]
} -result {1 1 classic 1 1 1}

test datasheet-6.2 {every corner of the spec is predicted} -body {
    lsort [dict keys $predicted]
} -result [lsort [dict get $spec corners]]

# I_2 of 3 units is under the validity bound of (1 + 5/1.5) * 3 units
test datasheet-6.3 {a sink under the validity bound is predicted by the triode model} -body {
    set low $sizes
    dict set low design inputs i2 1.5e-6
    dict set low design inputs sink_units 3
    set tt [dict get [::adasize::sizing::predict $spec $low] tt_27]
    list [dict get $tt slew_fall_model] \
         [expr {[dict get $tt slew_fall_v_per_us] < 1.5 / (5 + 1.49988)}]
} -result {triode 1}

test datasheet-6.4 {sizes without design inputs fail} -body {
    set bare $sizes
    dict unset bare design inputs
    ::adasize::sizing::predict $spec $bare
} -returnCodes error -result {adasize: the sizes of miller_ota hold no design inputs to predict from}

# ============================================================================
# Document
# ============================================================================

test datasheet-7.1 {a miss is marked and carries its pending reason} -body {
    set report [::adasize::datasheet::read_report $fixture]
    set corners [dict get $spec corners]
    set measured {}
    foreach corner $corners {
        dict set measured $corner [dict get $predicted $corner]
    }
    dict set measured tt_27 ugf_hz [expr {[dict get $predicted tt_27 ugf_hz] / 1.5}]
    set comparison [::adasize::datasheet::compare $predicted $measured]
    set text [::adasize::datasheet::render sizes $sizes predictions $predicted \
        comparison $comparison summary [::adasize::datasheet::summary $comparison] \
        report $report listed {unity_gain_freq {UGF predicted high}} \
        spec_source specs/miller_ota.tcl sizes_path build/size/miller_ota.dict \
        run_folder build/datasheet/miller_ota \
        report_path build/signoff/miller_ota/report.json]
    list [regexp {\+50\.0\s+- miss} $text] \
         [regexp {adasize:prediction:miller_ota:unity_gain_freq\s+- tt_27\s+- UGF predicted high} $text] \
         [regexp -line {^3\. After extraction$} $text]
} -result {1 1 1}

file delete -force -- $scratch
cleanupTests
