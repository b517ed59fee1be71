# ============================================================================
# netlist.test         sized netlist writer
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root   [::adasize::util::root]
set block  [file join $root blocks miller_ota.spice]
set first  [::adasize::flow::read_sizes [file join $root tests cases miller_ota_firstcut.dict]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] adasize-netlist-[pid]]
file mkdir $scratch

proc resized {sizes device key value} {
    dict set sizes devices $device $key $value
    return $sizes
}

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------

test topology-1 {the block's ports and devices are read} -body {
    set topology [::adasize::netlist::topology $block]
    list [dict get $topology cell] [dict get $topology ports] \
        [lsort [dict keys [dict get $topology devices]]] \
        [dict get $topology devices M2 nets]
} -result {miller_ota {vinp vinn vout ibias vdd vss} {CC M1 M2 M3 M4 M5 M6 M7 M8 RZ} {x vinp tail vss}}

test topology-2 {a missing block fails} -body {
    ::adasize::netlist::topology [file join $scratch none.spice]
} -returnCodes error -match glob -result {*none.spice is missing}

test topology-3 {a block with a bare device line fails} -body {
    set path [file join $scratch bare.spice]
    set handle [open $path w]
    puts $handle ".subckt bare a b\nM1 a b a a nfet\n.ends"
    close $handle
    ::adasize::netlist::topology $path
} -returnCodes error -match glob -result {*only X instances*}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

test write-1 {one sizes dict gives byte-identical netlists} -body {
    ::adasize::netlist::write $block $first [file join $scratch a.spice] specs/miller_ota.tcl
    ::adasize::netlist::write $block $first [file join $scratch b.spice] specs/miller_ota.tcl
    set a [open [file join $scratch a.spice] rb]; set one [read $a]; close $a
    set b [open [file join $scratch b.spice] rb]; set two [read $b]; close $b
    expr {$one eq $two && [string length $one] > 500}
} -result 1

test write-2 {each device is repeated as its units, with no m=} -body {
    set text [::adasize::netlist::render $block $first]
    list [regexp -all -line {^XM6_\d+ } $text] [regexp -all -line {^XM1_\d+ } $text] \
        [regexp -nocase {\sm=} $text]
} -result {10 4 0}

test write-3 {a unit line carries the device's nets and size} -body {
    set text [::adasize::netlist::render $block $first]
    regexp -line {^XM2_3 .*$} $text line
    regsub -all {\s+} $line " "
} -result {XM2_3 x vinp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1}

test write-4 {a device without a size fails} -body {
    set sizes $first
    dict unset sizes devices M5
    ::adasize::netlist::render $block $sizes
} -returnCodes error -result {adasize: device M5 of */blocks/miller_ota.spice has no size} \
  -match glob

test write-5 {a size for a device the block lacks fails} -body {
    ::adasize::netlist::render $block [resized $first M9 model sky130_fd_pr__nfet_01v8]
} -returnCodes error -match glob -result {*sized device M9 is not in*}

test write-6 {w just under the minimum fails} -body {
    ::adasize::netlist::render $block [resized $first M1 w 0.415]
} -returnCodes error -match glob -result {*M1 has w = 0.415 um, under the minimum of 0.42 um}

test write-7 {w at the minimum is accepted} -body {
    regexp {w=0.42 } [::adasize::netlist::render $block [resized $first M1 w 0.42]]
} -result 1

test write-8 {l just under the minimum fails} -body {
    ::adasize::netlist::render $block [resized $first M5 l 0.145]
} -returnCodes error -match glob -result {*M5 has l = 0.145 um, under the minimum of 0.15 um}

test write-9 {a size off the 5 nm grid fails} -body {
    ::adasize::netlist::render $block [resized $first M3 w 1.502]
} -returnCodes error -match glob -result {*M3 has w = 1.502 um, off the 5 nm grid}

test write-10 {a garbled width fails} -body {
    ::adasize::netlist::render $block [resized $first M4 w 1.5x]
} -returnCodes error -match glob -result {*M4 has w '1.5x', not a number}

test write-11 {a model other than the block's fails} -body {
    ::adasize::netlist::render $block [resized $first M1 model sky130_fd_pr__pfet_01v8]
} -returnCodes error -match glob -result {*M1 is sky130_fd_pr__nfet_01v8 in * but sky130_fd_pr__pfet_01v8 in the sizes}

test write-12 {zero units fails} -body {
    ::adasize::netlist::render $block [resized $first M6 units 0]
} -returnCodes error -match glob -result {*M6 has units '0'*}

test write-13 {a passive of two units fails} -body {
    ::adasize::netlist::render $block [resized $first CC units 2]
} -returnCodes error -match glob -result {*CC is a passive and must be one unit}

test write-14 {a failed render keeps the file already written} -body {
    set path [file join $scratch keep.spice]
    ::adasize::netlist::write $block $first $path
    set before [file size $path]
    catch {::adasize::netlist::write $block [resized $first M1 w 0.1] $path}
    expr {[file size $path] == $before}
} -result 1

# ----------------------------------------------------------------------------
# Instances of the project's own cells
# ----------------------------------------------------------------------------

test cell-1 {an instance of an own cell is written unchanged} -body {
    set path [file join $scratch outer.spice]
    set handle [open $path w]
    puts $handle ".subckt outer a b vdd vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1\nXIN a b vdd vss inner\n.ends"
    close $handle
    set sizes [dict create cell outer devices [dict create M1 [::adasize::sizing::unit nfet 0.5 1 2]]]
    set text [::adasize::netlist::render $path $sizes]
    lsearch -all -inline -regexp [split $text \n] {^X}
} -result {{XM1_1    a b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1} {XM1_2    a b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1} {XIN      a b vdd vss inner}}

test cell-2 {a size given to an own cell's instance fails} -body {
    set path [file join $scratch outer.spice]
    set sizes [dict create cell outer devices [dict create \
        M1 [::adasize::sizing::unit nfet 0.5 1 1] IN [::adasize::sizing::unit nfet 0.5 1 1]]]
    ::adasize::netlist::render $path $sizes
} -returnCodes error -result {adasize: IN is an instance of inner and takes no size}

test cell-3 {the committed cmult_ota holds the multiplier as one instance} -body {
    set topology [::adasize::netlist::topology [file join $root blocks cmult_ota.spice]]
    list [dict get $topology devices MUL model] [dict get $topology devices MUL nets]
} -result {cap_multiplier {vout x itune isense vdd vss}}


file delete -force $scratch

cleanupTests
