# ============================================================================
# equations.tcl        source equations of the sized blocks
# ============================================================================
# Short titles cite "A Slew Rate Enhancement Technique for Operational
# Amplifiers based on a Tunable Active Gm-based Capacitance Multiplication
# Circuit" and "An Analytical Model for the Slewing Behavior of CMOS
# Two-Stage Operational Transconductance Amplifiers". SI units throughout,
# slew rates in V/s.

namespace eval ::adasize::equations {
    variable pi [expr {acos(-1)}]

    # T_SL bisection
    variable bracket_steps 200
    variable bisection_steps 200
}

# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

proc ::adasize::equations::Value {name value} {
    if {![::adasize::util::is_finite $value]} {
        return -code error "adasize: equation input $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc ::adasize::equations::Positive {name value} {
    set value [Value $name $value]
    if {$value <= 0.0} {
        return -code error "adasize: equation input $name must be positive, not $value"
    }
    return $value
}

proc ::adasize::equations::NonNegative {name value} {
    set value [Value $name $value]
    if {$value < 0.0} {
        return -code error "adasize: equation input $name must not be negative, not $value"
    }
    return $value
}

# Named inputs of the slewing models, each checked by its rule
proc ::adasize::equations::Inputs {given rules} {
    set result {}
    foreach {name rule} $rules {
        if {![dict exists $given $name]} {
            return -code error "adasize: equation input $name is missing"
        }
        dict set result $name [$rule $name [dict get $given $name]]
    }
    foreach name [dict keys $given] {
        if {![dict exists $rules $name]} {
            return -code error "adasize: unknown equation input $name"
        }
    }
    return $result
}

# ============================================================================
# Capacitance multiplier
# ============================================================================

# K = g_m1 r_o7 with the paper's M1 and M7 (Slew Rate Enhancement
# Technique, section 2)
proc ::adasize::equations::k_factor {gm1 ro7} {
    return [expr {[Positive gm1 $gm1] * [Positive ro7 $ro7]}]
}

# C_eq = C_p (1 + K) (Slew Rate Enhancement Technique, section 2)
proc ::adasize::equations::c_eq {cp k} {
    return [expr {[Positive cp $cp] * (1.0 + [NonNegative k $k])}]
}

# The slew is enhanced while the tuning current stays below (1 + K) I_ss
# (Slew Rate Enhancement Technique, section 3)
proc ::adasize::equations::slew_enhanced {itune k iss} {
    set itune [Positive itune $itune]
    set k [NonNegative k $k]
    set iss [Positive iss $iss]
    return [expr {$itune < (1.0 + $k) * $iss}]
}

# The design rules below are the plan's own, cited as "adasize
# architecture", section 6, where each is derived.

# Multiplier bandwidth f_K = g_m7/(2 pi C_G), the pole of node G, where C_G
# counts the gates of MK7 and MK1 and the drains on G (adasize
# architecture, section 6, review finding T1)
proc ::adasize::equations::multiplier_bandwidth {gm7 cg} {
    variable pi
    return [expr {[Positive gm7 $gm7] / (2.0 * $pi * [Positive cg $cg])}]
}

# DC current at node X from the multiplier, dI_X = K (dI_S + g_m7 dV_T7)
# + g_mK dV_TK, and the input offset it gives, dI_X/g_m1 (adasize
# architecture, section 6, review findings R2 and C1)
proc ::adasize::equations::multiplier_offset {k dis gm7 dvt7 gmk dvtk gm1} {
    set k [NonNegative k $k]
    set dix [expr {$k * ([Value dis $dis] + [Positive gm7 $gm7] * [Value dvt7 $dvt7]) \
        + [Positive gmk $gmk] * [Value dvtk $dvtk]}]
    return [expr {$dix / [Positive gm1 $gm1]}]
}

# ----------------------------------------------------------------------------
# Capacitive feedback through the multiplier
# ----------------------------------------------------------------------------
# The multiplier puts C_eq dv_out/dt into X but draws only C_p dv_out/dt
# from vout, and C_m returns the move of X to vout. The nodal equations of
# the second stage then give a right-half-plane pole once C_m (C_eq - C_L -
# C_p) exceeds C_X (C_L + C_m + C_p) (adasize architecture, section 6,
# review findings S3 and U4).

# Coefficient of s, C_X (C_L + C_m + C_p) + C_m (C_L + C_p - C_eq). A
# negative value is a right-half-plane pole.
proc ::adasize::equations::feedback_coefficient {cx cl cm cp ceq} {
    set cx [Positive cx $cx]
    set cl [Positive cl $cl]
    set cm [Positive cm $cm]
    set cp [Positive cp $cp]
    set ceq [Positive ceq $ceq]
    return [expr {$cx * ($cl + $cm + $cp) + $cm * ($cl + $cp - $ceq)}]
}

# C_eq where the coefficient is zero, C_X (C_L + C_m + C_p)/C_m + C_L + C_p
proc ::adasize::equations::feedback_critical_ceq {cx cl cm cp} {
    set cx [Positive cx $cx]
    set cl [Positive cl $cl]
    set cm [Positive cm $cm]
    set cp [Positive cp $cp]
    return [expr {$cx * ($cl + $cm + $cp) / $cm + $cl + $cp}]
}

# Greatest of the K values read over the band and the tuning range
proc ::adasize::equations::k_greatest {values} {
    if {![string is list $values]} {
        return -code error "adasize: equation input kvalues is not a list: '$values'"
    }
    if {[llength $values] == 0} {
        return -code error "adasize: equation input kvalues holds no K value"
    }
    set greatest 0.0
    set index 0
    foreach value $values {
        incr index
        if {[string trim $value] eq ""} {
            return -code error "adasize: equation input k($index) is missing"
        }
        set greatest [expr {max($greatest, [Positive k($index) $value])}]
    }
    return $greatest
}

# C_eq = C_p (1 + k_max) is held to at most ratio C_L, 0.4 by default,
# with k_max the greatest K under the node-X load at itune_max over the
# band and C_p at high passives plus the coupling from vout to S and G
# (adasize architecture, section 6, review findings S3 and U4)
proc ::adasize::equations::feedback_bound {cp kvalues cl {ratio 0.4}} {
    set cp [Positive cp $cp]
    set cl [Positive cl $cl]
    set ratio [Positive ratio $ratio]
    set kmax [k_greatest $kvalues]

    set ceq [expr {$cp * (1.0 + $kmax)}]
    if {$ceq > $ratio * $cl} {
        return -code error [format "adasize: row capacitive feedback through the multiplier:\
            C_p (1 + k_max) is %.4g F with C_p %.4g F and k_max %.4g, over %.4g C_L = %.4g F" \
            $ceq $cp $kmax $ratio [expr {$ratio * $cl}]]
    }
    return [dict create ceq $ceq k_max $kmax ratio [expr {$ceq / $cl}]]
}

# ============================================================================
# Two-stage slewing
# ============================================================================

# First-stage limit I_1/C_c (Analytical Model for the Slewing Behavior,
# section 1)
proc ::adasize::equations::slew_first {i1 cc} {
    return [expr {[Positive i1 $i1] / [Positive cc $cc]}]
}

# Second-stage limit I_2/(C_L + C_c) (Analytical Model for the Slewing
# Behavior, section 1 and equation (14))
proc ::adasize::equations::slew_second {i2 cl cc} {
    return [expr {[Positive i2 $i2] / ([Positive cl $cl] + [Positive cc $cc])}]
}

# The classic model holds only if I_2 > (1 + C_L/C_c) I_1 (Analytical
# Model for the Slewing Behavior, equation (7))
proc ::adasize::equations::classic_valid {i1 i2 cl cc} {
    set i1 [Positive i1 $i1]
    set i2 [Positive i2 $i2]
    set cl [Positive cl $cl]
    set cc [Positive cc $cc]
    return [expr {$i2 > (1.0 + $cl / $cc) * $i1}]
}

# Output swing of a slewing edge until the input pair leaves full
# switching. Linear settling takes over where its slope error*beta*g_m1/C_c
# falls to I_1/C_c, so at an output error of I_1/(beta g_m1).
proc ::adasize::equations::slewing_swing {step i1 gm1 beta} {
    set step [Positive step $step]
    set left [expr {[Positive i1 $i1] / ([Positive beta $beta] * [Positive gm1 $gm1])}]
    if {$left >= $step} {
        return -code error [format "adasize: a %.3g V step never slews: linear settling starts %.3g V from its end" $step $left]
    }
    return [expr {$step - $left}]
}

# Settling time of a step to band: the slewing swing at the slew rate sr,
# then one closed-loop pole at beta times the unity-gain frequency from
# the error where slewing ends. Ringing and slow doublets are left out, so
# a block whose settling runs past it has a slower tail than its loop.
proc ::adasize::equations::settling_time {step sr i1 gm1 beta ugf band} {
    set swing [slewing_swing $step $i1 $gm1 $beta]
    set left [expr {$step - $swing}]
    set band [Positive band $band]
    if {$band >= $left} {
        return -code error [format "adasize: the band %.3g V is not under the error %.3g V where slewing ends" $band $left]
    }
    set pi [expr {acos(-1.0)}]
    set tau [expr {1.0 / (2.0 * $pi * $beta * [Positive ugf $ugf])}]
    return [expr {$swing / [Positive sr $sr] + $tau * log($left / $band)}]
}

# ----------------------------------------------------------------------------
# Triode-limited slew, Analytical Model for the Slewing Behavior, section 2
# ----------------------------------------------------------------------------
# Inputs, with M4 the mirror output device of the first stage:
#   i1 i2 cl cc   tail and sink currents, load and Miller capacitors
#   rc            nulling resistor R_c
#   gm4           k_4 V_eff4 of equation (12), taken as g_m of M4 at I_1
#   vth           V_THP of M4 (negative) for (24), V_THN (positive) for (26)
#   swing         output swing to the start of linear settling
# Equation (24) is printed with h' and k'_4, the symbols of the PMOS-input
# case. Both name the mirror device M4 of the amplifier at hand, so h and
# k_4 V_eff4 of that device are used.

proc ::adasize::equations::triode_terms {inputs} {
    dict with inputs {}
    set sum [expr {$cl + $cc}]

    # (15) and (21)
    set h [expr {$gm4 * $sum}]

    # (16) and (22) as printed, which vanish at R_c k_4 V_eff4 = 1. Solving
    # (8) to (11) gives C_L C_c (1 + R_c k_4 V_eff4) instead, three times the
    # printed p at R_c k_4 V_eff4 = 0.5. The printed form is kept.
    set p [expr {abs($cl * $cc * ($rc * $gm4 - 1.0))}]
    if {$p == 0.0} {
        return -code error "adasize: p of equation (16) is zero (R_c k_4 V_eff4 = 1), so the triode slew model is singular"
    }

    # (25) and (27)
    set q [expr {$i1 - $gm4 * $vth}]
    return [dict create h $h p $p q $q sum $sum]
}

# Falling edge of the NMOS-input OTA: equations (14) to (18), (24), (25).
# Returns the magnitude of SR_N^- and its parts.
proc ::adasize::equations::triode_fall {given} {
    set inputs [Inputs $given {
        i1 Positive i2 Positive cl Positive cc Positive rc NonNegative
        gm4 Positive vth Value swing Positive
    }]
    if {[dict get $inputs vth] >= 0.0} {
        return -code error "adasize: V_THP of equation (25) must be negative, not [dict get $inputs vth]"
    }
    set terms [triode_terms $inputs]
    dict with inputs {}
    dict with terms {}

    # (18)
    set a [expr {-$cc * $i2 / ($cl * $sum) + $cc * $q / $p}]

    # (14), measured from its own value at t = 0
    set output [list apply {{i2 sum a p h t} {
        expr {-$i2 / $sum * $t - $a * $p / $h * (exp(-$h / $p * $t) - 1.0)}
    }} $i2 $sum $a $p $h]
    set tsl [Crossing $output [expr {-$swing}] [expr {$swing * $sum / $i2}]]

    # (24)
    set sr [expr {-$i2 / $sum + $cc / ($tsl * $h) * ($q - $i2 * $p / ($cl * $sum))}]
    return [dict create sr [expr {-$sr}] tsl $tsl a $a h $h p $p q $q]
}

# Rising edge of the PMOS-input OTA: equations (19) to (23), (26), (27)
proc ::adasize::equations::triode_rise {given} {
    set inputs [Inputs $given {
        i1 Positive i2 Positive cl Positive cc Positive rc NonNegative
        gm4 Positive vth Value swing Positive
    }]
    if {[dict get $inputs vth] <= 0.0} {
        return -code error "adasize: V_THN of equation (27) must be positive, not [dict get $inputs vth]"
    }
    set terms [triode_terms $inputs]
    dict with inputs {}
    dict with terms {}

    # (20)
    set a [expr {$cc * $i2 / ($cl * $sum) + $cc * $q / $p}]

    # (19), measured from its own value at t = 0
    set output [list apply {{i2 sum a p h t} {
        expr {$i2 / $sum * $t - $a * $p / $h * (exp(-$h / $p * $t) - 1.0)}
    }} $i2 $sum $a $p $h]
    set tsl [Crossing $output $swing [expr {$swing * $sum / $i2}]]

    # (26)
    set sr [expr {$i2 / $sum + $cc / ($tsl * $h) * ($q + $i2 * $p / ($cl * $sum))}]
    return [dict create sr $sr tsl $tsl a $a h $h p $p q $q]
}

# First time at which a trajectory that starts at zero reaches target.
# The trajectories of (14) and (19) are a ramp plus one exponential, so
# they cross a level beyond zero in the ramp's sense exactly once.
proc ::adasize::equations::Crossing {trajectory target guess} {
    variable bracket_steps
    variable bisection_steps

    set sense [expr {$target < 0.0 ? -1.0 : 1.0}]
    set low 0.0
    set high $guess
    set steps 0
    while {$sense * [{*}$trajectory $high] < $sense * $target} {
        set low $high
        set high [expr {2.0 * $high}]
        if {[incr steps] > $bracket_steps} {
            return -code error "adasize: the slewing output never reaches [format %.3g $target] V"
        }
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$sense * [{*}$trajectory $middle] < $sense * $target} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low <= 1e-12 * $high} {
            break
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ----------------------------------------------------------------------------
# Negative slew of the NMOS-input OTA
# ----------------------------------------------------------------------------

# The classic model where equation (7) holds, and the triode-limited SR_N^-
# of equation (24) where it does not (Analytical Model for the Slewing
# Behavior, sections 1 and 2). Returns the magnitude and the model used.
proc ::adasize::equations::slew_fall {given} {
    foreach name {i1 i2 cl cc} {
        if {![dict exists $given $name]} {
            return -code error "adasize: equation input $name is missing"
        }
    }
    dict with given {}
    if {[classic_valid $i1 $i2 $cl $cc]} {
        return [dict create sr [slew_first $i1 $cc] model classic]
    }
    set triode [triode_fall $given]
    return [dict create sr [dict get $triode sr] model triode tsl [dict get $triode tsl]]
}

# ============================================================================
# Two-stage Miller OTA, small signal
# ============================================================================

# Gain of one stage: g_m over the sum of the two output conductances
proc ::adasize::equations::stage_gain {gm gds_a gds_b} {
    return [expr {[Positive gm $gm] / ([Positive gds_a $gds_a] + [Positive gds_b $gds_b])}]
}

# Unity-gain frequency of the dominant pole, g_m1/(2 pi C_c)
proc ::adasize::equations::ugf {gm1 cc} {
    variable pi
    return [expr {[Positive gm1 $gm1] / (2.0 * $pi * [Positive cc $cc])}]
}

# Second pole with a load much larger than node X's own capacitance,
# g_m5/(2 pi C_L)
proc ::adasize::equations::second_pole {gm5 cl} {
    variable pi
    return [expr {[Positive gm5 $gm5] / (2.0 * $pi * [Positive cl $cl])}]
}

# Zero of C_c with its nulling resistor, 1/(2 pi C_c (R_z - 1/g_m5)). A
# positive frequency is a left-half-plane zero. R_z = 1/g_m5 puts it at
# infinity.
proc ::adasize::equations::nulling_zero {gm5 cc rz} {
    variable pi
    set excess [expr {[NonNegative rz $rz] - 1.0 / [Positive gm5 $gm5]}]
    if {$excess == 0.0} {
        return Inf
    }
    return [expr {1.0 / (2.0 * $pi * [Positive cc $cc] * $excess)}]
}

# Pole of a resistor into a capacitor
proc ::adasize::equations::rc_pole {r c} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * [Positive r $r] * [Positive c $c])}]
}

# Phase margin at the unity-gain frequency with the second pole, the
# nulling zero and one further pole
proc ::adasize::equations::phase_margin {ugf p2 zero p3} {
    set ugf [Positive ugf $ugf]
    set p2 [Positive p2 $p2]
    set p3 [Positive p3 $p3]
    if {$zero ne "Inf"} {
        set zero [Value zero $zero]
        if {$zero == 0.0} {
            return -code error "adasize: a zero at 0 Hz has no phase"
        }
    }
    set degrees [expr {180.0 / acos(-1)}]
    set lead [expr {$zero eq "Inf" ? 0.0 : atan($ugf / $zero) * $degrees}]
    return [expr {90.0 - atan($ugf / $p2) * $degrees + $lead - atan($ugf / $p3) * $degrees}]
}
