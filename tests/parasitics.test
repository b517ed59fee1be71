# ============================================================================
# parasitics.test      layout parasitics reports and annotated netlists
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    adasize-parasitics-[pid]]
file mkdir $scratch

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc report {name text} {
    global scratch
    set path [file join $scratch $name.parasitics]
    write_text $path $text
    return $path
}

proc read_report {name text} {
    return [::adasize::parasitics::read [report $name $text]]
}

proc edited {value args} {
    dict set value {*}$args
    return $value
}

proc trimmed {value args} {
    dict unset value {*}$args
    return $value
}

# ============================================================================
# Reading
# ============================================================================

set good {# parasitics of amp, generated

floorplan 12.5 {pair column mirror top}
junction M1 1 0.1218 0.1218 1.42 1.42
junction M3 1 0.2 0.25 2 2.5
    # indented comment
ground out 2.5
ground n1 0
couple out n1 0.75
}

test parasitics-read-good {a small report reads into its dict} -body {
    read_report good $good
} -result {floorplan {width 12.5 places {pair column mirror top}} junctions {M1 {ad 0.1218 as 0.1218 pd 1.42 ps 1.42} M3 {ad 0.2 as 0.25 pd 2.0 ps 2.5}} units {M1 1 M3 1} ground {n1 0.0 out 2.5} couple {{n1 out} 0.75}}

test parasitics-read-missing {a missing report fails and is named} -body {
    ::adasize::parasitics::read [file join $scratch absent.parasitics]
} -returnCodes error -match glob -result {adasize: parasitics report */absent.parasitics is missing}

test parasitics-read-reversed {a couple written b a reads as a b} -body {
    set forward [read_report forward "floorplan 1 {}\njunction M1 1 0 0 0 0\ncouple a b 1.5\n"]
    set reverse [read_report reverse "floorplan 1 {}\njunction M1 1 0 0 0 0\ncouple b a 1.5\n"]
    list [expr {$forward eq $reverse}] [dict get $reverse couple]
} -result {1 {{a b} 1.5}}

# ----------------------------------------------------------------------------
# Garbled lines
# ----------------------------------------------------------------------------

# The bad line is line 4 of each report.
set lead "# garbled\nfloorplan 10 {pair column}\njunction M1 1 0.1 0.1 1 1\n"

# case            line                              reason
set garbled {
    unparsable    {ground "out 1}                   {cannot split the line into fields}
    short         {ground out}                      {ground takes 2 fields, found 1}
    long          {junction M2 1 1 1 1 1 1}         {junction takes 6 fields, found 7}
    word          {ground out 1.5x}                 {capacitance '1.5x' is not a number}
    hex           {couple a b 0x10}                 {capacitance '0x10' is not a number}
    suffix        {ground out 2f}                   {capacitance '2f' is not a number}
    junction      {junction M2 1 0.1 wide 1 1}      {as 'wide' is not a number}
    units         {junction M2 0 0.1 0.1 1 1}       {units '0' is not a count of at least 1}
    fraction      {junction M2 1.5 0.1 0.1 1 1}     {units '1.5' is not a count of at least 1}
    negative      {ground out -0.5}                 {capacitance -0.5 is negative}
    perimeter     {junction M2 1 0.1 0.1 -1 1}      {pd -1 is negative}
    keyword       {resistor out 5}                  {unknown keyword 'resistor'}
    self          {couple out out 1}                {net out is coupled to itself}
    name          {ground o=ut 1}                   {'o=ut' is not a net name}
}

foreach {case line reason} $garbled {
    test parasitics-read-garbled-$case "a report with '$line' fails at its line" -body {
        ::adasize::parasitics::read [report garbled-$case "$lead$line\n"]
    } -returnCodes error -result "adasize: [file join $scratch garbled-$case.parasitics]:4: $reason: $line"
}

# case            floorplan                                reason
set floorplans {
    place         {floorplan 10 {pair column mirror left}} {group mirror has place 'left', not column or top}
    odd           {floorplan 10 {pair column mirror}}      {the places are not pairs of group and place}
    group         {floorplan 10 {pair column pair top}}    {group pair is placed twice}
    zero          {floorplan 0 {pair column}}              {width 0 is not positive}
    width         {floorplan wide {pair column}}           {width 'wide' is not a number}
    fields        {floorplan 10}                           {floorplan takes 2 fields, found 1}
}

foreach {case line reason} $floorplans {
    test parasitics-read-floorplan-$case "a floorplan '$line' fails" -body {
        read_report floorplan-$case "junction M1 1 0 0 0 0\n$line\n"
    } -returnCodes error -match glob -result "adasize: *floorplan-$case.parasitics:2: $reason: $line"
}

# ----------------------------------------------------------------------------
# Duplicates and missing lines
# ----------------------------------------------------------------------------

# case            line                        reason
set duplicates {
    device        {junction M1 1 0.2 0.2 2 2}   {device M1 already has a junction on line 3}
    ground        {ground out 3}              {net out already has a ground on line 5}
    pair          {couple a out 2}            {nets a/out already have a coupling on line 6}
    reversed      {couple out a 2}            {nets a/out already have a coupling on line 6}
    floorplan     {floorplan 12 {pair top}}   {a second floorplan line, after line 2}
}

foreach {case line reason} $duplicates {
    test parasitics-read-duplicate-$case "a second '[lindex $line 0]' entry fails" -body {
        read_report duplicate-$case "$lead#\nground out 1\ncouple a out 1\n$line\n"
    } -returnCodes error -match glob -result "adasize: *duplicate-$case.parasitics:7: $reason: $line"
}

test parasitics-read-no-floorplan {a report without a floorplan line fails} -body {
    read_report no-floorplan "junction M1 1 0 0 0 0\nground out 1\n"
} -returnCodes error -match glob -result {adasize: parasitics report */no-floorplan.parasitics has no floorplan line}

test parasitics-read-no-junction {a report without a junction line fails} -body {
    read_report no-junction "floorplan 10 {pair column}\nground out 1\n"
} -returnCodes error -match glob -result {adasize: parasitics report */no-junction.parasitics has no junction line}

# ============================================================================
# Annotation of a hand-written pair
# ============================================================================

set amp {.subckt amp inp inn out buf vdd vss
XM1_1    n1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XM1_2    n1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XM2_1    out inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XM3_1    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XM4_1    out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XRT_1    tail vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XF       out buf vdd vss follower
.ends amp
}

set follower {.subckt follower in out vdd vss
XMF1_1   vdd in m vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMF2_1   m m out vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMF3_1   out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMF4_1   bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
.ends follower
}

set pair [dict create amp $amp follower $follower]

# In the flat drawing the follower's in and out are amp's out and buf, and
# its inner nets m and bias keep their names.
set flat {floorplan 20 {input column load top follower column}
junction M1 1 0.1218 0.1218 1.42 1.42
junction M2 1 0.1218 0.1218 1.42 1.42
junction M3 1 0.25   0.3    2.1  2.2
junction M4 1 0.25   0.3    2.1  2.2
junction MF1 1 0.5    0.5    3    3
junction MF2 1 0.5    0.5    3    3
junction MF3 1 0.5    0.5    3    3
junction MF4 1 0.123456 0    3    3
ground tail 2.5
ground bias 1.25
ground m 0.5
ground vss 0
couple out n1 0.75
couple bias m 0.3
couple m buf 0.4
couple n1 m 0.2
}

set flat_report [read_report flat $flat]

proc annotated {netlists report cell name} {
    return [dict get [::adasize::parasitics::annotate $netlists $report $cell] $name]
}

proc line_of {text device} {
    regexp -line "^$device .*\$" $text line
    return [regsub -all {\s+} $line " "]
}

proc added {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(C|\* [0-9]+ couplings )} $line]} {
            lappend lines [regsub -all {\s+} $line " "]
        }
    }
    return $lines
}

test parasitics-annotate-junction-top {a MOS unit of the top cell gets its device's junction} -body {
    set text [annotated $pair $flat_report amp amp]
    list [line_of $text XM1_2] [line_of $text XM3_1]
} -result {{XM1_2 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {XM3_1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.25 as=0.3 pd=2.1 ps=2.2}}

test parasitics-annotate-junction-sub {a MOS unit of the subcell gets its device's junction} -body {
    line_of [annotated $pair $flat_report amp follower] XMF4_1
} -result {XMF4_1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.1235 as=0 pd=3 ps=3}

test parasitics-annotate-passives {resistor and instance lines are left as they were} -body {
    set text [annotated $pair $flat_report amp amp]
    list [line_of $text XRT_1] [line_of $text XF]
} -result {{XRT_1 tail vss sky130_fd_pr__res_xhigh_po_0p35 l=4} {XF out buf vdd vss follower}}

test parasitics-annotate-top {the top cell gets its own ground, its coupling and the split note} -body {
    added [annotated $pair $flat_report amp amp]
} -result {{* 1 couplings across the hierarchy added to ground} {CPG_n1 n1 0 0.2f} {CPG_tail tail 0 2.5f} {CPC_n1_out n1 out 0.75f}}

test parasitics-annotate-sub {the subcell gets inner grounds, inner and port couplings} -body {
    added [annotated $pair $flat_report amp follower]
} -result {{CPG_bias bias 0 1.25f} {CPG_m m 0 0.7f} {CPC_bias_m bias m 0.3f} {CPC_m_out m out 0.4f}}

test parasitics-annotate-ends {the capacitors sit just before .ends} -body {
    set text [annotated $pair $flat_report amp follower]
    set lines [split [string trimright $text \n] \n]
    list [lindex $lines end-1] [lindex $lines end] [expr {[string index $text end] eq "\n"}]
} -result {{CPC_m_out m out 0.4f} {.ends follower} 1}

test parasitics-annotate-whole {the whole annotated top cell} -body {
    annotated $pair $flat_report amp amp
} -result {.subckt amp inp inn out buf vdd vss
XM1_1    n1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_2    n1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_1    out inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3_1    n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.25 as=0.3 pd=2.1 ps=2.2
XM4_1    out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.25 as=0.3 pd=2.1 ps=2.2
XRT_1    tail vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XF       out buf vdd vss follower
* 1 couplings across the hierarchy added to ground
CPG_n1   n1 0 0.2f
CPG_tail tail 0 2.5f
CPC_n1_out n1 out 0.75f
.ends amp
}

test parasitics-annotate-repeat {two annotations of one input are byte-identical} -body {
    set one [::adasize::parasitics::annotate $pair $flat_report amp]
    set two [::adasize::parasitics::annotate $pair $flat_report amp]
    expr {$one eq $two}
} -result 1

test parasitics-annotate-order {the report's line order does not change the netlists} -body {
    set lines [split [string trim $flat] \n]
    set shuffled [join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] \n]
    set other [read_report shuffled $shuffled]
    expr {[::adasize::parasitics::annotate $pair $other amp] eq
          [::adasize::parasitics::annotate $pair $flat_report amp]}
} -result 1

test parasitics-annotate-subcell-drawing {a drawing of the subcell alone treats its ports as nets} -body {
    set own [read_report follower "floorplan 5 {follower column}
junction MF1 1 0.1 0.1 1 1
junction MF2 1 0.1 0.1 1 1
junction MF3 1 0.1 0.1 1 1
junction MF4 1 0.1 0.1 1 1
ground in 1.5
couple out m 0.25
"]
    set result [::adasize::parasitics::annotate $pair $own follower]
    list [expr {[dict get $result amp] eq $amp}] [added [dict get $result follower]]
} -result {1 {{CPG_in in 0 1.5f} {CPC_m_out m out 0.25f}}}

test parasitics-annotate-unreached {a netlist the cell does not reach is returned unchanged} -body {
    set netlists [edited $pair spare ".subckt spare a b\nXM9_1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1\n.ends spare\n"]
    set result [::adasize::parasitics::annotate $netlists $flat_report amp]
    expr {[dict get $result spare] eq [dict get $netlists spare]}
} -result 1

# ----------------------------------------------------------------------------
# Annotation faults
# ----------------------------------------------------------------------------

test parasitics-annotate-unknown-net {a report net the netlist lacks fails} -body {
    ::adasize::parasitics::annotate $pair [edited $flat_report ground stray 1.0] amp
} -returnCodes error -result {adasize: the parasitics report of amp names net stray, which the netlist does not have}

test parasitics-annotate-unknown-couple {a coupled net the netlist lacks fails} -body {
    ::adasize::parasitics::annotate $pair [edited $flat_report couple {n1 stray} 1.0] amp
} -returnCodes error -result {adasize: the parasitics report of amp names net stray, which the netlist does not have}

test parasitics-annotate-no-junction {a MOS device without a junction fails} -body {
    ::adasize::parasitics::annotate $pair [trimmed $flat_report junctions MF2] amp
} -returnCodes error -result {adasize: device MF2 of follower has no junction in the parasitics report of amp}

test parasitics-annotate-extra-junction {a junction for a device in no netlist fails} -body {
    ::adasize::parasitics::annotate $pair \
        [edited $flat_report junctions M9 {ad 0 as 0 pd 0 ps 0}] amp
} -returnCodes error -result {adasize: the parasitics report of amp has a junction for M9, which is no MOS device of the netlist}

test parasitics-annotate-resistor-junction {a junction for a resistor fails} -body {
    ::adasize::parasitics::annotate $pair \
        [edited $flat_report junctions RT {ad 0 as 0 pd 0 ps 0}] amp
} -returnCodes error -result {adasize: the parasitics report of amp has a junction for RT, which is no MOS device of the netlist}

test parasitics-annotate-twice-placed {a subcell placed twice fails} -body {
    set twice [dict create follower $follower \
        amp [string map [list "XF       out buf vdd vss follower" \
            "XF       out buf vdd vss follower\nXG       out buf vdd vss follower"] $amp]]
    ::adasize::parasitics::annotate $twice $flat_report amp
} -returnCodes error -result {adasize: amp instantiates follower more than once, which annotation does not support}

test parasitics-annotate-no-subcell {an instance of a cell without a netlist fails} -body {
    ::adasize::parasitics::annotate [dict create amp $amp] $flat_report amp
} -returnCodes error -result {adasize: amp instantiates follower, which has no netlist}

test parasitics-annotate-no-cell {a cell without a netlist fails} -body {
    ::adasize::parasitics::annotate $pair $flat_report opamp
} -returnCodes error -result {adasize: there is no netlist of cell opamp}

test parasitics-annotate-shared-net {a flat name that is a top net and an inner net fails} -body {
    set clash [edited $pair follower [regsub -all {\mm\M} $follower n1]]
    set report [dict create floorplan [dict get $flat_report floorplan] \
        junctions [dict get $flat_report junctions] ground {n1 1.0} couple {}]
    ::adasize::parasitics::annotate $clash $report amp
} -returnCodes error -result {adasize: the parasitics report of amp names net n1, which is a net of both amp and follower}

test parasitics-annotate-annotated {a netlist with junction parameters already fails} -body {
    set once [::adasize::parasitics::annotate $pair $flat_report amp]
    ::adasize::parasitics::annotate $once $flat_report amp
} -returnCodes error -result {adasize: MOS line XM1_1 of amp already has junction parameters}

# ============================================================================
# Annotation of the committed netlists
# ============================================================================

set sizes [::adasize::flow::read_sizes [file join $root tests cases cmult_ota_sizes.dict]]
set committed [::adasize::netlist::render_cells $sizes]

proc mos_devices {text} {
    set devices {}
    foreach {line device} [regexp -all -line -inline \
            {^X(\S+)_[0-9]+\s.*sky130_fd_pr__[np]fet_01v8} $text] {
        lappend devices $device
    }
    return [lsort -unique $devices]
}

proc mos_lines {text} {
    return [regexp -all -line {^X\S+\s.*sky130_fd_pr__[np]fet_01v8} $text]
}

set lines [list "floorplan 180 {core column multiplier top}"]
foreach cell {cmult_ota cap_multiplier} {
    foreach device [mos_devices [dict get $committed $cell]] {
        lappend lines "junction $device 1 0.1218 0.1218 1.42 1.42"
    }
}
lappend lines "ground a 38.0" "couple a s 9.7" "couple x vout 14.0" "couple g n1 1.0"
set cmult_report [read_report cmult_ota [join $lines \n]]
set cmult [::adasize::parasitics::annotate $committed $cmult_report cmult_ota]

test parasitics-committed-junctions {every MOS unit of both cells carries the junction} -body {
    set counts {}
    foreach cell {cmult_ota cap_multiplier} {
        set text [dict get $cmult $cell]
        lappend counts [expr {[mos_lines $text] > 0}] \
            [expr {[mos_lines $text] == [regexp -all -line {ad=0.1218 as=0.1218 pd=1.42 ps=1.42$} $text]}]
    }
    set counts
} -result {1 1 1 1}

test parasitics-committed-top {vout and x couple in cmult_ota, and n1 takes its share of g} -body {
    added [dict get $cmult cmult_ota]
} -result {{* 1 couplings across the hierarchy added to ground} {CPG_n1 n1 0 1f} {CPC_vout_x vout x 14f}}

test parasitics-committed-sub {a and s couple inside cap_multiplier, and g goes to ground there} -body {
    added [dict get $cmult cap_multiplier]
} -result {{CPG_a a 0 38f} {CPG_g g 0 1f} {CPC_a_s a s 9.7f}}

test parasitics-committed-rest {lines other than MOS units are unchanged} -body {
    set changed {}
    foreach cell {cmult_ota cap_multiplier} {
        set before [split [dict get $committed $cell] \n]
        foreach line [split [dict get $cmult $cell] \n] {
            if {[regexp {^(C|\* [0-9])} $line] || [string match *ad=* $line]} {
                continue
            }
            if {$line ni $before} {
                lappend changed $line
            }
        }
    }
    set changed
} -result {}

test parasitics-committed-one-deck {each annotated text keeps exactly one subckt} -body {
    set counts {}
    foreach cell {cmult_ota cap_multiplier} {
        set text [dict get $cmult $cell]
        lappend counts [regexp -all -line {^\.subckt } $text] [regexp -all -line {^\.ends } $text]
    }
    set counts
} -result {1 1 1 1}

test parasitics-committed-own-drawing {the cap_multiplier drawing leaves cmult_ota as it was} -body {
    set lines [list "floorplan 60 {multiplier column}"]
    foreach device [mos_devices [dict get $committed cap_multiplier]] {
        lappend lines "junction $device 1 0.1218 0.1218 1.42 1.42"
    }
    lappend lines "ground top 3" "couple out top 2"
    set own [read_report cap_multiplier [join $lines \n]]
    set result [::adasize::parasitics::annotate $committed $own cap_multiplier]
    list [expr {[dict get $result cmult_ota] eq [dict get $committed cmult_ota]}] \
        [added [dict get $result cap_multiplier]]
} -result {1 {{CPG_top top 0 3f} {CPC_out_top out top 2f}}}

# ============================================================================
# Changes
# ============================================================================

set base [dict create \
    floorplan {width 20.0 places {input column load top}} \
    junctions {M1 {ad 0.1 as 0.1 pd 1.0 ps 1.0} M2 {ad 0.2 as 0.2 pd 2.0 ps 2.0}} \
    units     {M1 1 M2 4} \
    ground    {a 10.0 b 4.0 c 1.0} \
    couple    {{a b} 2.0 {b c} 1.0}]

proc changed {args} {
    global base
    set new $base
    foreach {path value} $args {
        if {$value eq "-"} {
            dict unset new {*}$path
        } else {
            dict set new {*}$path $value
        }
    }
    return [::adasize::parasitics::changes $base $new]
}

test parasitics-changes-none {equal reports have no change} -body {
    ::adasize::parasitics::changes $base $base
} -result {devices {} nets {} floorplan 0 greatest {}}

test parasitics-changes-junction {a changed junction names its device only} -body {
    changed {junctions M2 ps} 2.5
} -result {devices M2 nets {} floorplan 0 greatest {}}

test parasitics-total {the wiring of a net is its ground and every coupling it takes part in} -body {
    set report {ground {g 2.0 a 9.0} couple {{a g} 1.0 {g vss} 0.5 {a s} 4.0}}
    list [::adasize::parasitics::net_total $report g] [::adasize::parasitics::net_total $report h]
} -result {3.5 0.0}

test parasitics-changes-units {a device drawn with more units is named} -body {
    changed {units M2} 5
} -result {devices M2 nets {} floorplan 0 greatest {}}

test parasitics-changes-devices {devices in one report only are named} -body {
    changed {junctions M1} - {junctions M0} {ad 0 as 0 pd 0 ps 0}
} -result {devices {M0 M1} nets {} floorplan 0 greatest {}}

test parasitics-changes-greater-first {the greater change is on the first name} -body {
    changed {ground a} 5.0 {ground b} 5.0
} -result {devices {} nets {a b} floorplan 0 greatest {a 0.5}}

test parasitics-changes-greater-second {the greater change is on the second name} -body {
    changed {ground a} 8.0 {ground b} 2.0
} -result {devices {} nets {a b} floorplan 0 greatest {b 0.5}}

test parasitics-changes-tie {a tie goes to the first name in sorted order} -body {
    changed {ground c} 2.0 {couple {a b}} 4.0
} -result {devices {} nets {a b c} floorplan 0 greatest {a/b 0.5}}

test parasitics-changes-old-only {a coupling in the old report only counts as a whole change} -body {
    changed {couple {b c}} - {ground a} 12.5
} -result {devices {} nets {a b c} floorplan 0 greatest {b/c 1.0}}

test parasitics-changes-new-only {a ground in the new report only counts as a whole change} -body {
    changed {ground d} 0.5 {couple {a b}} 1.0
} -result {devices {} nets {a b d} floorplan 0 greatest {d 1.0}}

test parasitics-changes-width {a new width changes the floorplan} -body {
    changed {floorplan width} 21.0
} -result {devices {} nets {} floorplan 1 greatest {}}

test parasitics-changes-places {a moved group changes the floorplan} -body {
    changed {floorplan places} {input top load top}
} -result {devices {} nets {} floorplan 1 greatest {}}

file delete -force -- $scratch
cleanupTests
