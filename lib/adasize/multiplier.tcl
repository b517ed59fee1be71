# ============================================================================
# multiplier.tcl       sizing of the capacitance-multiplier OTA
# ============================================================================

namespace eval ::adasize::multiplier {
    # Device geometry of cap_multiplier. Each entry is model, unit width,
    # length and units; the sense units of MKB3 are set by the sizing. The
    # tuning diode MKT1 takes tune_units units and MKB1 four times as many,
    # so fewer units raise the sense and the tuning current together and K
    # holds (the multiplier's current scale, 4 / tune_units). MKT2 and MKT5
    # copy a quarter of the tuning current into the bias of MK12 and MK13,
    # with MKT3 at the same density as MK12 (finding Z1).
    variable geometry {
        MKB1   {pfet 0.42 4   16}
        MKB2   {pfet 0.42 4   1}
        MKB3   {nfet 0.42 8   sense}
        MK5    {nfet 0.42 8   1}
        MK6    {nfet 0.42 1   1}
        MK9    {nfet 1.26 1   1}
        MK10   {pfet 0.42 4   1}
        MK11   {nfet 1.26 0.5 1}
        MK7    {pfet 2    1   1}
        MK17   {nfet 0.42 1   1}
        MK18   {pfet 0.42 4   1}
        MK15   {nfet 0.42 2   1}
        MK16   {nfet 0.42 8   1}
        MK5R   {nfet 0.42 8   8}
        MK6R   {nfet 0.42 1   8}
        MK9R   {nfet 1.26 1   1}
        MK10R  {pfet 0.42 4   1}
        MK11R  {nfet 1.26 0.5 1}
        MK7R   {pfet 2    1   8}
        MK17R  {nfet 0.42 1   1}
        MK18R  {pfet 0.42 4   1}
        MK15R  {nfet 0.42 2   1}
        MK16R  {nfet 0.42 8   1}
        MK1    {nfet 1.5  0.5 2}
        MK2    {nfet 1.5  0.5 2}
        MK8    {nfet 1.68 2   4}
        MK3    {pfet 0.5  2   8}
        MK4    {pfet 0.5  2   9}
        MK12   {pfet 0.5  2   4}
        MK13   {pfet 3    0.5 1}
        MK14   {nfet 1.68 4   4}
        MKT1   {nfet 1.68 2   4}
        MKT2   {nfet 1.68 4   1}
        MKT3   {pfet 0.5  2   1}
        MKT5   {nfet 1.68 4   1}
        MKT4   {pfet 0.42 8   1}
        MKT4B  {pfet 0.42 8   1}
    }

    # Design rules. k_target is the least K under the node-X load at
    # itune_min, above the K row of 100 so that the loaded figure has room.
    # The sense current is I_isense/16 divided by the sense units, so K grows
    # with them. C_p starts at the least MiM side, because a smaller C_p
    # settles faster; the capacitive-feedback bound then only checks it.
    #
    # C_m starts from the 24.5 um side that the peak needed with I_2 at
    # 5 uA, because the schematic's margin falls by about 5 degrees for each
    # 0.5 um less while the extracted margin hardly moves with C_m (finding
    # V2), so a smaller side would only mislead the search for I_2. It
    # grows in side steps only when the most sink units leave the
    # closed-loop peak over its target.
    #
    # I_2 is the number of sink units of M6, each carrying I_ref. It starts
    # from the plan's first cut of 15 units and settles on the least count
    # whose phase margin clears the spec's by an allowance at every corner
    # and tuning current. With the parasitics of the block's own drawing
    # the allowance, pm_margin_drawn, covers what the report leaves out,
    # 0.44 degrees at ff 125 C on the block drawn with 18 units. On the
    # schematic, pm_margin covers what extraction takes, 13 to 14 degrees
    # at ff 125 C with 15 to 18 units (finding Q2). M5 keeps drive_units
    # units and runs at a higher density as I_2 grows, because its gates
    # are most of C_X, and each femtofarad at X raises K at 100 kHz, which
    # the capacitive-feedback bound holds (finding Q1).
    variable rules {
        cp_side          2.0
        k_target         105
        sense_units      20
        most_sense_units 32
        tune_units       4
        slew_rule        0.6e6
        fk_least         200e3
        feedback_ratio   0.4
        cm_side          24.5
        cm_step          0.5
        most_cm_side     40.0
        pm_margin        18.0
        pm_margin_drawn  1.5
        pm_band          0.5
        peak_band        0.05
        peak_target      0.8
        settle_limit     5e-6
        slew_margin      1.1
        tail_units       3
        sink_units       15
        most_sink_units  28
        drive_units      9
        most_rounds      8
        ugf_margin       1.1
    }

    # Run folder of the sizing's ngspice checks; empty takes build/run
    variable rundir ""

    # Parasitics reports of the drawn cells, by cell; the checks run on the
    # schematic when there are none
    variable reports [dict create]

    # Loop checks already run in this sizing, by spec and netlists, because
    # the search for I_2 comes back to counts it has tried
    variable loops_seen {}

    # Point of the settling search that the sizing starts from, read from
    # the spec's .point file; empty keeps the rules
    variable point {}
}

# ----------------------------------------------------------------------------
# Sizes of the two cells
# ----------------------------------------------------------------------------

proc ::adasize::multiplier::devices {sense_units cp_side {tune_units 4}} {
    variable geometry
    if {![string is integer -strict $tune_units] || $tune_units < 1} {
        return -code error "adasize: the tuning diode MKT1 needs a whole number of units, not '$tune_units'"
    }
    set devices [dict create]
    dict for {name entry} $geometry {
        lassign $entry kind width length units
        if {$units eq "sense"} {
            set units $sense_units
        } elseif {$name eq "MKT1"} {
            set units $tune_units
        } elseif {$name eq "MKB1"} {
            set units [expr {4 * $tune_units}]
        }
        dict set devices $name [::adasize::sizing::unit $kind $width $length $units]
    }
    dict set devices CP [dict create model sky130_fd_pr__cap_mim_m3_1 w $cp_side l $cp_side units 1]
    return $devices
}

# The core takes the reference's lengths and unit widths, so the two blocks
# differ only in their compensation and their currents.
proc ::adasize::multiplier::core {tail_units sink_units drive_units cm_side rz_l} {
    set mirror_w 0.45
    set pair_w   0.525
    set load_w   0.73
    set devices [dict create]
    dict set devices M8 [::adasize::sizing::unit nfet $mirror_w 2 1]
    dict set devices M7 [::adasize::sizing::unit nfet $mirror_w 2 $tail_units]
    dict set devices M6 [::adasize::sizing::unit nfet $mirror_w 2 $sink_units]
    dict set devices MS [::adasize::sizing::unit nfet $mirror_w 2 1]
    dict set devices M1 [::adasize::sizing::unit nfet $pair_w 4 4]
    dict set devices M2 [::adasize::sizing::unit nfet $pair_w 4 4]
    dict set devices M3 [::adasize::sizing::unit pfet $load_w 2 $tail_units]
    dict set devices M4 [::adasize::sizing::unit pfet $load_w 2 $tail_units]
    dict set devices M5 [::adasize::sizing::unit pfet $load_w 2 $drive_units 2]
    dict set devices RZ [dict create model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l $rz_l units 1]
    dict set devices CM [dict create model sky130_fd_pr__cap_mim_m3_1 w $cm_side l $cm_side units 1]
    return $devices
}

# ----------------------------------------------------------------------------
# Checks in ngspice at every corner
# ----------------------------------------------------------------------------

# The sized subcircuits are placed in one deck with the OTA in unity
# feedback. The operating points are nominal, twice the tuning current,
# and the slewing edges, where node X is held at its nominal level by a
# source, as the Miller current holds it during the slew (review finding
# T3), and vinn sits at 0.4 V on the rising edge and 1.4 V on the falling.
proc ::adasize::multiplier::op_deck {corner spec netlists body vx {vinn 0.4}} {
    set iref  [::adasize::util::format_number [dict get $spec iref]]
    set itune [::adasize::util::format_number [dict get $spec itune]]
    set vdd   [::adasize::util::format_number [dict get $spec supply]]
    set vref  [::adasize::util::format_number [dict get $spec vref]]
    set cload [::adasize::util::format_number [dict get $spec cload]]
    set lines [list "cmult_ota operating points at $corner" [::adasize::ngspice::corner_models $corner]]
    lappend lines $netlists
    lappend lines "vsup vdd 0 $vdd" "vgnd vss 0 0" "iref vdd ibias $iref" "itn vdd itune $itune"
    lappend lines "cl vout 0 $cload" "vinp vinp 0 $vref"
    if {$vx eq ""} {
        lappend lines "vfb vinn vout 0"
    } else {
        lappend lines "vinn vinn 0 [::adasize::util::format_number $vinn]" "vhold x 0 [::adasize::util::format_number $vx]"
    }
    lappend lines $body ".control" "set num_threads=1" "op"
    foreach {label device kind quantity} {
        tail_vds     xm7_1   nfet vds
        tail_vdsat   xm7_1   nfet vdsat
        mk8_vds      xmul.xmk8_1 nfet vds
        mk8_vdsat    xmul.xmk8_1 nfet vdsat
        gm_mk1       xmul.xmk1_1 nfet gm
        gm_pair      xm1_1   nfet gm
        gm_mk7       xmul.xmk7_1 pfet gm
        gds_mk7      xmul.xmk7_1 pfet gds
        cgg_mk7      xmul.xmk7_1 pfet cgg
        cdd_mk7      xmul.xmk7_1 pfet cdd
        cgg_mk1      xmul.xmk1_1 nfet cgg
        cdd_mk6      xmul.xmk6_1 nfet cdd
    } {
        lappend lines "let $label = @m.$device.msky130_fd_pr__${kind}_01v8\[$quantity\]"
        lappend lines "echo \"$label = \$&$label\""
    }
    lappend lines "let vx = v(x)" {echo "vx = $&vx"}
    lappend lines "let idd = -i(vsup)" {echo "idd = $&idd"}
    lappend lines "let tail_current = 0"
    foreach unit [Units $body xm7] {
        lappend lines "let tail_current = tail_current + @m.$unit.msky130_fd_pr__nfet_01v8\[id\]"
    }
    lappend lines {echo "tail_current = $&tail_current"}
    if {$vx eq ""} {
        lappend lines "let gds_x = 0" "let cx = 0" "let gm5 = 0"
        foreach unit [concat [Units $body xm2] ] {
            lappend lines "let gds_x = gds_x + @m.$unit.msky130_fd_pr__nfet_01v8\[gds\]"
        }
        foreach unit [Units $body xm4] {
            lappend lines "let gds_x = gds_x + @m.$unit.msky130_fd_pr__pfet_01v8\[gds\]"
        }
        foreach unit [Units $body xm5] {
            lappend lines "let cx = cx + @m.$unit.msky130_fd_pr__pfet_01v8\[cgg\]"
            lappend lines "let gm5 = gm5 + @m.$unit.msky130_fd_pr__pfet_01v8\[gm\]"
        }
        lappend lines {echo "gds_x = $&gds_x"} {echo "cx = $&cx"} {echo "gm5 = $&gm5"}
        lappend lines "alter itn = [::adasize::util::format_number [expr {2.0 * [dict get $spec itune]}]]" "op"
        lappend lines "let mk8_vds_double = @m.xmul.xmk8_1.msky130_fd_pr__nfet_01v8\[vds\]"
        lappend lines "let mk8_vdsat_double = @m.xmul.xmk8_1.msky130_fd_pr__nfet_01v8\[vdsat\]"
        lappend lines {echo "mk8_vds_double = $&mk8_vds_double"} {echo "mk8_vdsat_double = $&mk8_vdsat_double"}

        # supply at both ends of the tuning range
        foreach {label key} {idd_least itune_min idd_greatest itune_max} {
            lappend lines "alter itn = [::adasize::util::format_number [dict get $spec $key]]" "op"
            lappend lines "let $label = -i(vsup)" "echo \"$label = \$&$label\""
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc ::adasize::multiplier::Units {body prefix} {
    set units {}
    foreach line [split $body \n] {
        set name [string tolower [lindex $line 0]]
        if {[string match ${prefix}_* $name]} {
            lappend units $name
        }
    }
    return $units
}

# The multiplier alone, with out terminated in the node-X impedance of the
# OTA at the same corner, at the least, nominal, twice the nominal and the
# greatest tuning current. As in the kfactor bench, lhold keeps out at the
# OTA's node-X level at DC. A second MiM of C_p's size gives C_p with this
# corner's passives.
proc ::adasize::multiplier::ac_deck {corner spec netlist load cp_side {cm_side ""}} {
    set itune [dict get $spec itune]
    set lines [list "cap_multiplier K at $corner" [::adasize::ngspice::corner_models $corner] $netlist]
    lappend lines "vsup vdd 0 [::adasize::util::format_number [dict get $spec supply]]" "vgnd vss 0 0"
    lappend lines "itn vdd itune [::adasize::util::format_number [dict get $spec itune_min]]"
    lappend lines "isn isense 0 [::adasize::util::format_number [dict get $spec iref]]"
    lappend lines "vtop top 0 dc [::adasize::util::format_number [dict get $spec vref]] ac 1"
    lappend lines "vmeas out load 0"
    lappend lines "rx load xbias [::adasize::util::format_number [dict get $load rx]]"
    lappend lines "vxb xbias 0 [::adasize::util::format_number [dict get $load vx]]"
    lappend lines "cx load 0 [::adasize::util::format_number [dict get $load cx]]"
    lappend lines "lhold load xbias 1e9"
    lappend lines "xmul top out itune isense vdd vss cap_multiplier"
    lappend lines "vcp cpin 0 dc 0 ac 1" "xcp cpin 0 sky130_fd_pr__cap_mim_m3_1 w=$cp_side l=$cp_side"
    if {$cm_side ne ""} {
        lappend lines "vcm cmin 0 dc 0 ac 1" "xcm cmin 0 sky130_fd_pr__cap_mim_m3_1 w=$cm_side l=$cm_side"
    }
    lappend lines ".control" "set num_threads=1"
    lappend lines "ac lin 1 1k 1k" {let cp = abs(i(vcp))/(2*pi*1k)} {echo "cp = $&cp"}
    if {$cm_side ne ""} {
        lappend lines {let cm = abs(i(vcm))/(2*pi*1k)} {echo "cm = $&cm"}
    }
    lappend lines "ac dec 20 10 10meg"
    lappend lines {let kmag = abs(i(vmeas)/(-i(vtop)))} {let freq = real(frequency)}
    lappend lines {let band = (freq ge 10) and (freq le 100k)} {let k_min = -vecmax(-kmag*band - 1e12*(1 - band))}
    lappend lines {echo "k_min = $&k_min"}
    foreach {label current} [list nominal $itune double [expr {2.0 * $itune}] greatest [dict get $spec itune_max]] {
        lappend lines "alter itn = [::adasize::util::format_number $current]" "ac dec 20 10 10meg"
        lappend lines {let kmag = abs(i(vmeas)/(-i(vtop)))}
        switch -- $label {
            nominal {
                lappend lines {meas ac k_low find kmag at=1k} {let edge = kmag[0]/sqrt(2)}
                lappend lines {meas ac f_k when kmag=edge fall=1}
            }
            double {
                lappend lines {meas ac k_double find kmag at=1k}
            }
            greatest {
                lappend lines {let freq = real(frequency)} {let band = (freq ge 10) and (freq le 100k)}
                lappend lines {let k_max = vecmax(kmag*band)} {echo "k_max = $&k_max"}
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# The sizing runs in stages, each round from fresh operating points. The
# operating points give the supply current, which must stay within the
# spec's at every corner and tuning current. The multiplier's AC runs at
# every corner set the sense units until K under load reaches its target at
# itune_min. The loop bench at the ends and the middle of the tuning range
# then sets I_2 for the phase margin with its allowance and for the
# closed-loop peak. The step bench at itune_max measures slew and settling.
# A short UGF adds a tail unit.
proc ::adasize::multiplier::cmult_ota {spec} {
    variable rules
    dict with rules {}
    foreach key {itune itune_min itune_max} {
        if {![dict exists $spec $key]} {
            return -code error "adasize: cmult_ota needs the tuning current, spec key $key"
        }
    }
    variable loops_seen {}
    variable point
    set least_sink 1
    if {[dict size $point] > 0} {
        dict with point {}
        set least_sink $sink_units
    }
    set cload [dict get $spec cload]
    set rz_l [::adasize::sizing::xhigh_length 30e3]
    variable reports
    set allowance [expr {[dict size $reports] > 0 ? $pm_margin_drawn : $pm_margin}]
    set pm_target [expr {[dict get $spec pm] + $allowance}]
    set drawn 0
    if {[dict exists $reports cmult_ota units M6]} {
        set drawn [dict get $reports cmult_ota units M6]
    }
    set sense $sense_units
    set history {}
    set grown ""
    for {set round 1} {$round <= $most_rounds} {incr round} {
        set sizes [Sizes $tail_units $sink_units $drive_units $cm_side $rz_l $sense $cp_side $tune_units]
        set checks [Check $spec $sizes]
        set entry [dict create round $round sense_units $sense tail_units $tail_units \
            sink_units $sink_units cm_side $cm_side]

        # supply from the operating points
        if {[catch {supply_check $checks [dict get $spec idd]} supply]} {
            if {$grown ne ""} {
                append supply ", with $sink_units sink units for $grown"
            }
            return -code error $supply
        }
        lassign $supply idd_greatest idd_where
        dict set entry idd [list [format %.4g $idd_greatest] $idd_where]

        # K at itune_min under load
        lassign [::adasize::sizing::worst $checks k_min] k_least k_where
        dict set entry k_min $k_least
        dict set entry k_corner $k_where
        if {$k_least < $k_target} {
            lappend history $entry
            set sense [sense_next $sense $k_target $k_least]
            if {$sense > $most_sense_units} {
                return -code error [format "adasize: cmult_ota cannot meet spec row k: K under load is %.1f at %s at itune_min and the sense current cannot fall further" $k_least $k_where]
            }
            continue
        }

        # capacitive feedback and bandwidth
        set bound [feedback_check $checks $cload $feedback_ratio]
        set short [bandwidth_short $checks $fk_least]
        if {$short ne ""} {
            return -code error [format "adasize: cmult_ota cannot meet the multiplier bandwidth rule: f_K is %.3g Hz at %s, under %.3g Hz" \
                [dict get $checks $short f_k] $short $fk_least]
        }

        set itune_pair [pair_tail [dict get $spec itune_max] $tune_units]
        set rules_met [slew_rules $checks $itune_pair $slew_rule]

        # I_2: the least sink units whose loops reach pm_target, C_m held
        set tried {}
        set count $sink_units
        while 1 {
            set loops [Loops $spec [Sizes $tail_units $count $drive_units $cm_side $rz_l $sense $cp_side $tune_units]]
            dict set tried $count [lindex [loop_verdict $loops] 0]
            lassign [sink_next $tried $pm_target $most_sink_units $least_sink] verdict count
            if {$verdict eq "done"} {
                break
            }
            if {$verdict eq "short"} {
                return -code error [format "adasize: cmult_ota cannot meet spec row pm: %.1f degrees with %d sink units, under %.1f with its allowance" \
                    [dict get $tried $count] $count $pm_target]
            }
        }
        dict set entry sink_tried $tried

        # The closed-loop peak is bought with I_2 as well, one unit at a
        # time, and with C_m only at the most sink units, because a larger
        # C_m slows the rising edge.
        set peaks {}
        while 1 {
            set loops [Loops $spec [Sizes $tail_units $count $drive_units $cm_side $rz_l $sense $cp_side $tune_units]]
            lassign [::adasize::sizing::worst $loops peaking_db max] peak peak_where
            lappend peaks $count $cm_side [format %.3f $peak]
            if {$peak <= $peak_target} {
                break
            }
            if {$count < $most_sink_units} {
                incr count
                continue
            }
            set cm_side [expr {$cm_side + $cm_step}]
            if {$cm_side > $most_cm_side} {
                return -code error [format "adasize: cmult_ota cannot meet row closed_loop_peaking: %.2f dB at %s with %d sink units and C_m at its greatest side of %.1f um" \
                    $peak $peak_where $count $most_cm_side]
            }
        }
        dict set entry peak_tried $peaks

        # A count under the one drawn is judged on a drawing with more
        # units than its own, whose rows hold other buses, and that moves
        # the peak by some 0.02 dB. Such a count must clear both targets by
        # a band, or the loop of sizing and drawing swings between two
        # counts (finding Z4).
        if {$count < $drawn} {
            set figures [dict create]
            for {set fewer $count} {$fewer < $drawn} {incr fewer} {
                set loops [Loops $spec [Sizes $tail_units $fewer $drive_units $cm_side $rz_l $sense $cp_side $tune_units]]
                dict set figures $fewer [list [lindex [loop_verdict $loops] 0] \
                    [lindex [::adasize::sizing::worst $loops peaking_db max] 0]]
            }
            dict set entry band_tried $figures
            set count [band_pick $count $drawn $figures [list $pm_target $peak_target $pm_band $peak_band]]
        }
        if {$count != $sink_units} {
            set grown [format "a phase margin of %.1f degrees and a peak of %.1f dB" $pm_target $peak_target]
            set sink_units $count
            lappend history [dict merge $entry [dict create cm_side $cm_side]]
            continue
        }
        set sizes [Sizes $tail_units $sink_units $drive_units $cm_side $rz_l $sense $cp_side $tune_units]
        set loops [Loops $spec $sizes]
        lassign [loop_verdict $loops] pm_least pm_where
        lassign [::adasize::sizing::worst $loops peaking_db max] peak peak_where
        lassign [::adasize::sizing::worst $loops ugf] ugf_least ugf_where
        lappend history [dict merge $entry [dict create cm_side $cm_side pm [list [format %.2f $pm_least] $pm_where] \
            peak $peak peak_corner $peak_where ugf $ugf_least ugf_corner $ugf_where]]
        if {$ugf_least < $ugf_margin * [dict get $spec ugf]} {
            incr tail_units
            continue
        }

        # slew and settling at itune_max
        set steps [Steps $spec $sizes]
        lassign [step_verdict $steps [expr {$slew_margin * [dict get $spec slew]}] $settle_limit] settle settle_where misses
        break
    }
    if {$round > $most_rounds} {
        return -code error "adasize: cmult_ota did not settle in $most_rounds rounds of checks"
    }

    # least saturation margins and where they are
    set margins {}
    foreach {key label} {tail_margin tail mk8_margin mk8 mk8_margin_double mk8_double} {
        lassign [::adasize::sizing::worst $checks $key] value where
        if {$value < 0} {
            return -code error [format "adasize: cmult_ota leaves %s out of saturation at %s (margin %.3f V)" $label $where $value]
        }
        dict set margins $label [list [format %.4f $value] $where]
    }
    set cm [::adasize::sizing::mim_capacitance $cm_side $cm_side]
    dict for {corner figure} $loops {
        lassign [split $corner /] name end
        foreach key {ugf pm peaking_db} {
            dict set checks $name ${key}_$end [dict get $figure $key]
        }
    }
    dict for {corner figure} $steps {
        dict for {key value} $figure {
            dict set checks $corner ${key}_max $value
        }
    }
    dict set sizes design [dict create \
        itune [dict get $spec itune] itune_min [dict get $spec itune_min] itune_max [dict get $spec itune_max] \
        cp [::adasize::sizing::mim_capacitance $cp_side $cp_side] cm $cm \
        tune_units $tune_units sense_units $sense tail_units $tail_units sink_units $sink_units least_sink $least_sink \
        drive_units $drive_units slew_rules [lmap {edge entry} $rules_met {
            list $edge [format %.4g [expr {[lindex $entry 0] * 1e-6}]] [lindex $entry 1]
        }] \
        i2 [expr {$sink_units * [dict get $spec iref]}] supply [list [format %.4g $idd_greatest] $idd_where] \
        pm [list [format %.3f $pm_least] $pm_where] pm_target $pm_target feedback $bound \
        peak [list [format %.3f $peak] $peak_where] settle [list [format %.3f [expr {$settle * 1e6}]] $settle_where] \
        misses $misses margins $margins rounds $history corners $checks]
    return $sizes
}

# ----------------------------------------------------------------------------
# One point of the settling search
# ----------------------------------------------------------------------------

# The sizes of base with the point's units of the tuning diode (the
# current scale), tail units, sink units and C_m side, and its sense units
# raised until K under load reaches its target. The checks are the
# sizing's own. A point that fails a check is not run further, so its
# later figures are missing. Figures are {value corner} pairs in the
# sizing's units.
proc ::adasize::multiplier::search_point {spec base point} {
    variable rules
    foreach key {tune_units tail_units sink_units cm_side} {
        if {![dict exists $point $key]} {
            return -code error "adasize: the search point $point has no $key"
        }
    }
    foreach key {sense_units drive_units} {
        if {![dict exists $base design $key]} {
            return -code error "adasize: the base sizes of the search hold no design $key"
        }
    }
    dict with point {}
    set sense [dict get $base design sense_units]
    set drive_units [dict get $base design drive_units]
    set rz_l [dict get $base devices RZ l]
    set cp_side [dict get $base subcells cap_multiplier CP w]
    set k_target [dict get $rules k_target]
    set figures [dict create]

    # supply, K and f_K, with the sense units raised for K
    for {set round 0} {$round < 3} {incr round} {
        set sizes [Sizes $tail_units $sink_units $drive_units $cm_side $rz_l $sense $cp_side $tune_units]
        set checks [Check $spec $sizes]
        dict set figures sense_units [list $sense ""]
        dict set figures supply [supply_check $checks Inf]
        dict set figures k_min [::adasize::sizing::worst $checks k_min]
        dict set figures f_k [::adasize::sizing::worst $checks f_k]
        if {[lindex [dict get $figures supply] 0] > [dict get $spec idd]} {
            return $figures
        }
        set k [lindex [dict get $figures k_min] 0]
        if {$k >= $k_target} {
            break
        }
        set next [sense_next $sense $k_target $k]
        if {$next > [dict get $rules most_sense_units]} {
            return $figures
        }
        set sense $next
    }
    if {[lindex [dict get $figures k_min] 0] < $k_target
            || [lindex [dict get $figures f_k] 0] < [dict get $rules fk_least]} {
        return $figures
    }

    # slew rules of both edges
    set itune_pair [pair_tail [dict get $spec itune_max] $tune_units]
    set met [slew_rates $checks $itune_pair]
    dict set figures slew_rule_rise [dict get $met rise]
    dict set figures slew_rule_fall [dict get $met fall]
    if {[lindex [dict get $met rise] 0] < [dict get $rules slew_rule]
            || [lindex [dict get $met fall] 0] < [dict get $rules slew_rule]} {
        return $figures
    }

    # loops at the ends and the middle of the tuning range
    set loops [Loops $spec $sizes]
    dict set figures crossings [::adasize::sizing::worst $loops crossings max]
    if {[lindex [dict get $figures crossings] 0] != 1} {
        return $figures
    }
    dict set figures pm [::adasize::sizing::worst $loops pm]
    dict set figures peak [::adasize::sizing::worst $loops peaking_db max]
    foreach {key sense limit} [search_limits $spec] {
        dict set bound $key $limit
    }
    if {[lindex [dict get $figures pm] 0] < [dict get $bound pm]
            || [lindex [dict get $figures peak] 0] > [dict get $bound peak]} {
        return $figures
    }

    # steps at itune_max
    set steps [Steps $spec $sizes]
    foreach key {slew_rise slew_fall} {
        dict set figures $key [::adasize::sizing::worst $steps $key]
    }
    foreach key {settle_rise settle_fall dip} {
        dict set figures $key [::adasize::sizing::worst $steps $key max]
    }
    return $figures
}

# Limits of the search's rows, in the order the point runs them, each
# {key min|max value}
proc ::adasize::multiplier::search_limits {spec} {
    variable rules
    dict with rules {}
    variable reports
    set allowance [expr {[dict size $reports] > 0 ? $pm_margin_drawn : $pm_margin}]
    set slew [expr {$slew_margin * [dict get $spec slew]}]
    return [list \
        supply         max [dict get $spec idd] \
        k_min          min $k_target \
        f_k            min $fk_least \
        slew_rule_rise min $slew_rule \
        slew_rule_fall min $slew_rule \
        crossings      equal 1 \
        pm             min [expr {[dict get $spec pm] + $allowance}] \
        peak           max $peak_target \
        slew_rise      min $slew \
        slew_fall      min $slew \
        settle_rise    max $settle_limit \
        settle_fall    max $settle_limit]
}

# Sense units that bring K to its target: K follows the sense units, since
# they divide the sense current
proc ::adasize::multiplier::sense_next {sense k_target k} {
    return [expr {int(ceil($sense * $k_target / $k))}]
}

# The greatest supply current over the corners, each at its least, nominal
# and greatest tuning current, with where it lies. The figures come from
# operating points, because the bias branches copy the tuning current, so
# a sum of nominal currents is short by several times itune (finding Z1).
# A supply past the limit stops the sizing.
proc ::adasize::multiplier::supply_check {checks limit} {
    set greatest ""
    dict for {corner figure} $checks {
        foreach {key end} {idd_least itune_min idd itune idd_greatest itune_max} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                return -code error "adasize: the operating points of cmult_ota at $corner hold no $key"
            }
            set value [dict get $figure $key]
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
                set where $corner/$end
            }
        }
    }
    if {$greatest eq ""} {
        return -code error "adasize: the operating points of cmult_ota hold no corner"
    }
    if {$greatest > $limit} {
        return -code error [format "adasize: cmult_ota cannot meet spec row idd: the supply current is %.4g uA at %s, over %.4g uA" \
            [expr {$greatest * 1e6}] $where [expr {$limit * 1e6}]]
    }
    return [list $greatest $where]
}

# The least phase margin of the loop checks and where it lies. A loop
# with more than one unity crossing stops the sizing, since I_2 alone
# does not mend it.
proc ::adasize::multiplier::loop_verdict {loops} {
    if {[dict size $loops] == 0} {
        return -code error "adasize: the loop checks of cmult_ota hold no corner"
    }
    dict for {where figure} $loops {
        foreach key {crossings pm} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                return -code error "adasize: the loop checks of cmult_ota at $where hold no $key"
            }
        }
        if {[dict get $figure crossings] != 1} {
            return -code error [format "adasize: cmult_ota cannot meet spec row pm: %s unity crossings at %s" \
                [dict get $figure crossings] $where]
        }
    }
    return [::adasize::sizing::worst $loops pm]
}

# Sink units that would bring the least margin pm to pm_target. The lag of
# the second pole, 90 degrees less the margin, goes as UGF/p2 through its
# tangent, and p2 follows g_m5.
proc ::adasize::multiplier::sink_estimate {units pm pm_target} {
    set pi [expr {acos(-1.0)}]
    set lag [expr {min(89.0, max(1.0, 90.0 - $pm))}]
    set wanted [expr {min(89.0, max(1.0, 90.0 - $pm_target))}]
    set ratio [expr {tan($lag * $pi / 180.0) / tan($wanted * $pi / 180.0)}]
    return [expr {int(ceil($units * $ratio - 1e-9))}]
}

# The next step of the search for the least sink units that reach
# pm_target, from the counts tried so far and their least margins. It
# returns {try N}, {done N} once N reaches the target and N - 1 does not
# (or N is least, the floor that a point of the settling search sets), or
# {short N} when the greatest count allowed falls short.
# Between a failing and a passing count it bisects. The estimate steers
# only the first steps, because g_m5 grows slower than I_2 with M5 held.
proc ::adasize::multiplier::sink_next {tried pm_target most {least 1}} {
    set fail ""
    set pass ""
    dict for {units pm} $tried {
        if {![string is integer -strict $units] || $units < $least || ![string is double -strict $pm]} {
            return -code error "adasize: the sink-unit search holds a garbled entry: $units $pm"
        }
        if {$pm >= $pm_target} {
            if {$pass eq "" || $units < $pass} {
                set pass $units
            }
        } elseif {$fail eq "" || $units > $fail} {
            set fail $units
        }
    }
    if {$pass eq "" && $fail eq ""} {
        return -code error "adasize: the sink-unit search has tried no count"
    }
    if {$pass ne "" && $fail ne "" && $fail > $pass} {
        return -code error "adasize: the phase margin of cmult_ota falls as I_2 grows: $pass sink units reach [format %.1f $pm_target] degrees and $fail do not"
    }
    if {$pass eq ""} {
        if {$fail >= $most} {
            return [list short $fail]
        }
        set next [sink_estimate $fail [dict get $tried $fail] $pm_target]
        return [list try [expr {min($most, max($fail + 1, $next))}]]
    }
    if {$pass == $least || ($fail ne "" && $pass - $fail == 1)} {
        return [list done $pass]
    }
    if {$fail eq ""} {
        set next [sink_estimate $pass [dict get $tried $pass] $pm_target]
        return [list try [expr {max($least, min($pass - 1, $next))}]]
    }
    return [list try [expr {($fail + $pass) / 2}]]
}

# The sink units kept when the search ends under the count drawn: the
# least count from count up whose {pm peak} in figures clears pm_target by
# pm_band and the peak target by peak_band, or the drawn count when none
# does. limits is {pm_target peak_target pm_band peak_band}.
proc ::adasize::multiplier::band_pick {count drawn figures limits} {
    lassign $limits pm_target peak_target pm_band peak_band
    if {$count >= $drawn} {
        return $count
    }
    for {set fewer $count} {$fewer < $drawn} {incr fewer} {
        if {![dict exists $figures $fewer] || [llength [dict get $figures $fewer]] != 2} {
            return -code error "adasize: the loop checks of $fewer sink units are missing"
        }
        lassign [dict get $figures $fewer] pm peak
        if {![string is double -strict $pm] || ![string is double -strict $peak]} {
            return -code error "adasize: the loop checks of $fewer sink units are garbled: [dict get $figures $fewer]"
        }
        if {$pm >= $pm_target + $pm_band && $peak <= $peak_target - $peak_band} {
            return $fewer
        }
    }
    return $drawn
}

# Slew and settling of the step checks. A slew under its least stops the
# sizing; settling past its limit is returned as a miss, with the slowest
# settling and its corner.
proc ::adasize::multiplier::step_verdict {steps slew_least settle_limit} {
    dict for {corner figure} $steps {
        foreach key {slew_rise slew_fall settle} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                return -code error "adasize: the step checks of cmult_ota at $corner hold no $key"
            }
        }
    }
    foreach key {slew_rise slew_fall} {
        lassign [::adasize::sizing::worst $steps $key] slew where
        if {$slew < $slew_least} {
            return -code error [format "adasize: cmult_ota cannot meet spec row slew: %s is %.4g V/us at %s at itune_max, under %.4g V/us" \
                $key [expr {$slew * 1e-6}] $where [expr {$slew_least * 1e-6}]]
        }
    }
    lassign [::adasize::sizing::worst $steps settle max] settle where
    set misses {}
    if {$settle > $settle_limit} {
        dict set misses settling [list [format %.3f [expr {$settle * 1e6}]] us $where]
    }
    return [list $settle $where $misses]
}

# Slew rules of both edges at every corner (finding Z2). The rising edge
# takes I_1/(C_m + C_p) with the tail current of its own edge, because the
# catch holds G and the pair adds little to node X (finding W2). The
# falling edge takes (I_1 - I_tune)/C_m, because there the multiplier's
# pair sinks its whole tail from node X (finding W1). C_m and C_p are
# measured with the corner's passives, and itune is the pair's tail at
# itune_max. Returns the least rate of each edge with its corner.
proc ::adasize::multiplier::slew_rates {checks itune} {
    set rates [dict create]
    dict for {corner figure} $checks {
        foreach key {edge_current fall_current cm cp} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                return -code error "adasize: the checks of cmult_ota at $corner hold no $key"
            }
        }
        lassign [lmap key {edge_current fall_current cm cp} {dict get $figure $key}] rising falling cm cp
        if {$cm <= 0 || $cp < 0} {
            return -code error "adasize: the checks of cmult_ota at $corner hold a capacitance of C_m $cm or C_p $cp"
        }
        dict set rates $corner rise [expr {$rising / ($cm + $cp)}]
        dict set rates $corner fall [expr {($falling - $itune) / $cm}]
    }
    if {[dict size $rates] == 0} {
        return -code error "adasize: the checks of cmult_ota hold no corner"
    }
    set result {}
    foreach edge {rise fall} {
        lappend result $edge [::adasize::sizing::worst $rates $edge]
    }
    return $result
}

# The rates of slew_rates, either under least stopping the sizing
proc ::adasize::multiplier::slew_rules {checks itune least} {
    set result [slew_rates $checks $itune]
    foreach edge {rise fall} {
        lassign [dict get $result $edge] rate where
        if {$rate < $least} {
            return -code error [format "adasize: cmult_ota fails the %s slew rule: %.4g V/us at %s, under %.4g V/us" \
                [expr {$edge eq "rise" ? "rising" : "falling"}] [expr {$rate * 1e-6}] $where [expr {$least * 1e-6}]]
        }
    }
    return $result
}

# The capacitive-feedback bound: C_p at the greatest of the corners, which
# have their own passives, against K at itune_max (design rule of findings
# S3 and U4).
proc ::adasize::multiplier::feedback_check {checks cload ratio} {
    set kvalues {}
    dict for {corner figure} $checks {
        foreach key {k_max cp} {
            if {![dict exists $figure $key]} {
                return -code error "adasize: the checks of cmult_ota at $corner hold no $key"
            }
        }
        lappend kvalues [dict get $figure k_max]
    }
    lassign [::adasize::sizing::worst $checks cp max] cp cp_where
    return [::adasize::equations::feedback_bound $cp $kvalues $cload $ratio]
}

# The first corner, in the order of the checks, where the multiplier's
# bandwidth f_K is under the least allowed; empty when none is.
proc ::adasize::multiplier::bandwidth_short {checks least} {
    dict for {corner figure} $checks {
        if {![dict exists $figure f_k] || ![string is double -strict [dict get $figure f_k]]} {
            return -code error "adasize: the checks of cmult_ota at $corner hold no f_k"
        }
        if {[dict get $figure f_k] < $least} {
            return $corner
        }
    }
    return ""
}

proc ::adasize::multiplier::Sizes {tail_units sink_units drive_units cm_side rz_l sense cp_side {tune_units 4}} {
    return [dict create cell cmult_ota \
        devices [core $tail_units $sink_units $drive_units $cm_side $rz_l] \
        subcells [dict create cap_multiplier [devices $sense $cp_side $tune_units]]]
}

# The pair's tail at a tuning current: MK8 copies MKT1
proc ::adasize::multiplier::pair_tail {itune tune_units} {
    variable geometry
    return [expr {$itune * [lindex [dict get $geometry MK8] 3] / double($tune_units)}]
}

proc ::adasize::multiplier::Folder {} {
    variable rundir
    return [expr {$rundir ne "" ? $rundir : [file join [::adasize::util::root] build run sizing cmult_ota]}]
}

# Runs the checks at every corner: the OTA's operating points first, then
# the multiplier with that corner's node-X load.
proc ::adasize::multiplier::Check {spec sizes} {
    set netlists [Netlists $sizes cmult_ota]
    set subnet [dict get $netlists cap_multiplier]
    set alone [dict get [Netlists $sizes cap_multiplier] cap_multiplier]
    set body [Body [dict get $netlists cmult_ota]]
    set out [Folder]
    set cp_side [dict get $sizes subcells cap_multiplier CP w]
    set cm_side [dict get $sizes devices CM w]
    set vfall [expr {[dict get $spec vref] + 0.5}]
    set mk1_units [dict get $sizes subcells cap_multiplier MK1 units]
    variable reports
    set wiring_g 0.0
    if {[dict exists $reports cap_multiplier]} {
        set wiring_g [expr {[::adasize::parasitics::net_total [dict get $reports cap_multiplier] g] * 1e-15}]
    }

    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list $corner/op [op_deck $corner $spec $subnet $body ""] [file join $out $corner op]]
    }
    set results [::adasize::ngspice::run_many $jobs]
    set checks [dict create]
    set jobs {}
    foreach corner [dict get $spec corners] {
        set figures [::adasize::ngspice::figures [dict get $results $corner/op]]
        Require $figures {vx gds_x cx gm5 idd idd_least idd_greatest gm_mk1 gm_mk7 gds_mk7 gm_pair
            cgg_mk7 cdd_mk7 cgg_mk1 cdd_mk6 tail_vds tail_vdsat mk8_vds mk8_vdsat mk8_vds_double mk8_vdsat_double} \
            "the operating point of cmult_ota at $corner"
        set figure [dict create \
            vx [dict get $figures vx] rx [expr {1.0 / [dict get $figures gds_x]}] \
            cx [dict get $figures cx] gm5 [dict get $figures gm5] idd [dict get $figures idd] \
            idd_least [dict get $figures idd_least] idd_greatest [dict get $figures idd_greatest] \
            k_ratio_op [expr {$mk1_units * [dict get $figures gm_mk1] / ([dict get $figures gm_mk7] + [dict get $figures gds_mk7])}] \
            gm1 [expr {4 * [dict get $figures gm_pair]}] \
            f_k_op [::adasize::equations::multiplier_bandwidth [dict get $figures gm_mk7] \
                [expr {[dict get $figures cgg_mk7] + [dict get $figures cdd_mk7] + $mk1_units * [dict get $figures cgg_mk1] + [dict get $figures cdd_mk6] + $wiring_g}]] \
            tail_margin [expr {[dict get $figures tail_vds] - [dict get $figures tail_vdsat]}] \
            mk8_margin [expr {[dict get $figures mk8_vds] - [dict get $figures mk8_vdsat]}] \
            mk8_margin_double [expr {[dict get $figures mk8_vds_double] - [dict get $figures mk8_vdsat_double]}]]
        dict set checks $corner $figure
        lappend jobs [list $corner/edge [op_deck $corner $spec $subnet $body [dict get $figure vx]] [file join $out $corner edge]]
        lappend jobs [list $corner/fall [op_deck $corner $spec $subnet $body [dict get $figure vx] $vfall] [file join $out $corner fall]]
        lappend jobs [list $corner/ac [ac_deck $corner $spec $alone $figure $cp_side $cm_side] [file join $out $corner ac]]
    }
    set results [::adasize::ngspice::run_many $jobs]
    foreach corner [dict get $spec corners] {
        set edge [::adasize::ngspice::figures [dict get $results $corner/edge]]
        set fall [::adasize::ngspice::figures [dict get $results $corner/fall]]
        set ac [::adasize::ngspice::figures [dict get $results $corner/ac]]
        Require $edge {tail_current} "the rising edge's operating point of cmult_ota at $corner"
        Require $fall {tail_current} "the falling edge's operating point of cmult_ota at $corner"
        dict set checks $corner edge_current [dict get $edge tail_current]
        dict set checks $corner fall_current [dict get $fall tail_current]
        Require $ac {cp cm k_min k_max k_low f_k k_double} "the multiplier check of cmult_ota at $corner"
        foreach key {cp cm k_min k_max k_low f_k k_double} {
            dict set checks $corner $key [dict get $ac $key]
        }
        dict set checks $corner k_tune_ratio [expr {[dict get $ac k_double] / [dict get $ac k_low]}]
    }
    return $checks
}

# The loop bench at every corner at itune_min, itune and itune_max, keyed
# CORNER/least, CORNER/nominal and CORNER/greatest.
proc ::adasize::multiplier::Loops {spec sizes} {
    variable loops_seen
    set cells [Cells $sizes]
    set seen [list $spec $cells]
    if {[dict exists $loops_seen $seen]} {
        return [dict get $loops_seen $seen]
    }
    set jobs {}
    foreach corner [dict get $spec corners] {
        foreach {end key} {least itune_min nominal itune greatest itune_max} {
            set tuned [dict replace $spec itune [dict get $spec $key]]
            lappend jobs [list $corner/$end [bench_deck loop $corner $tuned $cells] [file join [Folder] $corner loop_$end]]
        }
    }
    set results [::adasize::ngspice::run_many $jobs]
    set loops [dict create]
    foreach job $jobs {
        set name [lindex $job 0]
        set figures [::adasize::ngspice::figures [dict get $results $name]]
        Require $figures {ugf_hz phase_margin_deg unity_crossings peaking_db} "the loop check of cmult_ota at $name"
        dict set loops $name [dict create ugf [dict get $figures ugf_hz] pm [dict get $figures phase_margin_deg] \
            crossings [dict get $figures unity_crossings] peaking_db [dict get $figures peaking_db]]
    }
    dict set loops_seen $seen $loops
    return $loops
}

# The step bench at every corner at itune_max. An edge that does not reach
# 80 % prints no slew, which stops the sizing here.
proc ::adasize::multiplier::Steps {spec sizes} {
    set cells [Cells $sizes]
    set tuned [dict replace $spec itune [dict get $spec itune_max]]
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list $corner [bench_deck step $corner $tuned $cells] [file join [Folder] $corner step]]
    }
    set results [::adasize::ngspice::run_many $jobs]
    set steps [dict create]
    foreach corner [dict get $spec corners] {
        set figures [::adasize::ngspice::figures [dict get $results $corner]]
        Require $figures {slew_rise_v_per_us slew_fall_v_per_us settle_us settle_rise_us settle_fall_us dip_mv} \
            "the step check of cmult_ota at $corner and itune_max"
        dict set steps $corner [dict create \
            slew_rise [expr {[dict get $figures slew_rise_v_per_us] * 1e6}] \
            slew_fall [expr {[dict get $figures slew_fall_v_per_us] * 1e6}] \
            settle [expr {[dict get $figures settle_us] * 1e-6}] \
            settle_rise [expr {[dict get $figures settle_rise_us] * 1e-6}] \
            settle_fall [expr {[dict get $figures settle_fall_us] * 1e-6}] \
            dip [expr {[dict get $figures dip_mv] * 1e-3}]]
    }
    return $steps
}

# Every figure of KEYS must have been printed by the run WHAT
proc ::adasize::multiplier::Require {figures keys what} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            return -code error "adasize: $what printed no $key"
        }
    }
}

# Both sized cells as one text, the subcell first
proc ::adasize::multiplier::Cells {sizes} {
    set netlists [Netlists $sizes cmult_ota]
    return "[dict get $netlists cap_multiplier]\n[dict get $netlists cmult_ota]"
}

# The sized cells with the parasitics of the drawing of cell: cmult_ota for
# the block's own checks, and cap_multiplier for the multiplier alone, as
# the kfactor bench places it
proc ::adasize::multiplier::Netlists {sizes cell} {
    variable reports
    set netlists [::adasize::netlist::render_cells $sizes]
    if {[dict exists $reports $cell]} {
        set netlists [::adasize::parasitics::annotate $netlists [dict get $reports $cell] $cell]
    }
    return $netlists
}

# A bench of the block at one corner, with the kit's models inlined and the
# sized netlists in place of their includes.
proc ::adasize::multiplier::bench_deck {bench corner spec cells} {
    set template [file join $::adasize::benches::templates $bench.sp]
    set text [::adasize::benches::render $template cmult_ota $spec sizing]
    return [::adasize::datasheet::schematic_deck $text "" $corner $cells]
}

# The body of the sized cmult_ota, placed at the top of a deck so that node
# X can be held by a source.
proc ::adasize::multiplier::Body {netlist} {
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside && [string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Tail margins of the reference OTA
# ----------------------------------------------------------------------------

# The reference has no tuning port and no multiplier, so its operating
# points are solved from its own netlist: the tail's saturation margin in
# unity feedback at every corner, and the tail current on the slewing edge
# with node X held (review findings S2 and T3).
proc ::adasize::multiplier::core_deck {corner spec body vx} {
    set lines [list "reference operating point at $corner" [::adasize::ngspice::corner_models $corner]]
    lappend lines "vsup vdd 0 [::adasize::util::format_number [dict get $spec supply]]" "vgnd vss 0 0"
    lappend lines "iref vdd ibias [::adasize::util::format_number [dict get $spec iref]]"
    lappend lines "cl vout 0 [::adasize::util::format_number [dict get $spec cload]]"
    lappend lines "vinp vinp 0 [::adasize::util::format_number [dict get $spec vref]]"
    if {$vx eq ""} {
        lappend lines "vfb vinn vout 0"
    } else {
        lappend lines "vinn vinn 0 0.4" "vhold x 0 [::adasize::util::format_number $vx]"
    }
    lappend lines $body ".control" "set num_threads=1" "op"
    lappend lines "let tail_margin = @m.xm7_1.msky130_fd_pr__nfet_01v8\[vds\] - @m.xm7_1.msky130_fd_pr__nfet_01v8\[vdsat\]"
    lappend lines {echo "tail_margin = $&tail_margin"} "let vx = v(x)" {echo "vx = $&vx"}
    lappend lines "let tail_current = 0"
    foreach unit [Units $body xm7] {
        lappend lines "let tail_current = tail_current + @m.$unit.msky130_fd_pr__nfet_01v8\[id\]"
    }
    lappend lines {echo "tail_current = $&tail_current"} ".endc" ".end" ""
    return [join $lines \n]
}

proc ::adasize::multiplier::core_margins {spec netlist} {
    variable rundir
    set root [::adasize::util::root]
    set out [expr {$rundir ne "" ? $rundir : [file join $root build run sizing [dict get $spec block]]}]
    set body [Body $netlist]
    set jobs {}
    foreach corner [dict get $spec corners] {
        lappend jobs [list $corner [core_deck $corner $spec $body ""] [file join $out $corner op]]
    }
    set results [::adasize::ngspice::run_many $jobs]
    set checks [dict create]
    set jobs {}
    foreach corner [dict get $spec corners] {
        set figures [::adasize::ngspice::figures [dict get $results $corner]]
        dict set checks $corner tail_margin [dict get $figures tail_margin]
        lappend jobs [list $corner [core_deck $corner $spec $body [dict get $figures vx]] [file join $out $corner edge]]
    }
    set results [::adasize::ngspice::run_many $jobs]
    foreach corner [dict get $spec corners] {
        set figures [::adasize::ngspice::figures [dict get $results $corner]]
        dict set checks $corner edge_current [dict get $figures tail_current]
    }
    return [margin_verdict [dict get $spec block] $checks]
}

# The least tail margin and edge current with their corners; a tail out of
# saturation at any corner stops the sizing.
proc ::adasize::multiplier::margin_verdict {block checks} {
    dict for {corner figure} $checks {
        foreach key {tail_margin edge_current} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                return -code error "adasize: the operating point of $block at $corner holds no $key"
            }
        }
    }
    lassign [::adasize::sizing::worst $checks tail_margin] margin where
    if {$margin < 0} {
        return -code error [format "adasize: %s leaves its tail out of saturation at %s (margin %.4f V)" \
            $block $where $margin]
    }
    lassign [::adasize::sizing::worst $checks edge_current] edge edge_where
    return [dict create tail [list [format %.4f $margin] $where] \
        edge_current [list [format %.4g $edge] $edge_where] corners $checks]
}
