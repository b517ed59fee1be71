# ============================================================================
# tables.test          device tables, lookups and ngspice runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    adasize-tables-[pid]]
file delete -force -- $scratch
file mkdir $scratch

set table_folder [::adasize::tables::folder]

proc table_copy {device corner folder {edit ""}} {
    global table_folder
    file mkdir $folder
    set channel [open [file join $table_folder ${device}_$corner.tsv] r]
    set lines [split [read $channel] \n]
    close $channel
    if {$edit ne ""} {
        set lines [apply $edit $lines]
    }
    set channel [open [file join $folder ${device}_$corner.tsv] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc table_close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The column of a quantity in a table row
proc table_column {quantity} {
    lsearch -exact {l_um vgs id_w gm_id gm_gds vdsat cgg_w} $quantity
}

# ============================================================================
# Committed tables
# ============================================================================

test tables-1.1 {every device and corner has a table with seven lengths} -body {
    set counts {}
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner [::adasize::ngspice::corners] {
            lappend counts [llength [::adasize::tables::lengths $device $corner]]
        }
    }
    lsort -unique $counts
} -result 7

test tables-1.2 {gm/ID falls strictly along every length} -body {
    set rises 0
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner [::adasize::ngspice::corners] {
            foreach length [::adasize::tables::lengths $device $corner] {
                set previous Inf
                foreach row [::adasize::tables::rows $device $corner $length] {
                    if {[lindex $row 3] >= $previous} {
                        incr rises
                    }
                    set previous [lindex $row 3]
                }
            }
        }
    }
    set rises
} -result 0

# ============================================================================
# Lookup
# ============================================================================

test tables-2.1 {lookup between two rows is their linear interpolation} -body {
    set rows [::adasize::tables::rows nfet_01v8 tt_27 1]
    set upper [lindex $rows 40]
    set lower [lindex $rows 41]
    set gmid [expr {0.3 * [lindex $upper 3] + 0.7 * [lindex $lower 3]}]
    set fraction [expr {([lindex $upper 3] - $gmid) / ([lindex $upper 3] - [lindex $lower 3])}]
    set misses {}
    foreach quantity {id_w gm_gds vgs vdsat cgg_w} {
        set index [table_column $quantity]
        set hand [expr {[lindex $upper $index] + $fraction * ([lindex $lower $index] - [lindex $upper $index])}]
        set value [::adasize::tables::lookup nfet_01v8 tt_27 1 $gmid $quantity]
        if {![table_close_to $value $hand 1e-12]} {
            lappend misses "$quantity $value $hand"
        }
    }
    set misses
} -result {}

test tables-2.2 {lookup of a pfet between two rows is their linear interpolation} -body {
    set rows [::adasize::tables::rows pfet_01v8 ss_m40 2]
    set upper [lindex $rows 10]
    set lower [lindex $rows 11]
    set gmid [expr {0.8 * [lindex $upper 3] + 0.2 * [lindex $lower 3]}]
    set fraction [expr {([lindex $upper 3] - $gmid) / ([lindex $upper 3] - [lindex $lower 3])}]
    set hand [expr {[lindex $upper 2] + $fraction * ([lindex $lower 2] - [lindex $upper 2])}]
    table_close_to [::adasize::tables::lookup pfet_01v8 ss_m40 2 $gmid id_w] $hand 1e-12
} -result 1

test tables-2.3 {lookup exactly at the top of the range gives the first row} -body {
    lassign [::adasize::tables::range nfet_01v8 tt_27 1] low high
    expr {[::adasize::tables::lookup nfet_01v8 tt_27 1 $high vgs]
          == [lindex [::adasize::tables::rows nfet_01v8 tt_27 1] 0 1]}
} -result 1

test tables-2.4 {lookup exactly at the bottom of the range gives the last row} -body {
    lassign [::adasize::tables::range nfet_01v8 tt_27 1] low high
    expr {[::adasize::tables::lookup nfet_01v8 tt_27 1 $low vgs]
          == [lindex [::adasize::tables::rows nfet_01v8 tt_27 1] end 1]}
} -result 1

test tables-2.5 {lookup just above the range fails and names the range} -body {
    lassign [::adasize::tables::range nfet_01v8 tt_27 1] low high
    ::adasize::tables::lookup nfet_01v8 tt_27 1 [expr {$high + 1e-6}] id_w
} -returnCodes error -match glob -result {adasize: gm/ID * is outside the nfet_01v8 tt_27 table at L = 1 um (* to * /V)}

test tables-2.6 {lookup just below the range fails} -body {
    lassign [::adasize::tables::range pfet_01v8 tt_27 1] low high
    ::adasize::tables::lookup pfet_01v8 tt_27 1 [expr {$low - 1e-6}] id_w
} -returnCodes error -match glob -result {adasize: gm/ID * is outside the pfet_01v8 tt_27 table*}

test tables-2.7 {a length that the table does not hold fails} -body {
    ::adasize::tables::lookup nfet_01v8 tt_27 1.5 15 id_w
} -returnCodes error -match glob -result {adasize: nfet_01v8 tt_27 has no L = 1.5 um*}

test tables-2.8 {an unknown quantity fails} -body {
    ::adasize::tables::lookup nfet_01v8 tt_27 1 15 gm_id
} -returnCodes error -match glob -result {adasize: unknown table quantity 'gm_id'*}

test tables-2.9 {an unknown corner fails} -body {
    ::adasize::tables::lookup nfet_01v8 nokit_27 1 15 id_w
} -returnCodes error -match glob -result {adasize: unknown corner 'nokit_27'*}

test tables-2.10 {an unknown device fails} -body {
    ::adasize::tables::range nokit tt_27 1
} -returnCodes error -match glob -result {adasize: unknown device 'nokit'*}

test tables-2.11 {a gm/ID that is not a number fails} -body {
    ::adasize::tables::lookup nfet_01v8 tt_27 1 15x id_w
} -returnCodes error -result {adasize: gm/ID '15x' is not a number}

test tables-2.12 {range gives the least gm/ID first} -body {
    lassign [::adasize::tables::range nfet_01v8 tt_27 2] low high
    expr {$low < $high}
} -result 1

# ============================================================================
# Table files
# ============================================================================

test tables-3.1 {a missing table file fails and names it} -body {
    file mkdir [file join $scratch empty]
    ::adasize::tables::load nfet_01v8 tt_27 [file join $scratch empty]
} -returnCodes error -match glob -result {adasize: table */empty/nfet_01v8_tt_27.tsv not found*}

test tables-3.2 {a non-number in a table fails and names the file and line} -body {
    table_copy nfet_01v8 tt_27 [file join $scratch garbled] {{lines} {
        lset lines 20 [string map {e- x-} [lindex $lines 20]]
        return $lines
    }}
    ::adasize::tables::load nfet_01v8 tt_27 [file join $scratch garbled]
} -returnCodes error -match glob -result {adasize: */garbled/nfet_01v8_tt_27.tsv line 21: '*x-*' in column id_w is not a number}

test tables-3.3 {a row with a missing column fails} -body {
    table_copy pfet_01v8 tt_27 [file join $scratch short] {{lines} {
        lset lines 30 [join [lrange [split [lindex $lines 30] \t] 0 5] \t]
        return $lines
    }}
    ::adasize::tables::load pfet_01v8 tt_27 [file join $scratch short]
} -returnCodes error -match glob -result {adasize: */short/pfet_01v8_tt_27.tsv line 31: 6 columns, expected 7}

test tables-3.4 {a wrong column line fails} -body {
    table_copy nfet_01v8 ff_125 [file join $scratch header] {{lines} {
        lset lines 3 [string map {gm_id gmid} [lindex $lines 3]]
        return $lines
    }}
    ::adasize::tables::load nfet_01v8 ff_125 [file join $scratch header]
} -returnCodes error -match glob -result {adasize: */header/nfet_01v8_ff_125.tsv line 4: expected the column line*}

test tables-3.5 {a row whose gm/ID does not fall fails} -body {
    table_copy nfet_01v8 ss_m40 [file join $scratch order] {{lines} {
        set first [lindex $lines 10]
        lset lines 10 [lindex $lines 11]
        lset lines 11 $first
        return $lines
    }}
    ::adasize::tables::load nfet_01v8 ss_m40 [file join $scratch order]
} -returnCodes error -match glob -result {adasize: */order/nfet_01v8_ss_m40.tsv line 12: gm_id does not fall at L = 0.15}

test tables-3.6 {the trimmed run ends at the last point and stops at a rise} -body {
    ::adasize::tables::falling {5 8 10 9 6 7 4 3}
} -result {5 7}

test tables-3.7 {an equal pair ends the trimmed run} -body {
    ::adasize::tables::falling {9 7 7 6 2}
} -result {2 4}

test tables-3.8 {a curve that falls throughout is kept whole} -body {
    ::adasize::tables::falling {30 20 10}
} -result {0 2}

# ============================================================================
# ngspice runs and figures
# ============================================================================

test tables-4.1 {a figure line parses, with e-notation} -body {
    ::adasize::ngspice::figures "Circuit: * check\ngain_db = 7.125e+01\n  ugf_hz   =  1.5E5  \nNo. of Data Rows : 1"
} -result {gain_db 71.25 ugf_hz 150000.0}

test tables-4.2 {a missing figure fails} -body {
    ::adasize::ngspice::figure "gain_db = 71.25\n" ugf_hz
} -returnCodes error -result {adasize: figure 'ugf_hz' missing from the ngspice output}

test tables-4.3 {a garbled figure value fails} -body {
    ::adasize::ngspice::figures "gain_db = 7.1.25\n"
} -returnCodes error -match glob -result {adasize: figure 'gain_db' on output line 1 is not a number*}

test tables-4.4 {a figure of nan fails} -body {
    ::adasize::ngspice::figures "ugf_hz = nan\n"
} -returnCodes error -match glob -result {adasize: figure 'ugf_hz' * is not a number*}

test tables-4.5 {a failing deck fails run_many and is named} -body {
    set good "* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
    set broken "* broken deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.nosuchcard 1\n.end\n"
    ::adasize::ngspice::run_many [list \
        [list divider $good [file join $scratch run divider]] \
        [list broken $broken [file join $scratch run broken]]] 1
} -returnCodes error -match glob -result {adasize: ngspice failed in 1 of 2 jobs: broken (*/run/broken: *)}

test tables-4.6 {a good deck gives its figure} -body {
    set good "* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
    ::adasize::ngspice::figure [::adasize::ngspice::run $good [file join $scratch run good]] current
} -result 0.001

test tables-4.7 {a missing ngspice fails and names the run folder} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    array unset ::auto_execs
} -body {
    ::adasize::ngspice::run "* nothing\n.end\n" [file join $scratch run missing]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {adasize: ngspice run in */run/missing failed: ngspice not found on PATH}

test tables-4.8 {zero workers fail} -body {
    ::adasize::ngspice::run_many {} 0
} -returnCodes error -result {adasize: workers must be a positive integer, not '0'}

test tables-4.9 {generate writes nothing when the runs cannot start} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    array unset ::auto_execs
} -body {
    set outdir [file join $scratch generated]
    set failed [catch {::adasize::tables::generate $outdir 1}]
    list $failed [file exists $outdir]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -result {1 0}

test tables-4.10 {an unknown corner has no models} -body {
    ::adasize::ngspice::models nokit_27
} -returnCodes error -match glob -result {adasize: unknown corner 'nokit_27'*}

test tables-4.11 {models fail without PDK_ROOT} -setup {
    set root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::adasize::ngspice::models tt_27
} -cleanup {
    set ::env(PDK_ROOT) $root
} -returnCodes error -match glob -result {adasize: PDK_ROOT is not set*}

test tables-4.12 {corner names give process and temperature} -body {
    list [lindex [::adasize::ngspice::models ss_m40] end] \
        [::adasize::ngspice::temperature ss_m40] [::adasize::ngspice::temperature ff_125]
} -result {ss -40 125}

test tables-4.13 {a folder that holds no earlier run is not cleared} -body {
    set folder [file join $scratch keep]
    file mkdir $folder
    close [open [file join $folder .notes] w]
    list [catch {::adasize::ngspice::run "* nothing\n.end\n" $folder} message] \
        [string match {*holds files but no deck.sp*} $message] [file exists [file join $folder .notes]]
} -result {1 1 1}

# CI exports OMP_NUM_THREADS=1, which nproc would report as one core, so
# every parallel run would go one at a time. The count must be the CPU
# affinity, read here a second way.
test tables-4.14 {the core count is the CPU affinity, whatever OMP_NUM_THREADS says} -setup {
    set had [info exists ::env(OMP_NUM_THREADS)]
    if {$had} {
        set saved $::env(OMP_NUM_THREADS)
    }
    set ::env(OMP_NUM_THREADS) 1
    unset -nocomplain ::adasize::ngspice::cores
} -body {
    set affinity [exec python3 -c {import os; print(len(os.sched_getaffinity(0)))}]
    expr {[::adasize::ngspice::cores] == $affinity}
} -cleanup {
    if {$had} {
        set ::env(OMP_NUM_THREADS) $saved
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
    unset -nocomplain ::adasize::ngspice::cores
} -result 1

# ============================================================================
# Second simulation and kit notes
# ============================================================================

# A table row near the middle of the gm/ID range at L = 1 um is run again as
# one device in an operating-point deck of its own.
proc table_middle_row {device} {
    lassign [::adasize::tables::range $device tt_27 1] low high
    set middle [expr {0.5 * ($low + $high)}]
    set best ""
    foreach row [::adasize::tables::rows $device tt_27 1] {
        if {$best eq "" || abs([lindex $row 3] - $middle) < abs([lindex $best 3] - $middle)} {
            set best $row
        }
    }
    return $best
}

proc table_operating_point {device vgs folder} {
    set model sky130_fd_pr__$device
    set lines [list "* $device single-device check" [::adasize::ngspice::models tt_27] ".temp 27"]
    if {$device eq "nfet_01v8"} {
        lappend lines "Vg g 0 $vgs" "Vd d 0 0.9" "XM1 d g 0 0 $model w=10 l=1"
    } else {
        lappend lines "Vs s 0 1.8" "Vg g 0 [expr {1.8 - $vgs}]" "Vd d 0 0.9" "XM1 d g s s $model w=10 l=1"
    }
    lappend lines ".op" ".control" "run" \
        "let drain_current = abs(@m.xm1.m$model\[id\])" \
        "let transconductance = abs(@m.xm1.m$model\[gm\])" \
        "print drain_current transconductance" ".endc" ".end"
    set values [::adasize::ngspice::figures [::adasize::ngspice::run "[join $lines \n]\n" $folder]]
    set current [dict get $values drain_current]
    return [list [expr {$current / 10.0}] [expr {[dict get $values transconductance] / $current}]]
}

foreach {number device} {5.1 nfet_01v8 5.2 pfet_01v8} {
    test tables-$number "$device tt_27 row matches a single-device operating point within 2 %" -body {
        set row [table_middle_row $device]
        lassign [table_operating_point $device [lindex $row 1] [file join $scratch run op_$device]] id_w gm_id
        list [table_close_to $id_w [lindex $row 2] 0.02] [table_close_to $gm_id [lindex $row 3] 0.02]
    } -result {1 1}
}

# Gate drive at 0.1 uA/um, W = 10 um, L = 1 um from the kit notes, section 1
proc table_drive_at {device density} {
    set previous ""
    foreach row [::adasize::tables::rows $device tt_27 1] {
        if {$previous ne "" && [lindex $previous 2] <= $density && [lindex $row 2] >= $density} {
            set fraction [expr {log($density / [lindex $previous 2]) / log([lindex $row 2] / [lindex $previous 2])}]
            return [expr {[lindex $previous 1] + $fraction * ([lindex $row 1] - [lindex $previous 1])}]
        }
        set previous $row
    }
    return -code error "density $density outside the $device table"
}

test tables-5.3 {nfet_01v8 tt_27 needs 0.54 V at 0.1 uA/um} -body {
    expr {abs([table_drive_at nfet_01v8 1e-7] - 0.54) <= 0.02}
} -result 1

test tables-5.4 {pfet_01v8 tt_27 needs 1.00 V at 0.1 uA/um} -body {
    expr {abs([table_drive_at pfet_01v8 1e-7] - 1.00) <= 0.02}
} -result 1

file delete -force -- $scratch
cleanupTests
