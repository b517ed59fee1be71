# ============================================================================
# ngspice.tcl          batch ngspice runs, figures and corner models
# ============================================================================

namespace eval ::adasize::ngspice {
    namespace export run run_many figures figure models temperature corners

    variable corners {tt_27 tt_m40 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125}

    # Kit spinit settings and one thread
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    # Output that marks a failed run even when ngspice exits with status 0
    variable error_starts {^\s*(\*+\s*)?(error|fatal)}
    variable error_phrases {
        "could not find a valid modelname"
        "no such vector"
        "is not available or has zero length"
        "simulation interrupted"
        "simulation(s) aborted"
        "no simulations run"
        "unknown subckt"
        "instance line, ignored"
        "timestep too small"
        "singular matrix"
        "iterations without convergence"
        "gmin stepping failed"
        "source stepping failed"
    }

    variable jobs
    variable finished 0
}

# ============================================================================
# Corners
# ============================================================================

proc ::adasize::ngspice::corners {} {
    variable corners
    return $corners
}

proc ::adasize::ngspice::corner_parts {corner} {
    variable corners
    if {$corner ni $corners} {
        return -code error "adasize: unknown corner '$corner' (known: $corners)"
    }
    lassign [split $corner _] process temperature
    return [list $process [string map {m -} $temperature]]
}

proc ::adasize::ngspice::temperature {corner} {
    return [lindex [corner_parts $corner] 1]
}

proc ::adasize::ngspice::models {corner} {
    set process [lindex [corner_parts $corner] 0]

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "adasize: PDK_ROOT is not set, so the sky130A models cannot be found"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} {
        return -code error "adasize: model library $lib not found (PDK_ROOT = $::env(PDK_ROOT))"
    }
    return ".lib $lib $process"
}

# Slow devices go with high passives and fast ones with low, as in the
# specification's corners.
namespace eval ::adasize::ngspice {
    variable passives {tt {nom typical} ss {high high} ff {low low}}
}

# Model lines of one corner with its passives: the kit's own .lib section
# of the process, with its nominal resistor and capacitor files swapped for
# the corner's. The kit has no section that pairs ss or ff devices with
# high or low passives. The corner's temperature closes the lines.
proc ::adasize::ngspice::corner_models {corner} {
    variable passives
    lassign [corner_parts $corner] process temperature

    set line [models $corner]
    set lib [lindex $line 1]
    if {[catch {open $lib r} channel]} {
        return -code error "adasize: cannot read the model library $lib: $channel"
    }
    set text [read $channel]
    close $channel
    set pattern [format {^\.lib %s$\n(.*?)^\.endl %s$} $process $process]
    if {![regexp -lineanchor -- $pattern $text -> body]} {
        return -code error "adasize: the model library $lib has no section $process"
    }

    lassign [dict get $passives $process] params rescap
    set swaps [list \
        parameters_res_nom.spice         parameters_res_${params}.spice \
        parameters_cap_nom.spice         parameters_cap_${params}.spice \
        res_typical__cap_typical.spice   res_${rescap}__cap_${rescap}.spice \
        res_typical__cap_typical__lin.spice res_${rescap}__cap_${rescap}__lin.spice]
    set folder [file dirname $lib]
    set lines {}
    set swapped 0
    foreach row [split $body \n] {
        if {[regexp {^\.include\s+(\S+)$} $row -> path]} {
            set name [file tail $path]
            if {[dict exists $swaps $name]} {
                set path [file join [file dirname $path] [dict get $swaps $name]]
                incr swapped
            }
            set path [file join $folder $path]
            if {![file isfile $path]} {
                return -code error "adasize: model file $path of corner $corner is missing"
            }
            lappend lines ".include $path"
        } elseif {[regexp {^\.param\s} $row]} {
            lappend lines $row
        }
    }
    if {$swapped != 4} {
        return -code error "adasize: section $process of $lib has $swapped of the 4 passive files expected"
    }
    lappend lines ".temp $temperature"
    return [join $lines \n]
}

# ============================================================================
# Figures
# ============================================================================

proc ::adasize::ngspice::figures {text} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value
                || abs($value) > 1.7976931348623157e308} {
            return -code error "adasize: figure '$name' on output line $number is not a number: '$value'"
        }
        if {[dict exists $result $name]} {
            return -code error "adasize: figure '$name' is printed twice (output line $number)"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc ::adasize::ngspice::figure {text name} {
    set values [figures $text]
    if {![dict exists $values $name]} {
        return -code error "adasize: figure '$name' missing from the ngspice output"
    }
    return [dict get $values $name]
}

# ============================================================================
# Runs
# ============================================================================

proc ::adasize::ngspice::run {deck rundir} {
    set rundir [file normalize $rundir]
    if {[catch {Execute [list [list run $deck $rundir]] 1} outcome]} {
        regsub {^adasize: } $outcome {} outcome
        return -code error "adasize: ngspice run in $rundir failed: $outcome"
    }
    set job [dict get [lindex $outcome 0] run]
    if {[dict get $job state] ne "done"} {
        return -code error "adasize: ngspice run in $rundir failed: [dict get $job problem]"
    }
    return [dict get $job stdout]
}

proc ::adasize::ngspice::cores {} {
    variable cores
    if {![info exists cores]} {
        # nproc answers OMP_NUM_THREADS where it is set, and CI sets it to 1
        # for every ngspice run, so nproc is asked without it. The CPU
        # affinity (taskset) still counts.
        if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
                || ![string is integer -strict $count] || $count < 1} {
            return -code error "adasize: cannot read the core count from nproc: $count"
        }
        set cores $count
    }
    return $cores
}

proc ::adasize::ngspice::run_many {joblist {workers ""}} {
    if {[catch {Execute $joblist $workers} outcome options]} {
        if {[dict get $options -errorcode] ne "ADASIZE NGSPICE MISSING"} {
            return -code error $outcome
        }
        set folders {}
        foreach job $joblist {
            lappend folders [file normalize [lindex $job 2]]
        }
        return -code error "$outcome (run folders: [join $folders {, }])"
    }
    lassign $outcome states queue

    set failures {}
    set results [dict create]
    dict for {name job} $states {
        switch -- [dict get $job state] {
            done {
                dict set results $name [dict get $job stdout]
            }
            failed {
                lappend failures "$name ([dict get $job rundir]: [dict get $job problem])"
            }
        }
    }
    if {$failures ne {}} {
        set message "adasize: ngspice failed in [llength $failures] of [dict size $states] jobs: [join $failures {; }]"
        if {$queue ne {}} {
            append message ". Not started: [join $queue {, }]"
        }
        return -code error $message
    }
    return $results
}

# Every job of a sweep is run and its state returned, whether it passed or
# failed, so that a failed point is reported and never dropped.
proc ::adasize::ngspice::run_all {joblist {workers ""}} {
    return [lindex [Execute $joblist $workers 1] 0]
}

# Jobs are started while fewer than workers run and, unless keep is set,
# none has failed. The result holds each job's state and the names never
# started.
proc ::adasize::ngspice::Execute {joblist workers {keep 0}} {
    variable jobs
    variable finished

    set program [auto_execok ngspice]
    if {$program eq ""} {
        return -code error -errorcode {ADASIZE NGSPICE MISSING} "adasize: ngspice not found on PATH"
    }

    set limit [cores]
    if {$workers eq ""} {
        set workers $limit
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        return -code error "adasize: workers must be a positive integer, not '$workers'"
    }
    set workers [expr {min($workers, $limit)}]

    # Job list
    set names {}
    set folders {}
    set jobs [dict create]
    foreach job $joblist {
        if {[llength $job] != 3} {
            return -code error "adasize: an ngspice job must be {name deck rundir}, not '$job'"
        }
        lassign $job name deck rundir
        set rundir [file normalize $rundir]
        if {$name in $names} {
            return -code error "adasize: ngspice job '$name' is listed twice"
        }
        if {$rundir in $folders} {
            return -code error "adasize: run folder $rundir is given to two ngspice jobs"
        }
        lappend names $name
        lappend folders $rundir
        dict set jobs $name [dict create deck $deck rundir $rundir \
            state waiting stdout "" problem ""]
    }

    # Start and wait by count
    set finished 0
    set started 0
    set queue $names
    while 1 {
        while {$started - $finished < $workers && $queue ne {} && ($keep || ![Failed])} {
            set queue [lassign $queue name]
            incr started
            if {![Start $program $name]} {
                incr finished
            }
        }
        if {$finished == $started && ($queue eq {} || (!$keep && [Failed]))} {
            break
        }
        vwait [namespace current]::finished
    }

    set states $jobs
    set jobs [dict create]
    return [list $states $queue]
}

proc ::adasize::ngspice::Failed {} {
    variable jobs
    dict for {name job} $jobs {
        if {[dict get $job state] eq "failed"} {
            return 1
        }
    }
    return 0
}

# The working folder is changed only while the pipe is opened, because
# ngspice reads .spiceinit from the folder it starts in.
proc ::adasize::ngspice::Start {program name} {
    variable jobs
    variable spiceinit

    set rundir [dict get $jobs $name rundir]
    set here [pwd]
    set had [info exists ::env(OMP_NUM_THREADS)]
    if {$had} {
        set saved $::env(OMP_NUM_THREADS)
    }
    set failed [catch {
        # An existing folder is cleared only when it holds an earlier run
        set old [lsearch -all -inline -not -regexp \
            [glob -nocomplain -tails -directory $rundir * .*] {^\.\.?$}]
        if {$old ne {} && ![file isfile [file join $rundir deck.sp]]} {
            error "$rundir holds files but no deck.sp, so it is not cleared"
        }
        file delete -force -- $rundir
        file mkdir $rundir
        Write [file join $rundir deck.sp] [dict get $jobs $name deck]
        Write [file join $rundir .spiceinit] $spiceinit

        set ::env(OMP_NUM_THREADS) 1
        cd $rundir
        set channel [open |[list {*}$program -b deck.sp \
            < /dev/null 2> [file join $rundir stderr.txt]] r]
    } message]
    cd $here
    if {$had} {
        set ::env(OMP_NUM_THREADS) $saved
    } else {
        unset -nocomplain ::env(OMP_NUM_THREADS)
    }

    if {$failed} {
        dict set jobs $name state failed
        dict set jobs $name problem "cannot start ngspice: $message"
        return 0
    }
    dict set jobs $name state running
    chan configure $channel -blocking 0 -translation auto
    chan event $channel readable [list [namespace current]::Collect $name $channel]
    return 1
}

proc ::adasize::ngspice::Write {path text} {
    set channel [open $path w]
    chan configure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# An error inside the handler would leave the wait short of its count, so
# every error ends the job as failed.
proc ::adasize::ngspice::Collect {name channel} {
    variable jobs
    variable finished

    if {[catch {Take $name $channel} message]} {
        catch {close $channel}
        dict set jobs $name state failed
        dict set jobs $name problem $message
        incr finished
    }
}

proc ::adasize::ngspice::Take {name channel} {
    variable jobs
    variable finished

    set text [read $channel]
    dict set jobs $name stdout "[dict get $jobs $name stdout]$text"
    if {![eof $channel]} {
        return
    }

    # Blocking close waits for the child and reports its exit status
    chan event $channel readable {}
    chan configure $channel -blocking 1
    set problem ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set problem "exit status [lindex $code 2]" }
            CHILDKILLED { set problem "killed by [lindex $code 2]" }
            default     { set problem $message }
        }
    }

    set rundir [dict get $jobs $name rundir]
    set stderr ""
    set file [open [file join $rundir stderr.txt] r]
    set stderr [read $file]
    close $file

    set lines [Problems "[dict get $jobs $name stdout]\n$stderr"]
    if {$lines ne {}} {
        if {$problem ne ""} {
            append problem ", "
        }
        append problem "output: [join $lines { | }]"
    }

    if {$problem eq ""} {
        dict set jobs $name state done
    } else {
        dict set jobs $name state failed
        dict set jobs $name problem $problem
    }
    incr finished
}

# The first three offending lines are kept for the message.
proc ::adasize::ngspice::Problems {text} {
    variable error_starts
    variable error_phrases

    set found {}
    foreach line [split $text \n] {
        set bad [regexp -nocase -- $error_starts $line]
        set lower [string tolower $line]
        foreach phrase $error_phrases {
            if {[string first $phrase $lower] >= 0} {
                set bad 1
            }
        }
        if {$bad} {
            lappend found [string trim $line]
        }
        if {[llength $found] == 3} {
            break
        }
    }
    return $found
}
