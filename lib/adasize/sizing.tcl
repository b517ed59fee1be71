# ============================================================================
# sizing.tcl           gm/ID sizing of the Miller OTA
# ============================================================================

namespace eval ::adasize::sizing {
    variable grid 0.005

    # Design rules of the reference OTA. Margins hold at the worst corner
    # of the tables, before extraction.
    variable rules {
        cc_ratio        0.3
        slew_margin     1.6
        validity_margin 1.15
        pole_ratio      2.0
        zero_ratio      3.0
        pm_margin       10.0
        gain_margin     6.0
        headroom_margin 0.05
        mirror_gmid     14.0
        load_gmid       12.0
        pair_gmid       16.0
        pair_units      4
        reach_margin    1.0
        pair_lengths    {1 2 4 8}
        load_lengths    {1 2 4}
        mirror_lengths  {1 2 4 8}
        minimum_width   0.42
        most_units      40
    }
}

# ----------------------------------------------------------------------------
# Table helpers
# ----------------------------------------------------------------------------

proc ::adasize::sizing::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::adasize::sizing::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-9) * $grid}]
}

# gm/ID at a current density, found by bisection because id_w falls
# monotonically with gm/ID along one length of a table. A density outside
# the table is an error, never an extrapolation.
proc ::adasize::sizing::gmid_at {device corner length density} {
    lassign [::adasize::tables::range $device $corner $length] low high
    set most  [::adasize::tables::lookup $device $corner $length $low id_w]
    set least [::adasize::tables::lookup $device $corner $length $high id_w]
    if {$density > $most || $density < $least} {
        return -code error [format "adasize: %s at %s, L = %g um: %.4g A/um is outside the table (%.4g to %.4g A/um)" \
            $device $corner $length $density $least $most]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::adasize::tables::lookup $device $corner $length $middle id_w] > $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The highest gm/ID that every corner's table reaches at one length, and the
# corner that sets it (review finding R9).
proc ::adasize::sizing::reach {device corners length} {
    set best ""
    set limit ""
    foreach corner $corners {
        set top [lindex [::adasize::tables::range $device $corner $length] 1]
        if {$best eq "" || $top < $best} {
            set best $top
            set limit $corner
        }
    }
    return [list $best $limit]
}

# ----------------------------------------------------------------------------
# Resistor length
# ----------------------------------------------------------------------------

# Body and head resistance of res_xhigh_po at w = 0.35 um, from the kit's
# scalable model at its nominal 2000 ohm/sq.
proc ::adasize::sizing::xhigh_resistance {length {width 0.35}} {
    set weff  [expr {$width - 0.056}]
    set crowd [expr {0.0672 * max(0.69 - $width, 0.0)}]
    set head  [expr {188.2 / ($weff - $crowd + 1.41)}]
    set body  [expr {2000.0 * ($length - 0.0592) / ($weff - $crowd)}]
    return [expr {$body + 2.0 * $head}]
}

proc ::adasize::sizing::xhigh_length {resistance {width 0.35}} {
    set weff  [expr {$width - 0.056}]
    set crowd [expr {0.0672 * max(0.69 - $width, 0.0)}]
    set head  [expr {188.2 / ($weff - $crowd + 1.41)}]
    set length [expr {($resistance - 2.0 * $head) * ($weff - $crowd) / 2000.0 + 0.0592}]
    return [expr {max([snap $length], 0.5)}]
}

# cap_mim_m3_1 at its nominal corner: 2 fF/um2 over the drawn sides, each
# grown by 0.15 um, as the kit's model has it.
proc ::adasize::sizing::mim_capacitance {width length} {
    return [expr {2.0e-15 * ($width + 0.15) * ($length + 0.15)}]
}

proc ::adasize::sizing::mim_side {capacitance} {
    return [snap [expr {sqrt($capacitance / 2.0e-15) - 0.15}]]
}

# ----------------------------------------------------------------------------
# Miller OTA
# ----------------------------------------------------------------------------

# Every NMOS mirror unit carries iref and every PMOS finger iref/2, so the
# load and the driver M5 share one current density. M3 and M4 have one
# single-finger unit per tail unit, M5 one two-finger unit per sink unit.

proc ::adasize::sizing::unit {kind width length units {fingers 1}} {
    return [dict create model sky130_fd_pr__${kind}_01v8 w [snap $width] l $length nf $fingers units $units]
}

# Figures of one candidate at every corner, from the tables alone. The
# phase margin counts p2 = gm5/C_L, the left-half-plane zero of R_z and the
# pole of R_z with the gate capacitance of M5.
proc ::adasize::sizing::evaluate {spec design} {
    set corners [dict get $spec corners]
    set cload [dict get $spec cload]
    set vref  [dict get $spec vref]
    dict with design {}
    set result {}
    foreach corner $corners {
        set g1 [gmid_at nfet_01v8 $corner $pair_l   $pair_density]
        set g4 [gmid_at pfet_01v8 $corner $load_l   $load_density]
        set g6 [gmid_at nfet_01v8 $corner $mirror_l $mirror_density]
        set a1 [::adasize::tables::lookup nfet_01v8 $corner $pair_l   $g1 gm_gds]
        set a4 [::adasize::tables::lookup pfet_01v8 $corner $load_l   $g4 gm_gds]
        set a6 [::adasize::tables::lookup nfet_01v8 $corner $mirror_l $g6 gm_gds]

        # M5 runs at the load's density, so it shares the load's gm/ID
        set gm1 [expr {$g1 * $i1 / 2.0}]
        set gm4 [expr {$g4 * $i1 / 2.0}]
        set gm5 [expr {$g4 * $i2}]
        set gm6 [expr {$g6 * $i2}]
        set first  [::adasize::equations::stage_gain $gm1 [expr {$gm1 / $a1}] [expr {$gm4 / $a4}]]
        set second [::adasize::equations::stage_gain $gm5 [expr {$gm5 / $a4}] [expr {$gm6 / $a6}]]
        set gain [expr {20.0 * log10($first * $second)}]

        set cx  [expr {[::adasize::tables::lookup pfet_01v8 $corner $load_l $g4 cgg_w] * $load_w * 2 * $sink_units}]
        set ugf [::adasize::equations::ugf $gm1 $cc]
        set p2  [::adasize::equations::second_pole $gm5 $cload]
        set z   [::adasize::equations::nulling_zero $gm5 $cc $rz]
        set p3  [::adasize::equations::rc_pole $rz $cx]
        set pm  [::adasize::equations::phase_margin $ugf $p2 $z $p3]

        # input headroom: tail drain at V_ref less the pair's gate drive
        set vgs1 [::adasize::tables::lookup nfet_01v8 $corner $pair_l $g1 vgs]
        set vdsat7 [::adasize::tables::lookup nfet_01v8 $corner $mirror_l $g6 vdsat]
        set headroom [expr {$vref - $vgs1 - $vdsat7}]

        dict set result $corner [dict create gain_db $gain ugf_hz $ugf p2_hz $p2 \
            pm_deg $pm headroom_v $headroom gm1 $gm1 gm5 $gm5 \
            gmid_pair $g1 gmid_load $g4 gmid_mirror $g6]
    }
    return $result
}

proc ::adasize::sizing::worst {table key {sense min}} {
    set best ""
    set where ""
    dict for {corner figures} $table {
        set value [dict get $figures $key]
        if {$best eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set best $value
            set where $corner
        }
    }
    return [list $best $where]
}

proc ::adasize::sizing::miller_ota {spec} {
    variable rules
    dict with rules {}
    set corners [dict get $spec corners]
    set typical [expr {"tt_27" in $corners ? "tt_27" : [lindex $corners 0]}]
    set cload [dict get $spec cload]
    set iref  [dict get $spec iref]
    set slew  [dict get $spec slew]

    # compensation capacitor and the tail current for the slew
    set cc_side [mim_side [expr {$cc_ratio * $cload}]]
    set cc [mim_capacitance $cc_side $cc_side]
    set slew_tail [expr {max(1, int(ceil($slew_margin * $slew * $cc / $iref - 1e-9)))}]

    set best ""
    set failures {}
    foreach mirror_l $mirror_lengths {
        set mirror_w [snap_up [expr {$iref / [::adasize::tables::lookup nfet_01v8 $typical $mirror_l $mirror_gmid id_w]}]]
        if {$mirror_w < $minimum_width} {
            lappend failures [Failure width "the mirror unit at L = $mirror_l um would be [format %.3f $mirror_w] um wide"]
            continue
        }
        foreach load_l $load_lengths {
            set load_w [snap_up [expr {$iref / 2.0 / [::adasize::tables::lookup pfet_01v8 $typical $load_l $load_gmid id_w]}]]
            if {$load_w < $minimum_width} {
                lappend failures [Failure width "the load unit at L = $load_l um would be [format %.3f $load_w] um wide"]
                continue
            }
            foreach pair_l $pair_lengths {
                # The tail grows past the slew's need only while the UGF is short
                for {set tail_units $slew_tail} {$tail_units <= $most_units} {incr tail_units} {
                    set candidate [candidate $spec $typical $cc $cc_side $tail_units \
                        $pair_l $load_l $load_w $mirror_l $mirror_w]
                    if {![dict exists $candidate row] || [dict get $candidate row] ne "ugf"} {
                        break
                    }
                }
                if {[dict exists $candidate row]} {
                    if {$tail_units > $slew_tail && [dict get $candidate row] in {slew pm}} {
                        set candidate [Failure ugf "the UGF needs more tail current, and at [dict get $candidate reason]"]
                    }
                    lappend failures $candidate
                    continue
                }
                if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
                    set best $candidate
                }
            }
        }
    }
    if {$best eq ""} {
        set furthest [Furthest $failures]
        if {[dict get $furthest row] in {width reach}} {
            return -code error "adasize: miller_ota cannot be sized within the device tables: [dict get $furthest reason]"
        }
        return -code error "adasize: miller_ota cannot meet spec row [dict get $furthest row]: [dict get $furthest reason]"
    }

    set design [dict get $best design]
    set devices [dict create]
    dict with design {
        dict set devices M8 [unit nfet $mirror_w $mirror_l 1]
        dict set devices M7 [unit nfet $mirror_w $mirror_l $tail_units]
        dict set devices M6 [unit nfet $mirror_w $mirror_l $sink_units]
        dict set devices M1 [unit nfet $pair_w $pair_l $pair_units]
        dict set devices M2 [unit nfet $pair_w $pair_l $pair_units]
        dict set devices M3 [unit pfet $load_w $load_l $tail_units]
        dict set devices M4 [unit pfet $load_w $load_l $tail_units]
        dict set devices M5 [unit pfet $load_w $load_l $sink_units 2]
        dict set devices RZ [dict create model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l $rz_l units 1]
    }
    dict set devices CC [dict create model sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side units 1]

    set figures [dict get $best figures]
    set report [dict create \
        i1 [dict get $design i1] i2 [dict get $design i2] cc $cc rz [dict get $design rz] \
        pair_reach [dict get $best reach] inputs $design corners $figures]
    return [dict create cell miller_ota devices $devices design $report]
}

# ----------------------------------------------------------------------------
# Failures of a spec
# ----------------------------------------------------------------------------

# Checks in the order a candidate meets them, the first two on the device
# tables and the rest on rows of the spec. An impossible spec is reported
# by the candidate that got furthest.
namespace eval ::adasize::sizing {
    variable stages {width reach slew pm gain ugf vref area}
}

proc ::adasize::sizing::Failure {row reason} {
    return [dict create row $row reason $reason]
}

proc ::adasize::sizing::Furthest {failures} {
    variable stages
    set furthest ""
    set reached -1
    foreach failure $failures {
        set stage [lsearch -exact $stages [dict get $failure row]]
        if {$stage > $reached} {
            set furthest $failure
            set reached $stage
        }
    }
    if {$furthest eq ""} {
        return [Failure width "no length set was tried"]
    }
    return $furthest
}

# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

# One set of lengths and one tail current. The pair sits at pair_gmid for
# input headroom, the sink current grows from the slew need until the phase
# margin holds at every corner, and R_z puts the zero at zero_ratio/gm5 of
# the typical corner.
proc ::adasize::sizing::candidate {spec typical cc cc_side tail_units pair_l load_l load_w mirror_l mirror_w} {
    variable rules
    dict with rules {}
    set iref  [dict get $spec iref]
    set cload [dict get $spec cload]
    set slew  [dict get $spec slew]
    set idd   [dict get $spec idd]
    set corners [dict get $spec corners]
    set where "L = $pair_l/$load_l/$mirror_l um"

    lassign [reach nfet_01v8 $corners $pair_l] top limit
    if {$pair_gmid > $top - $reach_margin} {
        return [Failure reach "$where: the pair's gm/ID of $pair_gmid is past the reach of $limit"]
    }
    set i1 [expr {$tail_units * $iref}]
    set pair_current [expr {$i1 / 2.0 / $pair_units}]
    set pair_w [snap_up [expr {$pair_current / [::adasize::tables::lookup nfet_01v8 $typical $pair_l $pair_gmid id_w]}]]
    if {$pair_w < $minimum_width} {
        return [Failure width "$where: the pair unit would be [format %.3f $pair_w] um wide"]
    }

    # The sink current is kept above the validity bound of the classic slew
    # model, because below it M4 enters triode on the falling edge and node X
    # must recover from near vdd, which shows as a dip after the edge.
    set slew_units [expr {int(ceil($slew_margin * $slew * ($cload + $cc) / $iref - 1e-9))}]
    set valid_units [expr {int(ceil($validity_margin * (1.0 + $cload / $cc) * $tail_units - 1e-9))}]
    set slew_units [expr {max($slew_units, $valid_units)}]
    set supply [expr {$iref * (1 + $tail_units + $slew_units)}]
    if {$supply > $idd} {
        return [Failure slew [format "%s: I_1 of %.3g uA and I_2 of %.3g uA draw %.3g uA with the bias, over the idd limit of %.3g uA" \
            $where [expr {$i1 * 1e6}] [expr {$slew_units * $iref * 1e6}] [expr {$supply * 1e6}] [expr {$idd * 1e6}]]]
    }

    for {set sink_units $slew_units} {$sink_units <= $most_units} {incr sink_units} {
        set supply [expr {$iref * (1 + $tail_units + $sink_units)}]
        if {$supply > $idd} {
            return [Failure pm [format "%s: the phase margin needs more than %.3g uA of supply current, the idd limit" \
                $where [expr {$idd * 1e6}]]]
        }
        set i2 [expr {$sink_units * $iref}]
        set load_density [expr {$iref / 2.0 / $load_w}]
        set gm5 [expr {[gmid_at pfet_01v8 $typical $load_l $load_density] * $i2}]
        set rz [expr {$zero_ratio / $gm5}]
        set rz_l [xhigh_length $rz]
        set design [dict create pair_l $pair_l pair_w $pair_w \
            pair_density [expr {$pair_current / $pair_w}] \
            load_l $load_l load_w $load_w load_density $load_density \
            mirror_l $mirror_l mirror_w $mirror_w mirror_density [expr {$iref / $mirror_w}] \
            i1 $i1 i2 $i2 cc $cc rz [xhigh_resistance $rz_l] rz_l $rz_l \
            tail_units $tail_units sink_units $sink_units pair_units $pair_units]
        set figures [evaluate $spec $design]
        lassign [worst $figures pm_deg] pm
        if {$pm >= [dict get $spec pm] + $pm_margin} {
            break
        }
    }
    if {$sink_units > $most_units} {
        return [Failure pm "$where: the phase margin needs more than $most_units sink units"]
    }

    lassign [worst $figures gain_db] gain where_gain
    if {$gain < [dict get $spec gain] + $gain_margin} {
        return [Failure gain "$where: gain [format %.1f $gain] dB at $where_gain"]
    }
    lassign [worst $figures ugf_hz] ugf where_ugf
    if {$ugf < [dict get $spec ugf]} {
        return [Failure ugf "$where: UGF [format %.3g $ugf] Hz at $where_ugf"]
    }
    lassign [worst $figures headroom_v] headroom where_headroom
    if {$headroom < $headroom_margin} {
        return [Failure vref "$where: input headroom [format %.3f $headroom] V at $where_headroom"]
    }

    # Gate area of every device and the drawn C_c, a lower bound on the block
    set area [expr {2 * $pair_units * $pair_w * $pair_l
                    + (2 * $tail_units + 2 * $sink_units) * $load_w * $load_l
                    + (1 + $tail_units + $sink_units) * $mirror_w * $mirror_l}]
    set least [expr {$area + $cc_side * $cc_side}]
    if {$least > [dict get $spec area]} {
        return [Failure area [format "%s: gates and C_c alone take %.0f um2, over the area budget of %.0f um2" \
            $where $least [dict get $spec area]]]
    }
    return [dict create design $design figures $figures area $area reach [list $top $limit]]
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

# Each figure that the benches measure, at every corner, from the sizes and
# the tables. The step bench is inverting unity gain with equal resistors,
# so its feedback factor is 1/2, and its output step is 1 V.
namespace eval ::adasize::sizing {
    variable step_size 1.0
    variable step_beta 0.5
}

# Inputs of the triode-limited falling edge at a tail current i1, from the
# unit sizes of the pair and of M4: g_m1 of the balanced pair for the
# slewing swing, and k_4 V_eff4 and V_THP of M4 carrying the whole current.
# V_THP is V_SG less the square-law overdrive 2/(gm/ID).
proc ::adasize::sizing::triode_inputs {pair load corner i1} {
    variable step_size
    variable step_beta
    set pair_width [expr {[dict get $pair w] * [dict get $pair units]}]
    set load_width [expr {[dict get $load w] * [dict get $load units]}]
    set gmid1 [gmid_at nfet_01v8 $corner [dict get $pair l] [expr {$i1 / 2.0 / $pair_width}]]
    set gmid4 [gmid_at pfet_01v8 $corner [dict get $load l] [expr {$i1 / $load_width}]]
    set vsg4 [::adasize::tables::lookup pfet_01v8 $corner [dict get $load l] $gmid4 vgs]
    set gm1 [expr {$gmid1 * $i1 / 2.0}]
    return [dict create gm4 [expr {$gmid4 * $i1}] vth [expr {-($vsg4 - 2.0 / $gmid4)}] \
        swing [::adasize::equations::slewing_swing $step_size $i1 $gm1 $step_beta]]
}

proc ::adasize::sizing::predict {spec sizes} {
    if {![dict exists $sizes design inputs]} {
        return -code error "adasize: the sizes of [dict get $sizes cell] hold no design inputs to predict from"
    }
    set design [dict get $sizes design inputs]
    set figures [evaluate $spec $design]
    set cload [dict get $spec cload]
    set iref  [dict get $spec iref]
    dict with design {}

    set result {}
    foreach corner [dict get $spec corners] {
        set figure [dict get $figures $corner]
        set rise [::adasize::equations::slew_first $i1 $cc]
        set inputs [dict create i1 $i1 i2 $i2 cl $cload cc $cc]
        if {![::adasize::equations::classic_valid $i1 $i2 $cload $cc]} {
            set pair [dict create w $pair_w l $pair_l units $pair_units]
            set load [dict create w $load_w l $load_l units $tail_units]
            set inputs [dict merge $inputs [triode_inputs $pair $load $corner $i1] [dict create rc $rz]]
        }
        set fall [::adasize::equations::slew_fall $inputs]
        dict set result $corner [dict create \
            dc_gain_db         [dict get $figure gain_db] \
            ugf_hz             [dict get $figure ugf_hz] \
            phase_margin_deg   [dict get $figure pm_deg] \
            slew_rise_v_per_us [expr {$rise * 1e-6}] \
            slew_fall_v_per_us [expr {[dict get $fall sr] * 1e-6}] \
            slew_fall_model    [dict get $fall model] \
            idd_ua             [expr {($iref + $i1 + $i2) * 1e6}] \
            cc_pf              [expr {$cc * 1e12}]]
    }
    return $result
}
