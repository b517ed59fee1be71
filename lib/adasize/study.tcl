# ============================================================================
# study.tcl            slew-model study over I_2 and C_c
# ============================================================================

namespace eval ::adasize::study {
    variable corner tt_27

    # Sweep of each block. The central block sweeps C_m in place of C_c,
    # and also its tuning current, at its sized I_2 and C_m.
    variable currents      {1e-6 2e-6 4e-6 8e-6 16e-6}
    variable capacitances  {1e-13 5e-13 1e-12 2e-12 4e-12}
    variable tuning        {0.25 0.5 1 2}

    # Three points on each side of I_2 = (1 + C_L/C_c) I_1 at the sized
    # I_1, at ratios 0.59 to 1.78 of that bound
    variable ci_points {
        {8e-6 1e-12} {16e-6 1e-12}
        {4e-6 2e-12} {8e-6 2e-12}
        {2e-6 4e-12} {4e-6 4e-12}
    }

    variable models {
        miller_ota {two_stage}
        cmult_ota  {coded starved}
    }
    variable edges {rise fall}
    variable prefix adasize:prediction:slew

    # Columns of the data file, in order
    variable columns {
        block point i2_ua cap_pf cp_ff itune_ua k i1_rise_ua i1_fall_ua
        edge model rule validity predicted measured gap_pct miss
        settle_us dip_mv status run
    }
}

# ============================================================================
# Points
# ============================================================================

proc ::adasize::study::Short {value scale} {
    return [::adasize::netlist::number [expr {$value / $scale}]]
}

proc ::adasize::study::grid_point {block i2 cap} {
    set letter [expr {$block eq "cmult_ota" ? "cm" : "cc"}]
    return [dict create name "i2_[Short $i2 1e-6]u_${letter}_[Short $cap 1e-12]p" \
        i2 $i2 cap $cap itune ""]
}

# The points of a block. Grid points leave the tuning current as sized, and
# tuning points leave I_2 and C_m as sized.
proc ::adasize::study::points {block set spec} {
    variable currents
    variable capacitances
    variable tuning
    variable ci_points
    set result {}
    switch -- $set {
        full {
            foreach cap $capacitances {
                foreach i2 $currents {
                    lappend result [grid_point $block $i2 $cap]
                }
            }
            if {$block eq "cmult_ota"} {
                set nominal [dict get $spec itune]
                foreach factor $tuning {
                    set itune [expr {$factor * $nominal}]
                    lappend result [dict create name "itune_[Short $itune 1e-6]u" \
                        i2 "" cap "" itune $itune]
                }
            }
        }
        ci {
            foreach entry $ci_points {
                lappend result [grid_point $block {*}$entry]
            }
        }
        default {
            return -code error "adasize: unknown point set '$set' (full or ci)"
        }
    }
    return $result
}

# Every key that a full sweep of the block can miss
proc ::adasize::study::keys {block spec} {
    variable models
    variable edges
    set keys {}
    foreach point [points $block full $spec] {
        foreach edge $edges {
            foreach model [dict get $models $block] {
                lappend keys [Key $block [dict get $point name] $edge $model]
            }
        }
    }
    return $keys
}

proc ::adasize::study::Key {block point edge model} {
    variable prefix
    set key "$prefix:$block:$point:$edge"
    if {$model ne "two_stage"} {
        append key ":$model"
    }
    return $key
}

# ============================================================================
# Copies of the block
# ============================================================================

# Sizes of a point. Each sink unit carries iref, and M5 keeps one unit for
# each sink unit, so the output stage keeps its current density.
proc ::adasize::study::copy {sizes spec point} {
    set block [dict get $sizes cell]
    set iref [dict get $spec iref]
    set capacitor [expr {$block eq "cmult_ota" ? "CM" : "CC"}]
    set i2 [dict get $point i2]
    if {$i2 ne ""} {
        set units [expr {round($i2 / $iref)}]
        if {$units < 1 || abs($units * $iref - $i2) > 1e-6 * $i2} {
            return -code error "adasize: I_2 of [::adasize::util::format_number $i2] A is not a whole number of sink units of [::adasize::util::format_number $iref] A"
        }
        dict set sizes devices M6 units $units
        dict set sizes devices M5 units $units
    }
    set cap [dict get $point cap]
    if {$cap ne ""} {
        set side [::adasize::sizing::mim_side $cap]
        dict set sizes devices $capacitor w $side
        dict set sizes devices $capacitor l $side
    }
    return $sizes
}

# The tuning current of a point, or the spec's where it leaves it
proc ::adasize::study::Tuning {spec point} {
    if {[dict get $point itune] ne ""} {
        return [dict get $point itune]
    }
    if {[dict exists $spec itune]} {
        return [dict get $spec itune]
    }
    return ""
}

# ============================================================================
# Decks
# ============================================================================

proc ::adasize::study::Cells {sizes} {
    set netlists [::adasize::netlist::render_cells $sizes "adasize study slew"]
    set cell [dict get $sizes cell]
    set others {}
    dict for {name text} $netlists {
        if {$name ne $cell} {
            lappend others $text
        }
    }
    return [list [dict get $netlists $cell] [join $others \n]]
}

proc ::adasize::study::step_deck {spec block cells} {
    variable corner
    set template [file join $::adasize::benches::templates step.sp]
    set text [::adasize::benches::render $template $block $spec "adasize study slew"]
    return [::adasize::datasheet::schematic_deck $text "" $corner [join $cells \n]]
}

# Operating points of the copy. Without vx the block sits in unity feedback
# and prints node X. With vx, X is held there, as the Miller current holds
# it during a slew, and the tail current is printed with vinn a half step
# under vref (rising output) and a half step over it (falling output), as
# in review finding T3.
proc ::adasize::study::op_deck {spec block cells itune vx} {
    variable corner
    set step_size $::adasize::sizing::step_size
    lassign $cells top subcells
    set vref [dict get $spec vref]
    set lines [list "$block operating point of the slew study at $corner" \
        [::adasize::ngspice::corner_models $corner]]
    if {$subcells ne ""} {
        lappend lines $subcells
    }
    lappend lines "vsup vdd 0 [::adasize::util::format_number [dict get $spec supply]]" "vgnd vss 0 0"
    lappend lines "iref vdd ibias [::adasize::util::format_number [dict get $spec iref]]"
    if {$itune ne ""} {
        lappend lines "itn vdd itune [::adasize::util::format_number $itune]"
    }
    lappend lines "cl vout 0 [::adasize::util::format_number [dict get $spec cload]]"
    lappend lines "vinp vinp 0 [::adasize::util::format_number $vref]"
    set low  [::adasize::util::format_number [expr {$vref - $step_size / 2.0}]]
    set high [::adasize::util::format_number [expr {$vref + $step_size / 2.0}]]
    if {$vx eq ""} {
        lappend lines "vfb vinn vout 0"
    } else {
        lappend lines "vinn vinn 0 $low" "vhold x 0 [::adasize::util::format_number $vx]"
    }
    set body [::adasize::multiplier::Body $top]
    lappend lines $body ".control" "set num_threads=1" "op"
    if {$vx eq ""} {
        lappend lines "let vx = v(x)" {echo "vx = $&vx"}
    } else {
        set units [::adasize::multiplier::Units $body xm7]
        if {$units eq {}} {
            return -code error "adasize: the netlist of $block has no tail units XM7_*"
        }
        foreach {edge command} [list rise "" fall "alter vinn = $high"] {
            if {$command ne ""} {
                lappend lines $command "op"
            }
            lappend lines "let i1_$edge = 0"
            foreach unit $units {
                lappend lines "let i1_$edge = i1_$edge + @m.$unit.msky130_fd_pr__nfet_01v8\[id\]"
            }
            lappend lines "echo \"i1_$edge = \$&i1_$edge\""
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# ============================================================================
# Predictions
# ============================================================================

# Inputs of equation (24) at a tail current, from the copy's pair and M4
proc ::adasize::study::terms {sizes i1} {
    variable corner
    foreach name {M1 M4} {
        if {![dict exists $sizes devices $name]} {
            return -code error "adasize: the sizes of [dict get $sizes cell] have no $name"
        }
    }
    return [::adasize::sizing::triode_inputs [dict get $sizes devices M1] \
        [dict get $sizes devices M4] $corner $i1]
}

# Both edges of the two-stage model with the first stage's current on each
# edge and the slewing capacitance cc. The rising edge is I_1/C_c, and the
# falling edge is the classic I_1/C_c or the triode-limited SR_N^- that the
# validity condition selects. Slews in V/s.
proc ::adasize::study::two_stage {sizes i1_rise i1_fall i2 cl cc rc} {
    set given [dict create i1 $i1_fall i2 $i2 cl $cl cc $cc]
    set validity [expr {$i2 / ((1.0 + $cl / $cc) * $i1_fall)}]
    if {![::adasize::equations::classic_valid $i1_fall $i2 $cl $cc]} {
        set given [dict merge $given [terms $sizes $i1_fall] [dict create rc $rc]]
    }
    set fall [::adasize::equations::slew_fall $given]
    return [dict create \
        rise [dict create sr [::adasize::equations::slew_first $i1_rise $cc] rule first_stage validity ""] \
        fall [dict create sr [dict get $fall sr] rule [dict get $fall model] validity $validity]]
}

# Predictions of one point from its operating point. The reference has one
# model. The central block has the coded rule of the multiplier paper,
# which slews the physical C_m + C_p while the tuning current stays under
# (1 + K) I_ss and C_m + C_eq otherwise, and the starved rule, which takes
# I_tune off the first stage's current and leaves C_p out.
proc ::adasize::study::predict {sizes spec op} {
    set block [dict get $sizes cell]
    set devices [dict get $sizes devices]
    set cl [dict get $spec cload]
    set i2 [expr {[dict get $devices M6 units] * [dict get $spec iref]}]
    set rc [::adasize::sizing::xhigh_resistance [dict get $devices RZ l]]
    dict with op {}

    if {$block eq "miller_ota"} {
        set cc [::adasize::sizing::mim_capacitance [dict get $devices CC w] [dict get $devices CC l]]
        return [dict create two_stage [two_stage $sizes $i1_rise $i1_fall $i2 $cl $cc $rc]]
    }

    set cm [::adasize::sizing::mim_capacitance [dict get $devices CM w] [dict get $devices CM l]]
    set cp_size [dict get $sizes subcells cap_multiplier CP]
    set cp [::adasize::sizing::mim_capacitance [dict get $cp_size w] [dict get $cp_size l]]

    # coded rule (Slew Rate Enhancement Technique, section 3)
    if {[::adasize::equations::slew_enhanced $itune $k $i1_rise]} {
        set cs [expr {$cm + $cp}]
    } else {
        set cs [expr {$cm + [::adasize::equations::c_eq $cp $k]}]
    }
    set result [dict create coded [two_stage $sizes $i1_rise $i1_fall $i2 $cl $cs $rc]]

    # starved rule (adasize architecture, section 7.3, review finding T3)
    set rise [expr {$i1_rise - $itune}]
    set fall [expr {$i1_fall - $itune}]
    if {$rise <= 0.0 || $fall <= 0.0} {
        set none [dict create sr 0.0 rule no_current validity ""]
        dict set result starved [dict create rise $none fall $none]
    } else {
        dict set result starved [two_stage $sizes $rise $fall $i2 $cl $cm $rc]
    }
    return $result
}

# K of a point at the typical corner, from K at 1 kHz of the sizing at the
# nominal tuning current. K follows I_tune/(2 I_S) in weak inversion, so it
# is scaled with the tuning current. It only selects the coded rule's
# capacitance, where (1 + K) I_ss is some hundred times I_tune.
proc ::adasize::study::Factor {sizes spec itune} {
    variable corner
    if {![dict exists $sizes design corners $corner k_low]} {
        return -code error "adasize: the sizes of cmult_ota hold no K at 1 kHz (k_low) at $corner"
    }
    return [expr {[dict get $sizes design corners $corner k_low] * $itune / [dict get $spec itune]}]
}

# ============================================================================
# Runs
# ============================================================================

# Operating points and step runs of the points, each in its own folder
# under out. Returns one entry a point: its sizes, operating point, bench
# figures, or the reason it failed.
proc ::adasize::study::run {spec sizes points out} {
    set block [dict get $sizes cell]
    set entries {}
    set jobs {}
    foreach point $points {
        set name [dict get $point name]
        set copy [copy $sizes $spec $point]
        set itune [Tuning $spec $point]
        set point_spec $spec
        if {$itune ne ""} {
            dict set point_spec itune $itune
        }
        set cells [Cells $copy]
        set folder [file join $out $name]
        dict set entries $name [dict create point $point sizes $copy spec $point_spec \
            cells $cells itune $itune folder $folder status ok]
        lappend jobs [list $name/vx [op_deck $point_spec $block $cells $itune ""] [file join $folder op]]
        lappend jobs [list $name/step [step_deck $point_spec $block $cells] [file join $folder step]]
    }

    # node X in unity feedback, and the steps meanwhile
    set states [::adasize::ngspice::run_all $jobs]
    set jobs {}
    dict for {name entry} $entries {
        set outcome [Outcome $states $name/vx {vx}]
        if {[dict exists $outcome problem]} {
            dict set entries $name status "failed: operating point: [dict get $outcome problem]"
            continue
        }
        lappend jobs [list $name/edge [op_deck [dict get $entry spec] $block [dict get $entry cells] \
            [dict get $entry itune] [dict get $outcome vx]] [file join [dict get $entry folder] edge]]
    }
    set edges [::adasize::ngspice::run_all $jobs]

    dict for {name entry} $entries {
        set step [Outcome $states $name/step {slew_rise_v_per_us slew_fall_v_per_us}]
        if {[dict exists $step problem]} {
            set status "failed: step: [dict get $step problem]"
            if {[dict get $entry status] eq "ok"} {
                dict set entries $name status $status
            } else {
                dict append entries $name status "; $status"
            }
            continue
        }
        dict set entries $name measured $step
        if {[dict get $entry status] ne "ok"} {
            continue
        }
        set edge [Outcome $edges $name/edge {i1_rise i1_fall}]
        if {[dict exists $edge problem]} {
            dict set entries $name status "failed: edge currents: [dict get $edge problem]"
            continue
        }
        set op [dict create i1_rise [dict get $edge i1_rise] i1_fall [dict get $edge i1_fall] \
            itune [dict get $entry itune] k ""]
        if {$block eq "cmult_ota"} {
            dict set op k [Factor $sizes $spec [dict get $entry itune]]
        }
        dict set entries $name op $op
        if {[catch {predict [dict get $entry sizes] $spec $op} predicted]} {
            dict set entries $name status "failed: prediction: $predicted"
            continue
        }
        dict set entries $name predicted $predicted
    }
    return $entries
}

# Figures of one job, or the problem that leaves it without them. The
# output is kept beside the deck.
proc ::adasize::study::Outcome {states name required} {
    if {![dict exists $states $name]} {
        return [dict create problem "the run never started"]
    }
    set job [dict get $states $name]
    set text [dict get $job stdout]
    if {[file isdirectory [dict get $job rundir]]} {
        ::adasize::util::write_atomic [file join [dict get $job rundir] output.txt] $text
    }
    if {[dict get $job state] ne "done"} {
        return [dict create problem "[dict get $job rundir]: [dict get $job problem]"]
    }
    return [figures $text $required]
}

# Required figures of an output text, or the problem with them
proc ::adasize::study::figures {text required} {
    if {[catch {::adasize::ngspice::figures $text} values]} {
        return [dict create problem $values]
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            return [dict create problem "no $name in the output"]
        }
    }
    return $values
}

# ============================================================================
# Comparison and check
# ============================================================================

# One row for each point, edge and model. A failed point keeps its rows,
# with no figures and its reason as status.
proc ::adasize::study::rows {block entries} {
    variable models
    variable edges
    set rows {}
    dict for {name entry} $entries {
        set point [dict get $entry point]
        set sizes [dict get $entry sizes]
        set devices [dict get $sizes devices]
        set capacitor [expr {$block eq "cmult_ota" ? "CM" : "CC"}]
        set base [dict create block $block point $name \
            i2_ua [Short [expr {[dict get $devices M6 units] * [dict get $entry spec iref]}] 1e-6] \
            cap_pf [format %.4f [expr {1e12 * [::adasize::sizing::mim_capacitance \
                [dict get $devices $capacitor w] [dict get $devices $capacitor l]]}]] \
            cp_ff "" itune_ua "" k "" i1_rise_ua "" i1_fall_ua "" \
            settle_us "" dip_mv "" status [dict get $entry status] \
            run [::adasize::flow::relative [dict get $entry folder]]]
        if {$block eq "cmult_ota"} {
            set cp [dict get $sizes subcells cap_multiplier CP]
            dict set base cp_ff [format %.2f [expr {1e15 * [::adasize::sizing::mim_capacitance [dict get $cp w] [dict get $cp l]]}]]
            dict set base itune_ua [format %.4f [expr {1e6 * [dict get $entry itune]}]]
        }
        if {[dict exists $entry op]} {
            set op [dict get $entry op]
            dict set base i1_rise_ua [format %.4f [expr {1e6 * [dict get $op i1_rise]}]]
            dict set base i1_fall_ua [format %.4f [expr {1e6 * [dict get $op i1_fall]}]]
            if {[dict get $op k] ne ""} {
                dict set base k [format %.1f [dict get $op k]]
            }
        }
        if {[dict exists $entry measured]} {
            foreach figure {settle_us dip_mv} {
                if {[dict exists $entry measured $figure]} {
                    dict set base $figure [format %.3f [dict get $entry measured $figure]]
                }
            }
        }
        foreach edge $edges {
            foreach model [dict get $models $block] {
                set row [dict merge $base [dict create edge $edge model $model rule "" validity "" \
                    predicted "" measured "" gap_pct "" miss ""]]
                if {[dict get $entry status] eq "ok"} {
                    set prediction [dict get $entry predicted $model $edge]
                    set predicted [expr {1e-6 * [dict get $prediction sr]}]
                    set measured [dict get $entry measured slew_${edge}_v_per_us]
                    set gap [::adasize::datasheet::gap $predicted $measured linear]
                    dict set row rule [dict get $prediction rule]
                    if {[dict get $prediction validity] ne ""} {
                        dict set row validity [format %.3f [dict get $prediction validity]]
                    }
                    dict set row predicted [format %.4f $predicted]
                    dict set row measured [format %.4f $measured]
                    dict set row gap_pct [format %+.1f [expr {100.0 * $gap}]]
                    dict set row miss [expr {[::adasize::datasheet::is_miss $gap] ? "yes" : "no"}]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# Rows adasize:prediction:slew:... of the pending list, with their reasons.
# A key of the block at hand must name a point, edge and model of its full
# sweep, and a key of another block must be of its form.
proc ::adasize::study::listed {pending block known} {
    variable prefix
    variable models
    variable edges
    if {![file readable $pending]} {
        return -code error "adasize: the pending list $pending is missing"
    }
    set result {}
    foreach line [split [::adasize::util::read_text $pending] \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {![string match "$prefix:*" $key]} {
            continue
        }
        set parts [split [string range $key [string length $prefix:] end] :]
        lassign $parts owner point edge model
        if {$model eq ""} {
            set model two_stage
        }
        if {$owner eq $block ? $key ni $known
                : (![dict exists $models $owner] || [llength $parts] > 4 || $point eq ""
                   || $edge ni $edges || $model ni [dict get $models $owner])} {
            return -code error "adasize: $pending lists $key, which names no point, edge and model of the slew study"
        }
        if {[dict exists $result $key]} {
            return -code error "adasize: $pending lists $key twice"
        }
        set reason [string trim [string range $line [string length $key] end]]
        if {$reason eq ""} {
            return -code error "adasize: $pending lists $key without a reason"
        }
        dict set result $key $reason
    }
    return $result
}

# The rows of this run against the pending list. Returns the message of
# every difference, empty when the two agree. A failed point is always a
# problem, listed or not.
proc ::adasize::study::check {rows listed} {
    set failed {}
    set unlisted {}
    set met {}
    foreach row $rows {
        set key [Key [dict get $row block] [dict get $row point] [dict get $row edge] [dict get $row model]]
        if {[dict get $row status] ne "ok"} {
            set failure "[dict get $row block] [dict get $row point]: [dict get $row status]"
            if {$failure ni $failed} {
                lappend failed $failure
            }
            continue
        }
        switch -- [dict get $row miss] {
            yes {
                if {![dict exists $listed $key]} {
                    lappend unlisted "$key ([dict get $row gap_pct] %)"
                }
            }
            no {
                if {[dict exists $listed $key]} {
                    lappend met "$key ([dict get $row gap_pct] %)"
                }
            }
            default {
                return -code error "adasize: row $key has no verdict: '[dict get $row miss]'"
            }
        }
    }
    set problems {}
    if {$failed ne {}} {
        lappend problems "points that failed: [join $failed {; }]"
    }
    if {$unlisted ne {}} {
        lappend problems "prediction misses not in signoff/pending: [join $unlisted {; }]"
    }
    if {$met ne {}} {
        lappend problems "listed prediction misses that are now met: [join $met {; }]"
    }
    return $problems
}

# The row with the largest gap of each model and edge, ties to the first
proc ::adasize::study::worst {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row gap_pct] eq ""} {
            continue
        }
        set id [list [dict get $row block] [dict get $row model] [dict get $row edge]]
        if {![dict exists $result $id]
                || abs([dict get $row gap_pct]) > abs([dict get $result $id gap_pct])} {
            dict set result $id $row
        }
    }
    return $result
}

# ============================================================================
# Data file
# ============================================================================

proc ::adasize::study::csv_text {rows source} {
    variable columns
    set lines [list "# Written by adasize study slew $source. Do not edit." [join $columns ,]]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string match {*[,"]*} $value] || [string match "*\n*" $value]} {
                set value "\"[string map {\" \"\"} $value]\""
            }
            lappend cells $value
        }
        lappend lines [join $cells ,]
    }
    return "[join $lines \n]\n"
}

proc ::adasize::study::read_csv {path} {
    variable columns
    package require csv
    set text [::adasize::util::read_text $path]
    set rows {}
    set header ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {::csv::split $line} cells]} {
            return -code error "adasize: $path line $number is not CSV: $cells"
        }
        if {$header eq ""} {
            if {[join $cells ,] ne [join $columns ,]} {
                return -code error "adasize: $path has the columns '[join $cells ,]', not '[join $columns ,]'"
            }
            set header $cells
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            return -code error "adasize: $path line $number has [llength $cells] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns cell $cells {
            dict set row $column $cell
        }
        if {[dict get $row status] eq "ok"} {
            foreach column {predicted measured gap_pct} {
                if {![::adasize::util::is_finite [dict get $row $column]]} {
                    return -code error "adasize: $path line $number: $column is not a number: '[dict get $row $column]'"
                }
            }
            if {[dict get $row miss] ni {yes no}} {
                return -code error "adasize: $path line $number: miss is '[dict get $row miss]', not yes or no"
            }
        }
        lappend rows $row
    }
    if {$header eq ""} {
        return -code error "adasize: $path has no header line"
    }
    if {$rows eq {}} {
        return -code error "adasize: $path holds no rows"
    }
    return $rows
}

# ============================================================================
# Command
# ============================================================================

# Runs the points of one block, writes the data file and checks the misses
# against the pending list. The data file is written before the check, so
# a failed check keeps it.
proc ::adasize::study::slew {spec_path set out {pending ""}} {
    if {$pending eq ""} {
        set pending [file join [::adasize::util::root] signoff pending]
    }
    variable models
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    if {![dict exists $models $block]} {
        return -code error "adasize: block $block has no slew study"
    }
    set sizes [::adasize::flow::read_sizes [file join $out size $block.dict]]
    set listed [listed $pending $block [keys $block $spec]]

    set folder [file join $out study slew $block]
    set entries [run $spec $sizes [points $block $set $spec] $folder]
    set rows [rows $block $entries]
    set source "[::adasize::flow::relative $spec_path] -points $set -out [::adasize::flow::relative $out]"
    set path [file join $out study slew $block.csv]
    ::adasize::util::write_atomic $path [csv_text $rows $source]

    set problems [check $rows $listed]
    set summary [Summary $block $rows]
    if {$problems ne {}} {
        return -code error "$summary\nslew study $block: FAIL: [join $problems {. }]"
    }
    return "$summary\nslew study $block: PASS ($path)"
}

proc ::adasize::study::Summary {block rows} {
    set lines {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            lappend lines [format "%-10s %-18s %-4s %-8s %s" $block [dict get $row point] \
                [dict get $row edge] [dict get $row model] [dict get $row status]]
            continue
        }
        lappend lines [format "%-10s %-18s %-4s %-8s %-12s predicted %7.4f measured %7.4f V/us gap %6s %% %s" \
            $block [dict get $row point] [dict get $row edge] [dict get $row model] [dict get $row rule] \
            [dict get $row predicted] [dict get $row measured] [dict get $row gap_pct] \
            [expr {[dict get $row miss] eq "yes" ? "miss" : ""}]]
    }
    return [join $lines \n]
}

# ============================================================================
# Report
# ============================================================================

namespace eval ::adasize::study {
    variable blocks {miller_ota cmult_ota}

    # Plot series: block, model and rule of the rows, with their label,
    # point type and colour. Filled marks follow I_1, open ones (24).
    variable series {
        {miller_ota two_stage first_stage} {{reference, I_1/C_c}                5 dark-orange}
        {miller_ota two_stage classic}     {{reference, classic I_1/C_c}        5 dark-orange}
        {miller_ota two_stage triode}      {{reference, triode (24)}            4 dark-orange}
        {cmult_ota coded first_stage}      {{central, coded rule}               7 web-blue}
        {cmult_ota coded classic}          {{central, coded rule, classic}      7 web-blue}
        {cmult_ota coded triode}           {{central, coded rule, triode (24)}  6 web-blue}
        {cmult_ota starved first_stage}    {{central, starved rule}             9 dark-green}
        {cmult_ota starved classic}        {{central, starved rule, classic}    9 dark-green}
        {cmult_ota starved triode}         {{central, starved rule, triode (24)} 8 dark-green}
    }
}

proc ::adasize::study::Source {path} {
    set text [::adasize::util::read_text $path]
    set first [lindex [split $text \n] 0]
    if {![regexp {^# Written by (adasize study slew .*)\. Do not edit\.$} $first -> command]} {
        return -code error "adasize: $path does not begin with the line of the run that wrote it"
    }
    return $command
}

# gnuplot script of one edge, with the data inline
proc ::adasize::study::plot_script {rows edge output} {
    variable series
    set title [expr {$edge eq "rise" ? "Rising edge" : "Falling edge"}]
    set lines [list \
        "set terminal svg size 860,520 font 'sans,11' noenhanced" \
        "set output '$output'" \
        "set title '$title of the 1 V step, tt 27 C'" \
        "set logscale xy" \
        "set xrange \[0.03:30\]" "set yrange \[0.03:30\]" \
        "set xlabel 'predicted slew (V/us)'" "set ylabel 'measured slew (V/us)'" \
        "set key outside right top box" "set grid" "set size ratio -1"]
    set plots [list "x title 'measured = predicted' lc rgb 'black' dt 1" \
        "x/1.25 title '25 % bounds' lc rgb 'gray40' dt 2" \
        "x/0.75 notitle lc rgb 'gray40' dt 2"]
    set index 0
    foreach {id style} $series {
        lassign $id block model rule
        lassign $style label type colour
        set data {}
        foreach row $rows {
            if {[dict get $row edge] ne $edge || [dict get $row block] ne $block
                    || [dict get $row model] ne $model || [dict get $row rule] ne $rule
                    || [dict get $row status] ne "ok" || [dict get $row predicted] <= 0} {
                continue
            }
            lappend data "[dict get $row predicted] [dict get $row measured]"
        }
        if {$data eq {}} {
            continue
        }
        incr index
        lappend lines "\$series$index << EOD" {*}$data EOD
        lappend plots "\$series$index using 1:2 title '$label' with points pt $type ps 1.1 lc rgb '$colour'"
    }
    lappend lines "plot [join $plots ", \\\n     "]" "unset output" ""
    return [join $lines \n]
}

# Runs gnuplot on the script and marks the SVG as generated
proc ::adasize::study::plot {rows edge path note} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        return -code error "adasize: gnuplot not found on PATH, so the plots of the slew study cannot be drawn"
    }
    file mkdir [file dirname $path]
    set temp "$path.[pid].tmp"
    set script [plot_script $rows $edge $temp]
    if {[catch {exec {*}$gnuplot << $script} message]} {
        file delete -force $temp
        return -code error "adasize: gnuplot failed on the $edge plot: $message"
    }
    set text [::adasize::util::read_text $temp]
    file delete -force $temp
    set lines [split $text \n]
    if {![string match {<\?xml*} [lindex $lines 0]]} {
        return -code error "adasize: gnuplot wrote no SVG for the $edge plot"
    }
    set lines [linsert $lines 1 "<!-- $note -->"]
    ::adasize::util::write_atomic $path [join $lines \n]
    return $path
}

proc ::adasize::study::Select {rows block args} {
    set result {}
    foreach row $rows {
        if {[dict get $row block] ne $block} {
            continue
        }
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend result $row
        }
    }
    return $result
}

# Figures of a row as shown in the tables
proc ::adasize::study::Shown {row} {
    if {[dict get $row status] ne "ok"} {
        return [list "failed" "" "" ""]
    }
    set rule [string map {first_stage "I_1/C" classic classic triode "(24)" no_current "none"} [dict get $row rule]]
    return [list $rule [dict get $row predicted] [dict get $row measured] \
        "[dict get $row gap_pct][expr {[dict get $row miss] eq "yes" ? " miss" : ""}]"]
}

# Points within 25 % on each side of the validity condition. The side of a
# point is that of its falling edge under the same model.
proc ::adasize::study::Counts {rows block model} {
    set result {}
    foreach side {classic triode} {
        foreach edge {rise fall} {
            dict set result $side $edge {0 0}
        }
    }
    set sides {}
    foreach row [Select $rows $block model $model edge fall] {
        if {[dict get $row validity] ne ""} {
            dict set sides [dict get $row point] [expr {[dict get $row validity] > 1.0 ? "classic" : "triode"}]
        }
    }
    foreach row [Select $rows $block model $model] {
        set point [dict get $row point]
        if {![dict exists $sides $point]} {
            continue
        }
        set side [dict get $sides $point]
        lassign [dict get $result $side [dict get $row edge]] within total
        incr total
        if {[dict get $row status] eq "ok" && [dict get $row miss] eq "no"} {
            incr within
        }
        dict set result $side [dict get $row edge] [list $within $total]
    }
    return $result
}

proc ::adasize::study::report {data doc {pending ""}} {
    variable blocks
    if {$pending eq ""} {
        set pending [file join [::adasize::util::root] signoff pending]
    }
    set rows {}
    set sources {}
    foreach block $blocks {
        set path [file join $data $block.csv]
        lappend rows {*}[read_csv $path]
        dict set sources $block [list [::adasize::flow::relative $path] [Source $path]]
    }
    set reasons [listed $pending "" {}]

    set target [file join $doc slew_study.rst]
    set plots {}
    foreach edge {rise fall} {
        set path [file join $doc slew_study $edge.svg]
        plot $rows $edge $path "Generated by adasize study report (lib/adasize/study.tcl) with gnuplot from [join [lmap block $blocks {lindex [dict get $sources $block] 0}] { and }]. Do not edit."
        lappend plots $edge slew_study/$edge.svg
    }
    set text [render $rows $sources $reasons $plots]
    ::adasize::util::write_atomic $target $text
    return $target
}

proc ::adasize::study::render {rows sources reasons plots} {
    set limit $::adasize::datasheet::limit
    set lines [list [string repeat = 16] "Slew-model study" [string repeat = 16] ""]
    lappend lines "Generated by \`\`adasize study report\`\` (lib/adasize/study.tcl) from the data files" \
        "of \`\`make study\`\`. Do not edit. Rerun \`\`make study\`\` after a change to a block, its" \
        "step bench or the slew equations." ""

    # design
    lappend lines {*}[::adasize::datasheet::Title "1. Design of the study" =]
    lappend lines {*}[Paragraphs design]

    set table {}
    foreach {block entry} $sources {
        lassign $entry path command
        lappend table [list $block "\`\`$path\`\`" "\`\`$command\`\`"]
    }
    lappend lines {*}[::adasize::datasheet::Table "Each data file was written by the run given below." \
        "16 34 50" {Block {Data file} Run} $table]

    lappend lines {*}[::adasize::datasheet::Title "2. Models" =]
    lappend lines {*}[Paragraphs models]
    lappend lines {*}[::adasize::datasheet::Table "The prediction of each model and edge is given below." \
        "16 10 44 30" {Model Edge Prediction Source} {
            {Reference rise {I_1,rise/C_c} {Analytical Model for the Slewing Behavior, section 1}}
            {Reference fall {I_1,fall/C_c where I_2 > (1 + C_L/C_c) I_1,fall, otherwise SR_N^- of equation (24)} {same, equation (7) and section 2}}
            {{Central, coded} {both} {the reference's model with C_c = C_m + C_p while I_tune < (1 + K) I_1, and C_m + C_p (1 + K) otherwise} {Slew Rate Enhancement Technique, section 3}}
            {{Central, starved} {both} {the reference's model with C_c = C_m and I_1 - I_tune on each edge} {adasize architecture, section 7.3}}
        }]

    # reference
    lappend lines {*}[::adasize::datasheet::Title "3. Reference OTA" =]
    set table {}
    foreach rise [Select $rows miller_ota edge rise] {
        set point [dict get $rise point]
        set fall [lindex [Select $rows miller_ota edge fall point $point] 0]
        lappend table [list [dict get $rise i2_ua] [dict get $rise cap_pf] [dict get $fall validity] \
            [dict get $rise i1_rise_ua] [dict get $rise i1_fall_ua] \
            {*}[lrange [Shown $rise] 1 end] {*}[Shown $fall]]
    }
    lappend lines {*}[::adasize::datasheet::Table "The predicted and measured slews of the reference, in V/us, with the gaps in %, are listed below.\
        The ratio is I_2/((1 + C_L/C_c) I_1,fall), so the classic model holds above 1." \
        "6 7 7 7 7 8 8 8 9 8 8 9" \
        {{I_2, uA} {C_c, pF} Ratio {I_1 rise, uA} {I_1 fall, uA} {Rise pred.} {Rise meas.} {Gap} {Fall model} {Fall pred.} {Fall meas.} {Gap}} $table]

    # central
    lappend lines {*}[::adasize::datasheet::Title "4. Central OTA" =]
    lappend lines {*}[Paragraphs central]
    foreach {model name} {coded "coded rule" starved "starved rule"} {
        set table {}
        foreach rise [Select $rows cmult_ota edge rise model $model] {
            set point [dict get $rise point]
            set fall [lindex [Select $rows cmult_ota edge fall point $point model $model] 0]
            lappend table [list [dict get $rise i2_ua] [dict get $rise cap_pf] [dict get $rise itune_ua] \
                [dict get $fall validity] {*}[lrange [Shown $rise] 1 end] {*}[Shown $fall]]
        }
        lappend lines {*}[::adasize::datasheet::Table "The predicted and measured slews of the central block under the $name, in V/us, with the gaps in %, are listed below." \
            "7 8 8 8 9 9 8 9 9 9 8" \
            {{I_2, uA} {C_m, pF} {I_tune, uA} Ratio {Rise pred.} {Rise meas.} {Gap} {Fall model} {Fall pred.} {Fall meas.} {Gap}} $table]
    }

    # counts
    lappend lines {*}[::adasize::datasheet::Title "5. Summary" =]
    set table {}
    foreach {block model label} {miller_ota two_stage Reference cmult_ota coded {Central, coded} cmult_ota starved {Central, starved}} {
        set counts [Counts $rows $block $model]
        foreach side {classic triode} {
            set cells [list $label [expr {$side eq "classic" ? "holds" : "fails"}]]
            foreach edge {rise fall} {
                lassign [dict get $counts $side $edge] within total
                lappend cells "$within of $total"
            }
            lappend table $cells
        }
    }
    lappend lines {*}[::adasize::datasheet::Table "The points within [expr {round($limit * 100)}] % of their measurement on each side of the validity condition are counted below." \
        "30 30 20 20" {Model {Validity condition} {Rising edge} {Falling edge}} $table]

    set table {}
    dict for {id row} [worst $rows] {
        lassign $id block model edge
        lappend table [list $block $model $edge [dict get $row point] [dict get $row predicted] \
            [dict get $row measured] [dict get $row gap_pct]]
    }
    lappend lines {*}[::adasize::datasheet::Table "The point of largest gap of each model and edge is given below." \
        "14 12 8 22 14 14 16" {Block Model Edge Point {Predicted, V/us} {Measured, V/us} {Gap, %}} $table]

    # misses
    lappend lines {*}[::adasize::datasheet::Title "6. Misses" =]
    set table {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            lappend table [list "[dict get $row block] [dict get $row point] [dict get $row edge]" "" [dict get $row status]]
            continue
        }
        if {[dict get $row miss] ne "yes"} {
            continue
        }
        set key [Key [dict get $row block] [dict get $row point] [dict get $row edge] [dict get $row model]]
        set reason [expr {[dict exists $reasons $key] ? [dict get $reasons $key] : "not listed"}]
        regsub {^[+-]?[0-9.]+ %; } $reason {} reason
        lappend table [list "\`\`$key\`\`" [dict get $row gap_pct] $reason]
    }
    if {$table eq {}} {
        lappend lines "Every prediction is within [expr {round($limit * 100)}] % of its measurement." ""
    } else {
        lappend lines {*}[::adasize::datasheet::Table "Each miss stands as a row of \`\`signoff/pending\`\` with the reason given there." \
            "34 10 56" {{Pending row} {Gap, %} Reason} $table]
    }

    # plots
    lappend lines {*}[::adasize::datasheet::Title "7. Plots" =]
    lappend lines {*}[Paragraphs plots]
    foreach {edge path} $plots {
        lappend lines ".. figure:: $path" "" "   [expr {$edge eq "rise" ? "Rising" : "Falling"}] edge: measured against predicted slew at every point." ""
    }
    return [join $lines \n]
}

proc ::adasize::study::Paragraphs {part} {
    switch -- $part {
        design {
            set text {
The study holds the slew equations that the tool codes against ngspice.
Each point is a copy of a sized block in which I_2 and the compensation
capacitor are changed and everything else is kept as sized. I_2 is set by
the number of sink units of M6, each of which carries I_ref (0.5 uA), and
M5 keeps one unit for each sink unit, so the output stage keeps its
current density. C_c of the reference, or C_m of the central block, is a
MiM square of the nearest side on the 5 nm grid. I_2 runs over 1, 2, 4, 8
and 16 uA and the capacitor over 0.1, 0.5, 1, 2 and 4 pF, so that the
validity condition I_2 > (1 + C_L/C_c) I_1 holds at some points and fails
at most. The central block also sweeps its tuning current over 0.25, 0.5,
1 and 2 times its nominal 0.5 uA at its sized I_2 and C_m.
|
Every point is run on the schematic at tt 27 C in three ngspice runs, each
with one thread in its own folder under ``build/study/slew/BLOCK/POINT/``.
An operating point in unity feedback gives the level of node X (``op``). A
second one holds X there, as the Miller current holds it during a slew,
and sums the tail current of M7 with ``vinn`` at 0.4 V and at 1.4 V
(``edge``). These are I_1 on the rising and on the falling edge, as in
review finding T3. The project's step bench (``step``) then measures each
edge of the 1 V step in inverting unity gain with the 5 pF load, as 0.6 V
over the time from 20 % to 80 % of the step.
|
A gap is the prediction less the measurement, over the measurement, and a
gap over 25 % is a miss. Each miss stands as a row
``adasize:prediction:slew:BLOCK:POINT:EDGE`` of ``signoff/pending`` with
its reason, and the central block's rows end in the model's name. The
check fails on a miss that is not listed, on a listed miss that is met, and
on every point whose run failed or whose edge never reached 80 % of the
step. CI runs six points of the reference that straddle the validity
condition (I_2 of 8 and 16 uA at 1 pF, 4 and 8 uA at 2 pF, and 2 and 4 uA
at 4 pF) through the same check, and the planted fault of the negative
edge is caught there.
            }
        }
        models {
            set text {
Equation (24) is evaluated with T_SL solved from equation (14) at the
output swing where linear settling starts, I_1/(beta g_m1) short of the
step with beta = 1/2. k_4 V_eff4 is g_m of M4 at I_1 on the falling edge
and V_THP is its V_SG less 2/(g_m/I_D), both from the gm/ID tables, g_m1
is that of the balanced pair from the same tables, and R_c is R_z from the
kit's resistor model. The printed form of p in equation (16) is kept.
            }
        }
        central {
            set text {
C_p and the sense branches of the central block stay as sized. K at 1 kHz
at the nominal tuning current is taken from the sizing at tt 27 C and
scaled with the tuning current, since K follows I_tune/(2 I_S) in weak
inversion. It only decides the coded rule's capacitance, and (1 + K) I_1
is about 150 uA against a tuning current of at most 1 uA, so every point
slews the physical C_m + C_p under that rule.
            }
        }
        plots {
            set text {
Each plot shows the measured slew of every point against its prediction
on logarithmic axes, with the 25 % bounds of the check. A point whose
prediction is zero is left out of the plots and stays in the tables.
            }
        }
        default {
            return -code error "adasize: no text for part $part"
        }
    }
    set lines {}
    foreach paragraph [split [string trim $text] |] {
        lappend lines {*}[split [string trim $paragraph] \n] ""
    }
    return $lines
}
