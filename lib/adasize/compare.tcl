# ============================================================================
# compare.tcl          sizing figures beside the signed-off figures
# ============================================================================

namespace eval ::adasize::compare {
    # Sign-off row, then the sizing's figure at the same tuning current and
    # its sense (min: the least is the worst), and the scale from the
    # sizing's SI figure to the row's unit. A row without a figure is one
    # that the sizing does not run.
    variable rows {
        dc_gain                       {}
        phase_margin                  {pm_nominal          min 1}
        phase_margin_itune_max        {pm_greatest         min 1}
        closed_loop_peaking           {peaking_db_nominal  max 1}
        closed_loop_peaking_itune_max {peaking_db_greatest max 1}
        unity_gain_freq               {ugf_nominal         min 1}
        slew_rise                     {}
        slew_fall                     {}
        slew_rise_itune_max           {slew_rise_max       min 1e-6}
        slew_fall_itune_max           {slew_fall_max       min 1e-6}
        settling                      {}
        settling_itune_max            {settle_max          max 1e6}
        settling_rise_itune_max       {settle_rise_max     max 1e6}
        settling_fall_itune_max       {settle_fall_max     max 1e6}
        supply_current                {idd                 max 1e6}
        supply_current_itune_max      {idd_greatest        max 1e6}
        k_loaded                      {k_min               min 1}
        k_min                         {k_min               min 1}
        k_tuning                      {k_tune_ratio        min 1}
    }
}

# The sizing's least or greatest figure over its corners, with the corner
proc ::adasize::compare::worst {corners key sense} {
    if {[dict size $corners] == 0} {
        return -code error "adasize: the sizing holds no corner"
    }
    dict for {corner figures} $corners {
        if {![dict exists $figures $key]} {
            return -code error "adasize: the sizing's figures at $corner hold no $key"
        }
        if {![string is double -strict [dict get $figures $key]]} {
            return -code error "adasize: the sizing's $key at $corner is not a number: '[dict get $figures $key]'"
        }
    }
    return [::adasize::sizing::worst $corners $key $sense]
}

# One line for each sign-off row of the block: the signed-off worst with
# its corner, the sizing's figure at that corner and its own worst, and the
# gap of the sign-off figure from the sizing's at that corner.
proc ::adasize::compare::table {sizes report} {
    variable rows
    if {![dict exists $sizes design corners]} {
        return -code error "adasize: the sizes hold no figures of the sizing's checks"
    }
    set corners [dict get $sizes design corners]
    set lines {}
    dict for {name entry} [dict get $report rows] {
        set signed [dict get $entry value]
        set where [dict get $entry where]
        if {$signed eq "" || ![dict exists $rows $name] || [dict get $rows $name] eq {}} {
            lappend lines [dict create row $name unit [dict get $entry unit] signed $signed where $where \
                sizing "" sizing_worst "" gap ""]
            continue
        }
        # "ss_m40 itune=550n" for a row run at a tuning current of its own
        set where [lindex [split $where] 0]
        lassign [dict get $rows $name] key sense scale
        if {![dict exists $corners $where]} {
            return -code error "adasize: the sizing did not run $where, where row $name is worst"
        }
        if {![dict exists $corners $where $key]} {
            return -code error "adasize: the sizing's figures at $where hold no $key"
        }
        set at [expr {[dict get $corners $where $key] * $scale}]
        lassign [worst $corners $key $sense] least least_where
        set gap [expr {$at == 0 ? "" : ($signed - $at) / abs($at)}]
        lappend lines [dict create row $name unit [dict get $entry unit] signed $signed where $where \
            sizing $at sizing_worst [list [expr {$least * $scale}] $least_where] gap $gap]
    }
    return $lines
}

proc ::adasize::compare::render {lines} {
    set text [list [format "%-30s %-8s %10s %-8s %10s %16s %8s" row unit "signed off" at sizing "sizing worst" gap]]
    foreach line $lines {
        dict with line {}
        if {$sizing eq ""} {
            lappend text [format "%-30s %-8s %10s %-8s %10s" $row $unit \
                [expr {$signed eq "" ? "-" : [format %.4g $signed]}] $where "not run"]
            continue
        }
        lappend text [format "%-30s %-8s %10.4g %-8s %10.4g %16s %+7.1f%%" $row $unit $signed $where $sizing \
            "[format %.4g [lindex $sizing_worst 0]] [lindex $sizing_worst 1]" [expr {100.0 * $gap}]]
    }
    return [join $text \n]
}

# The table of a block from its sizes and its sign-off report in out
proc ::adasize::compare::write {spec_path out} {
    set spec [::adasize::spec::read $spec_path]
    set block [dict get $spec block]
    set sizes [::adasize::flow::read_sizes [file join $out size $block.dict]]
    set report [::adasize::datasheet::read_report [file join $out signoff $block report.json]]
    return [render [table $sizes $report]]
}
