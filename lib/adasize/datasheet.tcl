# ============================================================================
# datasheet.tcl        predicted against measured figures of a block
# ============================================================================

namespace eval ::adasize::datasheet {
    # A gap over this fraction of the measured value is a miss
    variable limit 0.25

    # Each bench figure with its row name in signoff/pending, the unit and
    # scale it is shown in, and the sense in which it is worst
    variable figures {
        dc_gain_db         {row dc_gain         bench loop   unit dB   scale 1    format %.1f sense min kind db     label {DC gain}}
        ugf_hz             {row unity_gain_freq bench loop   unit kHz  scale 1e-3 format %.0f sense min kind linear label {Unity-gain frequency}}
        phase_margin_deg   {row phase_margin    bench loop   unit deg  scale 1    format %.1f sense min kind linear label {Phase margin}}
        slew_rise_v_per_us {row slew_rise       bench step   unit V/us scale 1    format %.3f sense min kind linear label {Slew rate, rising}}
        slew_fall_v_per_us {row slew_fall       bench step   unit V/us scale 1    format %.3f sense min kind linear label {Slew rate, falling}}
        idd_ua             {row supply_current  bench supply unit uA   scale 1    format %.2f sense max kind linear label {Supply current}}
        cc_pf              {row cc              bench cap    unit pF   scale 1    format %.3f sense min kind linear label {C_c}}
    }

    variable benches {loop step supply}
}

# ============================================================================
# Gaps and misses
# ============================================================================

# Signed gap of a prediction to its measurement, as a fraction of the
# measurement. A gain in dB is compared as the linear gain, so that 12 dB
# reads as the factor of 4 it is.
proc ::adasize::datasheet::gap {predicted measured kind} {
    foreach {name value} [list predicted $predicted measured $measured] {
        if {![::adasize::util::is_finite $value]} {
            return -code error "adasize: $name figure is not a number: '$value'"
        }
    }
    switch -- $kind {
        db {
            return [expr {pow(10.0, ($predicted - $measured) / 20.0) - 1.0}]
        }
        linear {
            if {$measured == 0.0} {
                return -code error "adasize: a measured figure of zero leaves no gap to compare"
            }
            return [expr {($predicted - $measured) / abs($measured)}]
        }
        default {
            return -code error "adasize: unknown figure kind '$kind'"
        }
    }
}

proc ::adasize::datasheet::is_miss {gap} {
    variable limit
    return [expr {abs($gap) > $limit}]
}

# Predicted and measured figures of every corner, with their gaps
proc ::adasize::datasheet::compare {predicted measured} {
    variable figures
    set result {}
    dict for {corner values} $measured {
        if {![dict exists $predicted $corner]} {
            return -code error "adasize: corner $corner is measured but not predicted"
        }
        dict for {figure row} $figures {
            foreach {side source} [list predicted $predicted measured $measured] {
                if {![dict exists $source $corner $figure]} {
                    return -code error "adasize: $side figure $figure is missing at $corner"
                }
            }
            set p [dict get $predicted $corner $figure]
            set m [dict get $measured $corner $figure]
            set g [gap $p $m [dict get $row kind]]
            dict set result $corner $figure [dict create predicted $p measured $m gap $g miss [is_miss $g]]
        }
    }
    return $result
}

# Worst measured value and largest gap of each figure over the corners,
# with the corners that hold them and the corners that miss
proc ::adasize::datasheet::summary {comparison} {
    variable figures
    if {[dict size $comparison] == 0} {
        return -code error "adasize: no corner was compared"
    }
    set result {}
    dict for {figure row} $figures {
        set measured {}
        set gaps {}
        set misses {}
        dict for {corner values} $comparison {
            set entry [dict get $values $figure]
            dict set measured $corner [dict create value [dict get $entry measured]]
            dict set gaps $corner [dict create value [expr {abs([dict get $entry gap])}]]
            if {[dict get $entry miss]} {
                lappend misses $corner
            }
        }
        lassign [::adasize::sizing::worst $measured value [dict get $row sense]] worst where
        lassign [::adasize::sizing::worst $gaps value max] largest at
        dict set result $figure [dict create worst $worst where $where \
            gap [dict get $comparison $at $figure gap] gap_corner $at misses $misses]
    }
    return $result
}

# ============================================================================
# Listed misses
# ============================================================================

# Rows adasize:prediction:BLOCK:ROW of the pending list
proc ::adasize::datasheet::listed {pending block} {
    variable figures
    if {![file readable $pending]} {
        return -code error "adasize: the pending list $pending is missing"
    }
    set text [::adasize::util::read_text $pending]

    set rows {}
    dict for {figure row} $figures {
        lappend rows [dict get $row row]
    }
    set result {}
    foreach line [split $text \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {![string match "adasize:prediction:$block:*" $key]} {
            continue
        }
        set name [string range $key [string length "adasize:prediction:$block:"] end]
        if {$name ni $rows} {
            return -code error "adasize: $pending lists $key, which names no predicted figure (known: [join $rows {, }])"
        }
        if {[dict exists $result $name]} {
            return -code error "adasize: $pending lists $key twice"
        }
        dict set result $name [string trim [string range $line [string length $key] end]]
    }
    return $result
}

# The misses of this run against the pending list. Returns the message of
# every difference, empty when the two agree.
proc ::adasize::datasheet::check {summary listed block} {
    variable figures
    set unlisted {}
    set met {}
    dict for {figure row} $figures {
        set name [dict get $row row]
        set missed [expr {[dict get $summary $figure misses] ne {}}]
        if {$missed && ![dict exists $listed $name]} {
            lappend unlisted "adasize:prediction:$block:$name ([join [dict get $summary $figure misses] {, }])"
        }
        if {!$missed && [dict exists $listed $name]} {
            lappend met "adasize:prediction:$block:$name"
        }
    }
    set problems {}
    if {$unlisted ne {}} {
        lappend problems "prediction misses not in signoff/pending: [join $unlisted {; }]"
    }
    if {$met ne {}} {
        lappend problems "listed prediction misses that are now met: [join $met {; }]"
    }
    return [join $problems ". "]
}

# ============================================================================
# Sign-off report
# ============================================================================

# Rows of the spec check from report.json: worst value, unit, where and
# status. A row that signoff did not measure keeps an empty value.
proc ::adasize::datasheet::read_report {path} {
    package require json
    if {![file readable $path]} {
        return -code error "adasize: sign-off report $path is missing: run signoff first"
    }
    set text [::adasize::util::read_text $path]
    if {[catch {::json::json2dict $text} report]} {
        return -code error "adasize: sign-off report $path is not valid JSON: $report"
    }
    foreach key {version verdict checks} {
        if {![dict exists $report $key]} {
            return -code error "adasize: sign-off report $path has no $key"
        }
    }
    if {![dict exists $report checks spec items] || ![dict exists $report checks spec notes]} {
        return -code error "adasize: sign-off report $path has no spec check"
    }

    set rows {}
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                return -code error "adasize: sign-off report $path has a spec item without $key"
            }
        }
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        set row [ReportFigure $path $name [dict get $item text]]
        dict set row status [dict get $item status]
        dict set rows $name $row
    }
    foreach note [dict get $report checks spec notes] {
        if {![regexp {^stretch row (\w+), ([^:]+): (.*)$} $note -> name status rest]} {
            continue
        }
        if {$status eq "not measured"} {
            dict set rows $name [dict create value "" unit "" limit "" where "" status "not measured ($rest)"]
            continue
        }
        set row [ReportFigure $path $name $rest]
        dict set row status "$status (stretch)"
        dict set rows $name $row
    }
    if {[dict size $rows] == 0} {
        return -code error "adasize: sign-off report $path holds no spec rows"
    }
    return [dict create version [dict get $report version] verdict [dict get $report verdict] rows $rows]
}

# "78.89703 dB (at least 70) at ss_125; 9 values from ..." and the like;
# a row without a unit, such as K, has none
proc ::adasize::datasheet::ReportFigure {path name text} {
    if {![regexp {^(\S+)\s+(?:([^\s(]+)\s+)?\(([^)]*)\)\s+at\s+([^;]+)} $text -> value unit limit where]} {
        return -code error "adasize: sign-off report $path: cannot read row $name from '$text'"
    }
    if {![string is double -strict $value]} {
        return -code error "adasize: sign-off report $path: row $name has no number in '$text'"
    }
    return [dict create value $value unit $unit limit $limit where [string trim $where]]
}

# ============================================================================
# Schematic runs
# ============================================================================

# A bench deck with the corner's models in place of its .lib line and the
# sized netlist in place of its include
# The include line is replaced by an include of the netlist, or by the
# given netlist text when text is set.
proc ::adasize::datasheet::schematic_deck {text netlist corner {netlist_text ""}} {
    set lines {}
    set libs 0
    set includes 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s} $line]} {
            lappend lines [::adasize::ngspice::corner_models $corner]
            incr libs
        } elseif {[regexp {^\.include\s} $line]} {
            lappend lines [expr {$netlist_text ne "" ? $netlist_text : ".include $netlist"}]
            incr includes
        } else {
            lappend lines $line
        }
    }
    if {$libs != 1 || $includes != 1} {
        return -code error "adasize: a bench deck needs one .lib and one .include line, not $libs and $includes"
    }
    return [join $lines \n]
}

# Capacitance of the drawn C_c alone, from a 1 kHz AC current
proc ::adasize::datasheet::cap_deck {block size corner} {
    foreach key {model w l} {
        if {![dict exists $size $key]} {
            return -code error "adasize: C_c of $block has no $key"
        }
    }
    return [join [list \
        "C_c of $block alone at its drawn size" \
        [::adasize::ngspice::corner_models $corner] \
        "xcc top 0 [dict get $size model] w=[dict get $size w] l=[dict get $size l]" \
        "vtop top 0 dc 0.9 ac 1" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 1k 1k" \
        "let cc_pf = 1e12*abs(imag(i(vtop)))/(2*pi*1e3)" \
        "print cc_pf" \
        ".endc" \
        ".end" ""] \n]
}

# Figures of one bench's output, each required
proc ::adasize::datasheet::bench_figures {bench text} {
    variable figures
    set values [::adasize::ngspice::figures $text]
    set result {}
    dict for {figure row} $figures {
        if {[dict get $row bench] ne $bench} {
            continue
        }
        if {![dict exists $values $figure]} {
            return -code error "adasize: bench $bench printed no $figure"
        }
        dict set result $figure [dict get $values $figure]
    }
    return $result
}

# Every bench at every corner of the spec on the sized schematic. Returns
# the figures of each corner.
proc ::adasize::datasheet::measure {spec sizes out} {
    variable benches
    set block [dict get $sizes cell]
    set netlist [file normalize [file join $out netlists $block.spice]]
    if {![file readable $netlist]} {
        return -code error "adasize: the sized netlist $netlist is missing"
    }
    set texts {}
    foreach bench $benches {
        set path [file join $out benches $block $bench.sp]
        if {![file readable $path]} {
            return -code error "adasize: bench deck $path is missing"
        }
        dict set texts $bench [::adasize::util::read_text $path]
    }
    if {![dict exists $sizes devices CC]} {
        return -code error "adasize: $block has no C_c to measure"
    }

    set jobs {}
    set folder [file join $out datasheet $block]
    foreach corner [dict get $spec corners] {
        dict for {bench text} $texts {
            lappend jobs [list $corner/$bench [schematic_deck $text $netlist $corner] \
                [file join $folder $corner $bench]]
        }
        lappend jobs [list $corner/cap [cap_deck $block [dict get $sizes devices CC] $corner] \
            [file join $folder $corner cap]]
    }
    set outputs [::adasize::ngspice::run_many $jobs]

    set result {}
    foreach job $jobs {
        lassign $job name deck rundir
        lassign [split $name /] corner bench
        ::adasize::util::write_atomic [file join $rundir output.txt] [dict get $outputs $name]
        set values [bench_figures $bench [dict get $outputs $name]]
        dict for {figure value} $values {
            dict set result $corner $figure $value
        }
    }
    return $result
}

# ============================================================================
# Document
# ============================================================================

proc ::adasize::datasheet::Show {figure value} {
    variable figures
    set row [dict get $figures $figure]
    return [format [dict get $row format] [expr {$value * [dict get $row scale]}]]
}

proc ::adasize::datasheet::Percent {gap} {
    return [format %+.1f [expr {100.0 * $gap}]]
}

proc ::adasize::datasheet::Title {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc ::adasize::datasheet::Table {intro widths header rows} {
    set lines [list $intro "" ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc ::adasize::datasheet::render {args} {
    variable figures
    variable limit
    dict with args {}
    set block [dict get $sizes cell]
    set design [dict get $sizes design]
    set devices [dict get $sizes devices]
    set cc [dict get $devices CC]
    set rz [dict get $devices RZ]

    set banner [string repeat = [string length "$block datasheet"]]
    set lines [list $banner "$block datasheet" $banner ""]
    lappend lines "Generated by \`\`adasize datasheet $spec_source\`\` (lib/adasize/datasheet.tcl)." \
        "Do not edit. Rerun \`\`make datasheet\`\` after a change to the block or its benches." ""

    # design
    lappend lines {*}[Title "1. Design" =]
    lappend lines "The block is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror" \
        "load, a PMOS common-source output stage and an NMOS sink. C_c runs from node X" \
        "to \`\`vout\`\` on cap_mim_m3_1 through the nulling resistor R_z on res_xhigh_po." \
        "Each device is repeated as its units in \`\`netlists/$block.spice\`\`." ""
    set rows {}
    lappend rows [list "I_1 (tail)" [format %.2f [expr {[dict get $design i1] * 1e6}]] uA]
    lappend rows [list "I_2 (sink)" [format %.2f [expr {[dict get $design i2] * 1e6}]] uA]
    lappend rows [list "C_c, nominal" [format %.3f [expr {[dict get $design cc] * 1e12}]] pF]
    lappend rows [list "C_c, drawn" "[dict get $cc w] x [dict get $cc l]" um]
    lappend rows [list "C_c, area" [format %.1f [expr {[dict get $cc w] * [dict get $cc l]}]] um2]
    lappend rows [list "R_z, nominal" [format %.1f [expr {[dict get $design rz] * 1e-3}]] kOhm]
    lappend rows [list "R_z, drawn" "[dict get $rz w] x [dict get $rz l]" um]
    lappend lines {*}[Table "The operating currents and the compensation network, from \`\`$sizes_path\`\` of\
        \`\`adasize size $spec_source\`\`, are listed below." \
        "40 30 30" {Quantity Value Unit} $rows]

    set rows {}
    dict for {name size} $devices {
        if {$name in {CC RZ}} {
            continue
        }
        lappend rows [list $name [dict get $size model] [dict get $size w] [dict get $size l] \
            [dict get $size nf] [dict get $size units]]
    }
    lappend lines {*}[Table "The transistors of the same sizes are listed below, with W and L in um for each unit." \
        "10 40 12 12 12 14" {Device Model W L nf Units} $rows]

    # predicted against measured
    lappend lines {*}[Title "2. Predicted and measured figures" =]
    lappend lines "Each figure is predicted from the gm/ID tables in \`\`tests/cases/gmid/\`\`" \
        "(W = 10 um, V_DS = 0.9 V, V_SB = 0) and the equations of \`\`lib/adasize/equations.tcl\`\`," \
        "and measured by the project's loop, step and supply benches and a 1 kHz AC run of C_c" \
        "on the sized schematic. The runs were made by \`\`adasize datasheet $spec_source\`\`," \
        "one ngspice run for each bench and corner, whose deck and output are kept in" \
        "\`\`$run_folder/CORNER/BENCH\`\`." \
        "A gap is the prediction less the measurement, over the measurement, and the DC" \
        "gain is compared as a linear gain. A gap over [expr {round($limit * 100)}] % is a miss." ""

    lappend lines {*}[Title "2.1 Summary" -]
    set rows {}
    dict for {figure row} $figures {
        set entry [dict get $summary $figure]
        set misses [dict get $entry misses]
        lappend rows [list [dict get $row label] [dict get $row unit] \
            [Show $figure [dict get $entry worst]] [dict get $entry where] \
            [Percent [dict get $entry gap]] [dict get $entry gap_corner] \
            [expr {$misses eq {} ? "none" : "[llength $misses] of [dict size $comparison]"}]]
    }
    lappend lines {*}[Table "The worst measured value and the largest gap of each figure over the corners are given below." \
        "24 10 12 12 12 12 18" {Figure Unit Worst Corner {Largest gap, %} Corner Misses} $rows]

    set index 1
    dict for {corner values} $comparison {
        incr index
        lappend lines {*}[Title "2.$index Corner $corner" -]
        set rows {}
        dict for {figure row} $figures {
            set entry [dict get $values $figure]
            set predicted [Show $figure [dict get $entry predicted]]
            if {$figure eq "slew_fall_v_per_us"} {
                append predicted " ([dict get $predictions $corner slew_fall_model])"
            }
            lappend rows [list [dict get $row label] [dict get $row unit] $predicted \
                [Show $figure [dict get $entry measured]] [Percent [dict get $entry gap]] \
                [expr {[dict get $entry miss] ? "miss" : "met"}]]
        }
        lappend lines {*}[Table "The figures at $corner, from the runs in \`\`$run_folder/$corner/\`\`, are compared below." \
            "26 10 18 14 14 18" {Figure Unit Predicted Measured {Gap, %} Prediction} $rows]
    }

    # after extraction
    lappend lines {*}[Title "3. After extraction" =]
    set rows {}
    dict for {name row} [dict get $report rows] {
        set value [dict get $row value]
        if {$value ne ""} {
            set value [format %.5g $value]
        }
        lappend rows [list $name $value [dict get $row unit] \
            [dict get $row where] [dict get $row limit] [dict get $row status]]
    }
    lappend lines {*}[Table "The worst case of every row after extraction at the nine corners is read from\
        \`\`$report_path\`\` of \`\`signoff run signoff/$block.toml\`\` (signoff [dict get $report version],\
        verdict [dict get $report verdict])." \
        "20 12 8 22 16 22" {Row Worst Unit Where Limit Status} $rows]

    # misses
    lappend lines {*}[Title "4. Misses" =]
    set rows {}
    dict for {figure row} $figures {
        set misses [dict get $summary $figure misses]
        if {$misses eq {}} {
            continue
        }
        set name [dict get $row row]
        set reason [expr {[dict exists $listed $name] ? [dict get $listed $name] : "not listed"}]
        lappend rows [list "adasize:prediction:$block:$name" [join $misses {, }] $reason]
    }
    if {$rows eq {}} {
        lappend lines "Every prediction is within [expr {round($limit * 100)}] % of its measurement at every corner." ""
    } else {
        lappend lines {*}[Table "Each miss stands as a row of \`\`signoff/pending\`\` with the reason given there." \
            "30 25 45" {{Pending row} Corners Reason} $rows]
    }
    return [join $lines \n]
}

# ============================================================================
# Command
# ============================================================================

# Reads the sizes, the benches and the sign-off report from out, runs the
# benches on the schematic, writes the datasheet to doc and then checks the
# misses against the pending list.
proc ::adasize::datasheet::write {spec_path out doc {pending ""}} {
    set root [::adasize::util::root]
    if {$pending eq ""} {
        set pending [file join $root signoff pending]
    }
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    set sizes [::adasize::flow::read_sizes [file join $out size $block.dict]]
    set report_path [file join $out signoff $block report.json]
    set report [read_report $report_path]
    set listed [listed $pending $block]

    set predictions [::adasize::sizing::predict $spec $sizes]
    set measured [measure $spec $sizes $out]
    set comparison [compare $predictions $measured]
    set summary [summary $comparison]

    set text [render sizes $sizes predictions $predictions comparison $comparison \
        summary $summary report $report listed $listed \
        spec_source [::adasize::flow::relative $spec_path] \
        sizes_path [::adasize::flow::relative [file join $out size $block.dict]] \
        run_folder [::adasize::flow::relative [file join $out datasheet $block]] \
        report_path [::adasize::flow::relative $report_path]]
    set path [file join $doc ${block}_datasheet.rst]
    ::adasize::util::write_atomic $path "$text\n"

    set problems [check $summary $listed $block]
    if {$problems ne ""} {
        return -code error "adasize: datasheet of $block, written to $path: $problems"
    }
    return $path
}
