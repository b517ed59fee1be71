# ============================================================================
# benchkit.tcl         shared helpers of the bench tests
# ============================================================================

namespace eval ::benchkit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs ""
    variable results [dict create]

    if {[file join $root lib] ni $::auto_path} {
        lappend ::auto_path [file join $root lib]
    }
}

package require adasize

# ============================================================================
# Files
# ============================================================================

proc ::benchkit::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::benchkit::writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ============================================================================
# Run folder
# ============================================================================

# Every test file calls this first. all.tcl sources the files into one
# interpreter, and the results of the file before would otherwise be read.
proc ::benchkit::start {folder} {
    variable runs
    variable results
    set runs $folder
    set results [dict create]
    file delete -force $runs
    file mkdir $runs
}

# Run folders are kept when a test of the file failed.
proc ::benchkit::finish {} {
    variable runs
    if {$::tcltest::numTests(Failed) == 0} {
        file delete -force $runs
    }
}

# ============================================================================
# Decks
# ============================================================================

# miller_ota bench as adasize writes it from the template and the spec,
# generated once for each run folder
proc ::benchkit::benchDeck {name} {
    variable root
    variable runs
    set out [file join $runs generated]
    if {![file isdirectory [file join $out benches miller_ota]]} {
        ::adasize::flow::benches [file join $root specs miller_ota.tcl] $out
    }
    return [readFile [file join $out benches miller_ota $name.sp]]
}

# The bench with its one .lib line replaced by the text MODELS and its one
# .include line by the text CELL. An empty text drops the line.
proc ::benchkit::swapDeck {bench models cell} {
    set deck {}
    set libs 0
    set includes 0
    foreach line [split $bench \n] {
        if {[regexp {^\.lib\s} $line]} {
            if {$models ne ""} {
                lappend deck $models
            }
            incr libs
        } elseif {[regexp {^\.include\s} $line]} {
            if {$cell ne ""} {
                lappend deck $cell
            }
            incr includes
        } else {
            lappend deck $line
        }
    }
    if {$libs != 1 || $includes != 1} {
        return -code error "adasize: bench needs one .lib and one .include line, found $libs and $includes"
    }
    return [join $deck \n]
}

proc ::benchkit::includes {files} {
    set lines {}
    foreach file $files {
        lappend lines ".include $file"
    }
    return [join $lines \n]
}

# Corner models with their passives and temperature, as the flow runs them
proc ::benchkit::cornerDeck {bench corner files} {
    swapDeck $bench [::adasize::ngspice::corner_models $corner] [includes $files]
}

# One section of the kit's model library, with its includes made absolute.
# The section is inlined because ngspice takes about 6 s to read
# sky130.lib.spice through .lib and under 1 s for the section alone.
proc ::benchkit::kitSection {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "adasize: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {}
    set inside 0
    foreach line [split [readFile [file join $folder sky130.lib.spice]] \n] {
        if {[regexp -nocase "^\\.lib\\s+$name\\s*\$" $line]} {
            set inside 1
        } elseif {[regexp -nocase "^\\.endl\\s+$name\\s*\$" $line]} {
            return $lines
        } elseif {$inside && [regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend lines ".include [file join $folder $path]"
        } elseif {$inside && [regexp {^\.param\s} $line]} {
            lappend lines $line
        }
    }
    return -code error "adasize: no section $name in the kit's model library"
}

# Mismatch samples need the seed as a deck option. A seed set through
# rndseed in .spiceinit does not repeat from run to run.
proc ::benchkit::kitDeck {bench section files {seed ""}} {
    set models [kitSection $section]
    if {$seed ne ""} {
        lappend models ".option seed=$seed"
    }
    swapDeck $bench [join $models \n] [includes $files]
}

# Copy of a bench without its print line of FIGURE
proc ::benchkit::withoutPrint {bench figure} {
    set count [regsub -all -line "^print $figure\\s*\$\\n" $bench {} deck]
    if {$count != 1} {
        return -code error "adasize: bench has $count print lines of $figure"
    }
    return $deck
}

# Subcircuit in place of miller_ota, its bias input loaded by 1 MOhm
proc ::benchkit::standInCell {lines} {
    join [list \
        ".subckt miller_ota vinp vinn vout ibias vdd vss" \
        "rbias  ibias vss 1meg" \
        {*}$lines \
        ".ends miller_ota"] \n
}

# The bench with the stand-in CELL where the netlist include was and no
# model library
proc ::benchkit::standInDeck {bench cell} {
    set deck [swapDeck $bench {} $cell]
    if {![regexp -line {^\.control\s*$} $bench] || ![regexp -line {^\.endc\s*$} $bench]} {
        return -code error "adasize: bench has no .control block"
    }
    return $deck
}

# Operating-point QUANTITY of every unit of a device in instance PATH,
# summed, as an ngspice expression
proc ::benchkit::unitSum {netlist device model quantity {path xdut}} {
    set terms {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^(X${device}_\\S+)\\s" $line -> name]} {
            lappend terms "@m.$path.[string tolower $name].m$model\[$quantity\]"
        }
    }
    if {$terms eq {}} {
        return -code error "adasize: no unit of $device in the netlist"
    }
    return "([join $terms { + }])"
}

# ============================================================================
# Runs through the project's runner
# ============================================================================

# A failed batch is kept as its message for every job, so each test that
# reads one of them fails with it.
proc ::benchkit::runBatch {jobs {workers 2}} {
    variable runs
    variable results
    set list {}
    dict for {name deck} $jobs {
        lappend list [list $name $deck [file join $runs $name]]
    }
    if {[catch {::adasize::ngspice::run_many $list $workers} outputs]} {
        foreach name [dict keys $jobs] {
            dict set results $name [dict create failure $outputs]
        }
        return
    }
    dict for {name text} $outputs {
        dict set results $name [dict create output $text]
    }
}

# One job outside a batch, so that its failure stops no other job
proc ::benchkit::runAlone {name deck} {
    variable runs
    variable results
    if {[catch {::adasize::ngspice::run $deck [file join $runs $name]} output]} {
        dict set results $name [dict create failure $output]
    } else {
        dict set results $name [dict create output $output]
    }
}

# ============================================================================
# Stand-in runs
# ============================================================================

# The project's runner fails a run on any line that starts with "error", so
# stand-in runs go through their own ngspice call to keep the remarks that
# the benches print in lower case.
proc ::benchkit::execute {name deck} {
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

# A generated miller_ota bench on a stand-in cell
proc ::benchkit::measure {bench name cell} {
    measureDeck $name [standInDeck [benchDeck $bench] $cell]
}

# A stand-in run of DECK. A failed run is kept as its message. Only
# capitalised error lines fail the run, because those are the ones ngspice
# writes ("error: ..." and "note: ..." are the bench's own).
proc ::benchkit::measureDeck {name deck} {
    variable results
    if {[catch {
        set log [execute $name $deck]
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
    dict set results $name $result
}

# ============================================================================
# Results
# ============================================================================

proc ::benchkit::result {name} {
    variable results
    if {![dict exists $results $name]} {
        return -code error "adasize: no run $name"
    }
    set result [dict get $results $name]
    if {[dict exists $result failure]} {
        return -code error [dict get $result failure]
    }
    return $result
}

proc ::benchkit::output {name} {
    dict get [result $name] output
}

proc ::benchkit::figures {name} {
    set result [result $name]
    if {[dict exists $result figures]} {
        return [dict get $result figures]
    }
    ::adasize::ngspice::figures [dict get $result output]
}

# A missing figure of a stand-in run names the run. One of a runner job
# keeps the message of the project's reader.
proc ::benchkit::figure {name key} {
    set result [result $name]
    if {![dict exists $result figures]} {
        return [::adasize::ngspice::figure [dict get $result output] $key]
    }
    set figures [dict get $result figures]
    if {![dict exists $figures $key]} {
        return -code error "adasize: run $name printed no $key"
    }
    return [dict get $figures $key]
}

# Error and note lines of a stand-in run
proc ::benchkit::remarks {name} {
    dict get [result $name] remarks
}

# ============================================================================
# Numbers
# ============================================================================

proc ::benchkit::spiceNumber {number} {
    format %.6g $number
}

proc ::benchkit::within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

proc ::benchkit::near {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

proc ::benchkit::sampleSigma {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
