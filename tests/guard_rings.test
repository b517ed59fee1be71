# ============================================================================
# guard_rings.test     KLayout guard-ring check on synthetic layouts
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set check   [file join $root lib adasize guard_rings.py]
set writer  [file join $root tests cases guard_rings_cases.py]
set scratch [file join $root build run test guard_rings]
set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]

proc python {} {
    global python
    if {$python eq ""} {
        return -code error "guard-rings test: PYTHON_EXE is not set"
    }
    return $python
}

# Runs the check and returns its exit code and its last line, or every line
# with -all.
proc guard {args} {
    global check scratch
    set all [expr {[lindex $args 0] eq "-all"}]
    if {$all} {
        set args [lrange $args 1 end]
    }
    set options {}
    if {[lindex $args 0] eq "-nosite"} {
        set options -S
        set args [lrange $args 1 end]
    }
    set path [file join $scratch [lindex $args 0]]
    set status [catch {exec [python] {*}$options $check $path {*}[lrange $args 1 end] 2>@1} output details]
    set code 0
    if {$status} {
        set error [dict get $details -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    if {$all} {
        return [list $code [split $output \n]]
    }
    return [list $code [lindex [split $output \n] end]]
}

# ring lines as kind and device count
proc rings {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^ring +(\S+) .* (\d+) devices? } $line -> kind count]} {
            lappend found $kind $count
        }
    }
    return $found
}

file delete -force $scratch
file mkdir $scratch
set written [catch {exec [python] $writer $scratch 2>@1} writer_output]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

test guard-0.1 {PYTHON_EXE has the klayout module} -body {
    exec [python] -c "import klayout.db"
} -result {}

test guard-0.2 {the case writer writes every layout} -body {
    if {$written} {
        error $writer_output
    }
    lsort [lmap path [glob -directory $scratch *.gds] {file tail $path}]
} -result {gap.gds garbled.gds good.gds nfet_nplus.gds no_device.gds pfet_pplus.gds rungs.gds truncated.gds unguarded_six.gds unguarded_two.gds well_short.gds}

# ----------------------------------------------------------------------------
# Guarded layouts
# ----------------------------------------------------------------------------

test guard-1.1 {nfets in a p+ ring and pfets in an n+ ring in their nwell pass} -body {
    guard good.gds
} -result {0 {guard-rings: PASS (8 devices in 2 rings)}}

test guard-1.2 {each ring is listed with its type and devices} -body {
    lassign [guard -all good.gds] code lines
    rings $lines
} -result {p+ 4 n+ 4}

test guard-1.3 {the top cell can be named} -body {
    guard good.gds good
} -result {0 {guard-rings: PASS (8 devices in 2 rings)}}

# ----------------------------------------------------------------------------
# Open and wrong rings
# ----------------------------------------------------------------------------

test guard-2.1 {a p+ ring with a gap fails} -body {
    guard gap.gds
} -match glob -result {1 {guard-rings: FAIL: 4 of 8 devices not guarded by a ring of their type (4 unguarded), first at (0.500, 0.325)*}}

test guard-2.2 {a ring with a gap is not listed as a ring} -body {
    lassign [guard -all gap.gds] code lines
    rings $lines
} -result {n+ 4}

test guard-3.1 {nfets in an n+ ring fail} -body {
    guard nfet_nplus.gds
} -match glob -result {1 {guard-rings: FAIL: 4 of 8 devices not guarded by a ring of their type (4 in a ring of the wrong type), first at (0.500, 0.325)*}}

test guard-3.2 {pfets in a p+ ring fail} -body {
    guard pfet_pplus.gds
} -match glob -result {1 {guard-rings: FAIL: 4 of 8 devices not guarded by a ring of their type (4 in a ring of the wrong type), first at (0.500, 5.325)*}}

test guard-3.3 {an n+ ring outside the nwell of its pfets fails} -body {
    guard well_short.gds
} -match glob -result {1 {guard-rings: FAIL: 4 of 8 devices not guarded by a ring of their type (4 in an n+ ring outside their nwell)*}}

# ----------------------------------------------------------------------------
# Groups of unequal size
# ----------------------------------------------------------------------------

test guard-4.1 {six unguarded devices beside two guarded ones fail} -body {
    guard unguarded_six.gds
} -match glob -result {1 {guard-rings: FAIL: 6 of 8 devices not guarded by a ring of their type (6 unguarded), first at (0.500, 0.325)*}}

test guard-4.2 {two unguarded devices beside six guarded ones fail} -body {
    guard unguarded_two.gds
} -match glob -result {1 {guard-rings: FAIL: 2 of 8 devices not guarded by a ring of their type (2 unguarded), first at (0.500, 5.325), (2.000, 5.325) um}}

test guard-4.3 {the unguarded group is listed with its count} -body {
    lassign [guard -all unguarded_two.gds] code lines
    list [rings $lines] [llength [lsearch -all -regexp $lines {^group .* 2 devices +\(2 nfet, 2 unguarded\)$}]]
} -result {{p+ 6} 1}

# ----------------------------------------------------------------------------
# Rungs
# ----------------------------------------------------------------------------

test guard-5.1 {a ring with a rung guards a row in each hole} -body {
    guard rungs.gds
} -result {0 {guard-rings: PASS (8 devices in 1 ring)}}

test guard-5.2 {the ring with a rung has two holes} -body {
    lassign [guard -all rungs.gds] code lines
    llength [lsearch -all -regexp $lines {^ring +p\+ .* 2 holes +8 devices}]
} -result 1

# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

test guard-6.1 {a missing GDS fails} -body {
    guard missing.gds
} -match glob -result {2 {guard-rings: FAIL: no layout file */missing.gds}}

test guard-6.2 {a text file named .gds fails} -body {
    guard garbled.gds
} -match glob -result {2 {guard-rings: FAIL: */garbled.gds is not a GDS stream}}

test guard-6.3 {a GDS cut in half fails} -body {
    guard truncated.gds
} -match glob -result {2 {guard-rings: FAIL: cannot read */truncated.gds: *}}

test guard-6.4 {a GDS without a MOS device fails} -body {
    guard no_device.gds
} -result {1 {guard-rings: FAIL: no MOS device (poly over diff) in no_device}}

test guard-6.5 {a missing top cell fails} -body {
    guard good.gds nosuch
} -match glob -result {2 {guard-rings: FAIL: no cell nosuch in */good.gds}}

test guard-6.6 {a Python without the klayout module fails} -body {
    guard -nosite good.gds
} -match glob -result {2 {guard-rings: FAIL: * has no klayout module *}}

file delete -force $scratch
cleanupTests
