#!/usr/bin/env tclsh
# ============================================================================
# step_plot.tcl        1 V step of the extracted cmult_ota, plotted
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require adasize

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh doc/settling/step_plot.tcl CORNER ITUNE OUT.svg ?NETLIST?"
    exit 2
}
lassign $argv corner itune output netlist

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The deck of benches/cmult_ota/step.sp at CORNER and ITUNE on the extracted
# cell. The bench names node G as in the schematic (xdut.xmul.g), which the
# flat netlist holds as xdut.xmul_g, so the names are rewritten as signoff
# does.
proc stepDeck {bench corner itune netlist} {
    set deck [::adasize::datasheet::schematic_deck $bench $netlist $corner]
    set tunes [regsub -all -line {^\.param\s+itune\s*=.*$} $deck ".param itune=$itune" deck]
    set ends [regsub -all -line {^\.endc\s*$} $deck "set wr_singlescale\nwrdata step.dat v(vout) v(xdut.xmul_g)\n.endc" deck]
    if {$tunes != 1 || $ends != 1} {
        return -code error "the step bench needs one line of .param itune and one of .endc"
    }
    regsub -all -nocase {\mxdut\.xmul\.(\w+)} $deck {xdut.xmul_\1} deck
    return $deck
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Rows of time, vout and G. Every line must hold three numbers and the rows
# must reach the 50 us of the plot.
proc checkData {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        return -code error "ngspice wrote no waveforms to $path"
    }
    set rows 0
    set last 0.0
    foreach line [split [::adasize::util::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            return -code error "$path: line [expr {$rows + 1}] does not hold time, vout and G: $line"
        }
        foreach field $fields {
            if {![::adasize::util::is_finite $field]} {
                return -code error "$path: line [expr {$rows + 1}] holds a value that is not a number: $line"
            }
        }
        set last [lindex $fields 0]
        incr rows
    }
    if {$rows == 0} {
        return -code error "$path holds no waveform"
    }
    if {$last < 49.9e-6} {
        return -code error "$path ends at [format %.3g [expr {$last * 1e6}]] us, short of the 50 us of the plot"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Run and plot
# ----------------------------------------------------------------------------

if {[catch {
    set value [::adasize::util::number $itune]
    if {$value <= 0} {
        error "the tuning current must be positive, not $itune"
    }
    set itune [::adasize::util::format_number $value]

    if {$netlist eq ""} {
        set netlist [file join $root build signoff cmult_ota netlists cmult_ota.spice]
        if {![file isfile $netlist]} {
            error "the extracted netlist $netlist is missing: run signoff run signoff/cmult_ota.toml first, or give a netlist as the fourth argument"
        }
    }
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        error "the netlist $netlist is missing"
    }
    set text [::adasize::util::read_text $netlist]
    if {![regexp -line -nocase {^\.subckt\s+cmult_ota\s} $text]} {
        error "$netlist holds no subcircuit cmult_ota"
    }
    if {![regexp -nocase {\mxmul_g\M} $text]} {
        error "$netlist has no net xmul_g, so it is not the flat extraction of cmult_ota"
    }

    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot not found on PATH"
    }

    # simulation
    set bench [::adasize::util::read_text [file join $root benches cmult_ota step.sp]]
    set folder [file join $root build run settling_plot $corner]
    set log [::adasize::ngspice::run [stepDeck $bench $corner $itune $netlist] $folder]
    set settle [::adasize::ngspice::figure $log settle_us]
    set rise [::adasize::ngspice::figure $log settle_rise_us]
    set fall [::adasize::ngspice::figure $log settle_fall_us]
    set data [file join $folder step.dat]
    checkData $data

    # plot
    set output [file normalize $output]
    file mkdir [file dirname $output]
    set temporary [file join $folder step.svg]
    file delete -force $temporary
    exec {*}$gnuplot \
        -e "data='$data'; output='$temporary'; corner='$corner'; itune='$itune'" \
        -e "rise=$rise; fall=$fall" \
        [file join $here step.gp] 2>@1
    set lines [split [::adasize::util::read_text $temporary] \n]
    if {![string match {<\?xml*} [lindex $lines 0]]} {
        error "gnuplot wrote no SVG to $temporary"
    }
    set note "Generated by doc/settling/step_plot.tcl at $corner with itune = $itune\
        from [file tail $netlist] and benches/cmult_ota/step.sp. Do not edit."
    set lines [linsert $lines 1 "<!-- $note -->"]
    ::adasize::util::write_atomic $output [join $lines \n]

    puts [format "%s: settle_us %.3f (rising %.3f, falling %.3f), %s" $corner $settle $rise $fall $output]
} message]} {
    regsub {^adasize: } $message {} message
    puts stderr "step_plot: $message"
    exit 1
}
