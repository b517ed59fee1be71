# ============================================================================
# wiring.test          wiring capacitance of the drawn conductors
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    adasize-wiring-[pid]]
file mkdir $scratch

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

proc ground {estimate net} {
    dict get $estimate ground $net
}

proc couple {estimate a b} {
    dict get $estimate couple [lsort [list $a $b]]
}

# Shapes are in internal units of 5 nm: 20000 is 100 um
set pi [expr {acos(-1.0)}]

# ============================================================================
# Hand calculations
# ============================================================================
# A lone metal 3 wire of 100 um by 0.4 um: 40 um2 at 12.37 aF/um2 and a
# perimeter of 200.8 um at 40.99 aF/um, 8.7256 fF. Magic's extraction of the
# same wire gives 8.72559 fF.

test wiring-1.1 {a lone wire has the area and fringe capacitance of its layer} -body {
    set estimate [::adasize::wiring::estimate {{a m3 0 0 80 20000}} {vss vdd}]
    near [ground $estimate a] [expr {(40 * 12.37 + 200.8 * 40.99) * 1e-3}]
} -result 1

# Two such wires 0.4 um apart couple by 74 aF / (0.4 + 0.4) um per um, 9.25
# fF over 100 um, and each keeps (2/pi) atan(0.4/2.7861) of its inner
# fringe. Magic gives 9.25 fF and 4.884 fF to the substrate.
test wiring-1.2 {two wires side by side couple by the sidewall rule} -body {
    set estimate [::adasize::wiring::estimate {{a m3 0 0 80 20000} {b m3 160 0 240 20000}} {vss vdd}]
    set kept [expr {2.0 / $pi * atan(0.4 / 2.7861)}]
    set expected [expr {(40 * 12.37 + 100.8 * 40.99 + 100 * 40.99 * $kept) * 1e-3}]
    list [near [couple $estimate a b] 9.25] [near [ground $estimate a] $expected] \
        [near [ground $estimate b] $expected]
} -result {1 1 1}

# Metal 2 of 0.3 um under metal 3 of 0.4 um: 0.12 um2 at 86.19 aF/um2,
# the two metal 3 edges over metal 2 (0.6 um at 69.85 aF/um) and the two
# metal 2 edges under metal 3 (0.8 um at 44.43 aF/um), 0.0878 fF. Magic
# gives 0.0819 fF.
test wiring-1.3 {a crossing couples by its overlap and the edges inside it} -body {
    set estimate [::adasize::wiring::estimate {{f m3 12000 0 12080 2000} {g m2 11000 1000 13000 1060}} {vss vdd}]
    near [couple $estimate f g] [expr {(0.12 * 86.19 + 0.6 * 69.85 + 0.8 * 44.43) * 1e-3}]
} -result 1

test wiring-1.4 {the upper layer's area over the crossing is not counted to the substrate} -body {
    set estimate [::adasize::wiring::estimate {{f m3 12000 0 12080 2000} {g m2 11000 1000 13000 1060}} {vss vdd}]
    set alone [::adasize::wiring::estimate {{f m3 12000 0 12080 2000}} {vss vdd}]
    near [expr {[ground $alone f] - [ground $estimate f]}] [expr {0.12 * 12.37 * 1e-3}]
} -result 1

test wiring-1.5 {a rail gets no capacitance of its own, and its coupling is counted whole} -body {
    set estimate [::adasize::wiring::estimate {{a m3 0 0 80 20000} {vss m3 160 0 240 20000}} {vss vdd}]
    list [dict exists $estimate ground vss] [near [couple $estimate a vss] 9.25]
} -result {0 1}

test wiring-1.6 {a pad inside a wire of its net adds nothing} -body {
    set plain [::adasize::wiring::estimate {{a m3 0 0 80 20000}} {vss vdd}]
    set padded [::adasize::wiring::estimate {{a m3 0 0 80 20000} {a m3 2 100 78 176}} {vss vdd}]
    expr {[ground $plain a] == [ground $padded a]}
} -result 1

test wiring-1.7 {overlapping shapes of a net are merged before their area is taken} -body {
    set estimate [::adasize::wiring::estimate {{a m2 0 0 200 60} {a m2 100 0 300 60}} {vss vdd}]
    near [ground $estimate a] [expr {(1.5 * 0.3 * 17.5 + 2 * (1.5 + 0.3) * 37.76) * 1e-3}]
} -result 1

# ============================================================================
# Nearest neighbours
# ============================================================================

# b at 0.4 um and c at 1.2 um above a, both over the whole length: only b
# couples to a, since it stands between them.
foreach {case shapes} {
    nearer-first  {{a m2 0 0 2000 60} {b m2 0 140 2000 200} {c m2 0 300 2000 360}}
    nearer-second {{a m2 0 0 2000 60} {c m2 0 300 2000 360} {b m2 0 140 2000 200}}
} {
    test wiring-2.$case "the nearest shape takes the edge, listed in either order ($case)" -body {
        set estimate [::adasize::wiring::estimate $shapes {vss vdd}]
        list [near [couple $estimate a b] [expr {50.0 / (0.4 + 0.3) * 10 * 1e-3}]] \
            [dict exists $estimate couple {a c}]
    } -result {1 0}
}

test wiring-2.2 {a shorter shape in front leaves the rest of the edge to the one behind} -body {
    set estimate [::adasize::wiring::estimate {{a m2 0 0 2000 60} {b m2 0 140 1000 200} {c m2 0 300 2000 360}} {vss vdd}]
    list [near [couple $estimate a b] [expr {50.0 / 0.7 * 5 * 1e-3}]] \
        [near [couple $estimate a c] [expr {50.0 / (1.2 + 0.3) * 5 * 1e-3}]]
} -result {1 1}

test wiring-2.3 {a neighbour at the halo of 8 um couples} -body {
    set estimate [::adasize::wiring::estimate {{a m2 0 0 2000 60} {b m2 0 1660 2000 1720}} {vss vdd}]
    near [couple $estimate a b] [expr {50.0 / (8.0 + 0.3) * 10 * 1e-3}]
} -result 1

test wiring-2.4 {a neighbour just past the halo does not} -body {
    set estimate [::adasize::wiring::estimate {{a m2 0 0 2000 60} {b m2 0 1661 2000 1721}} {vss vdd}]
    dict exists $estimate couple {a b}
} -result 0

test wiring-2.5 {shapes on other layers are no sidewall neighbours} -body {
    set estimate [::adasize::wiring::estimate {{a m2 0 0 2000 60} {b m3 0 140 2000 220}} {vss vdd}]
    dict exists $estimate couple {a b}
} -result 0

# ============================================================================
# Layout record
# ============================================================================

set record {floorplan 55.88 {bias column kpmos top}
junction M1 4 0.152250 0.152250 1.630000 1.630000
shape a m3 0 0 80 20000
shape vss m1 0 0 58 400
}

test wiring-3.1 {a record reads into floorplan, junctions and shapes} -body {
    write_text [file join $scratch good.shapes] $record
    set read [::adasize::wiring::read_record [file join $scratch good.shapes]]
    list [dict get $read floorplan] [dict get $read junctions M1 ad] [llength [dict get $read shapes]]
} -result {{55.88 {bias column kpmos top}} 0.152250 2}

test wiring-3.2 {a missing record fails} -body {
    ::adasize::wiring::read_record [file join $scratch none.shapes]
} -returnCodes error -match glob -result {adasize: layout record */none.shapes is missing}

foreach {case line} {
    layer     {shape a m9 0 0 80 200}
    fraction  {shape a m3 0 0 80.5 200}
    fields    {shape a m3 0 0 80}
    keyword   {wire a m3 0 0 80 200}
    negative  {junction M1 4 -0.1 0.1 1 1}
    units     {junction M1 0 0.1 0.1 1 1}
    brace     "shape a m3 \{0 0 80 200"
} {
    test wiring-3.3.$case "a garbled record line fails ($case)" -body {
        write_text [file join $scratch $case.shapes] "floorplan 10 {bias column}\n$line\n"
        ::adasize::wiring::read_record [file join $scratch $case.shapes]
    } -returnCodes error -match glob -result "adasize: */$case.shapes line 2 *"
}

test wiring-3.4 {an empty shape fails} -body {
    write_text [file join $scratch empty.shapes] "floorplan 10 {bias column}\nshape a m3 0 0 0 200\n"
    ::adasize::wiring::read_record [file join $scratch empty.shapes]
} -returnCodes error -match glob -result {adasize: */empty.shapes line 2 is an empty shape*}

test wiring-3.5 {a record without its floorplan fails} -body {
    write_text [file join $scratch plain.shapes] "shape a m3 0 0 80 200\n"
    ::adasize::wiring::read_record [file join $scratch plain.shapes]
} -returnCodes error -match glob -result {adasize: layout record */plain.shapes holds no floorplan}

test wiring-3.6 {the report reads back with the parasitics reader} -body {
    write_text [file join $scratch good.shapes] $record
    set read [::adasize::wiring::read_record [file join $scratch good.shapes]]
    write_text [file join $scratch good.parasitics] [::adasize::wiring::report amp $read {vss vdd}]
    set report [::adasize::parasitics::read [file join $scratch good.parasitics]]
    list [dict get $report floorplan] [dict get $report junctions M1] [dict get $report ground]
} -result {{width 55.88 places {bias column kpmos top}} {ad 0.1522 as 0.1522 pd 1.63 ps 1.63} {a 8.718}}

test wiring-3.7 {the report is the same text when written twice} -body {
    write_text [file join $scratch good.shapes] $record
    set read [::adasize::wiring::read_record [file join $scratch good.shapes]]
    expr {[::adasize::wiring::report amp $read {vss vdd}] eq [::adasize::wiring::report amp $read {vss vdd}]}
} -result 1

# ============================================================================
# Estimate against Magic's extraction of the same drawing
# ============================================================================
# The committed script of cmult_ota is drawn into a scratch folder, and
# Magic extracts the GDS flat with coupling capacitance, as signoff's pex
# step does. Node A of the multiplier, the output of MK9, has no port, so a
# label is placed on its trunk from the layout record. The report's total
# for A, its own capacitance and every coupling, must lie within 25 % of
# the extracted total: 40.2 fF estimated against 37.0 fF extracted on the
# drawing of 17 sink units, a ratio of 1.08.

proc extracted_total {spice net} {
    set total 0.0
    foreach line [split [::adasize::util::read_text $spice] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + [::adasize::util::number $value]}]
        }
    }
    return $total
}

test wiring-4.1 {the estimate of node A is within 25 % of Magic's extraction} -body {
    set out [file join $scratch draw]
    ::adasize::flow::draw cmult_ota $out
    set record [::adasize::wiring::read_record [file join $out run layout cmult_ota cmult_ota.shapes]]
    set trunk {}
    foreach shape [dict get $record shapes] {
        lassign $shape net layer x1 y1 x2 y2
        if {$net eq "a" && $layer eq "m3" && ($trunk eq {} || $y2 - $y1 > [lindex $trunk 3] - [lindex $trunk 1])} {
            set trunk [list $x1 $y1 $x2 $y2]
        }
    }
    lassign $trunk x1 y1 x2 y2
    set run [file join $out extract]
    file mkdir $run
    write_text [file join $run extract.tcl] [join [list \
        "gds read [file join $out gds cmult_ota.gds]" \
        "load cmult_ota" \
        "box values ${x1}i ${y1}i ${x2}i ${y2}i" \
        "label node_a c metal3" \
        "extract do local" \
        "extract no resistance" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice cthresh 0" \
        "ext2spice -o [file join $run cmult_ota.spice]" \
        "quit -noprompt" ""] \n]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $run
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null > magic.log 2>@1} message]
    cd $here
    if {$failed && ![file isfile [file join $run cmult_ota.spice]]} {
        error "Magic's extraction failed: $message"
    }
    set extracted [expr {[extracted_total [file join $run cmult_ota.spice] node_a] * 1e15}]
    set report [::adasize::parasitics::read [file join $out layout cmult_ota.parasitics]]
    set estimated [::adasize::parasitics::net_total $report a]
    set ratio [expr {$estimated / $extracted}]
    list [expr {$extracted > 10.0}] [expr {$ratio >= 0.75 && $ratio <= 1.25}] [format %.2f $ratio]
} -match glob -result {1 1 *}

file delete -force $scratch
cleanupTests
