# ============================================================================
# equations.test       source equations against hand calculations
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

namespace eval ::equationsTest {
    namespace import ::adasize::equations::*

    # The reference OTA's compensation with I_2 halved, so that the classic
    # model fails: bound (1 + 5/1.5) 1.5 uA = 6.5 uA against 3.75 uA.
    variable triode {
        i1 1.5e-6 i2 3.75e-6 cl 5e-12 cc 1.5e-12 rc 33e3
        gm4 15e-6 vth -0.45 swing 0.75
    }
}

# ============================================================================
# Capacitance multiplier
# ============================================================================

# g_mK 5.7 uS with r_o7 17.5 MOhm: K = 5.7e-6 * 17.5e6 = 99.75
test equations-1.1 {K = g_m1 r_o7} -body {
    close_to [::adasize::equations::k_factor 5.7e-6 17.5e6] 99.75 1e-12
} -result 1

# C_p 60 fF with K 100: 60 fF * 101 = 6.06 pF
test equations-1.2 {C_eq = C_p (1 + K)} -body {
    close_to [::adasize::equations::c_eq 60e-15 100] 6.06e-12 1e-12
} -result 1

# (1 + K) I_ss = 101 * 1.3 uA = 131.3 uA
test equations-1.3 {tuning current just under (1 + K) I_ss enhances the slew} -body {
    ::adasize::equations::slew_enhanced [expr {131.3e-6 * (1 - 1e-9)}] 100 1.3e-6
} -result 1

test equations-1.4 {tuning current at or over (1 + K) I_ss does not} -body {
    list [::adasize::equations::slew_enhanced 131.3e-6 100 1.3e-6] \
         [::adasize::equations::slew_enhanced [expr {131.3e-6 * (1 + 1e-9)}] 100 1.3e-6]
} -result {0 0}

test equations-1.5 {a non-positive capacitor or current fails} -body {
    list [catch {::adasize::equations::c_eq 0 100}] \
         [catch {::adasize::equations::k_factor -1e-6 1e6}] \
         [catch {::adasize::equations::slew_enhanced 1e-6 100 0}] \
         [catch {::adasize::equations::c_eq 60e-15 -1}]
} -result {1 1 1 1}

test equations-1.6 {a value that is not a number fails with its name} -body {
    ::adasize::equations::c_eq 60f 100
} -returnCodes error -result {adasize: equation input cp is not a number: '60f'}

# ============================================================================
# Slew limits and the validity of the classic model
# ============================================================================

# 1.5 uA / 1.5 pF = 1.0 V/us; 5 uA / (5 pF + 1.5 pF) = 0.769 V/us
test equations-2.1 {two-stage slew limits} -body {
    list [close_to [::adasize::equations::slew_first 1.5e-6 1.5e-12] 1.0e6 1e-12] \
         [close_to [::adasize::equations::slew_second 5e-6 5e-12 1.5e-12] 0.76923e6 1e-5]
} -result {1 1}

# Bound (1 + 5/1.5) 1.5 uA = 6.5 uA
test equations-2.2 {validity just over the bound} -body {
    ::adasize::equations::classic_valid 1.5e-6 [expr {6.5e-6 * (1 + 1e-6)}] 5e-12 1.5e-12
} -result 1

test equations-2.3 {validity just under the bound} -body {
    ::adasize::equations::classic_valid 1.5e-6 [expr {6.5e-6 * (1 - 1e-6)}] 5e-12 1.5e-12
} -result 0

test equations-2.3a {I_2 exactly at the bound is not valid, since (7) is strict} -body {
    ::adasize::equations::classic_valid 1.5e-6 [expr {(1.0 + 5e-12 / 1.5e-12) * 1.5e-6}] 5e-12 1.5e-12
} -result 0

test equations-2.4 {the model changes exactly at the validity bound} -body {
    set models {}
    foreach factor {0.999999 1.000001} {
        set inputs $::equationsTest::triode
        dict set inputs i2 [expr {6.5e-6 * $factor}]
        lappend models [dict get [::adasize::equations::slew_fall $inputs] model]
    }
    set models
} -result {triode classic}

test equations-2.5 {the classic falling slew is I_1/C_c} -body {
    set inputs $::equationsTest::triode
    dict set inputs i2 7.5e-6
    close_to [dict get [::adasize::equations::slew_fall $inputs] sr] 1.0e6 1e-12
} -result 1

test equations-2.6 {the classic model needs no triode inputs} -body {
    dict get [::adasize::equations::slew_fall {i1 1.5e-6 i2 7.5e-6 cl 5e-12 cc 1.5e-12}] model
} -result classic

test equations-2.7 {a missing slew input fails} -body {
    ::adasize::equations::slew_fall {i1 1.5e-6 i2 7.5e-6 cl 5e-12}
} -returnCodes error -result {adasize: equation input cc is missing}

# ============================================================================
# Triode-limited slew
# ============================================================================

# Hand calculation with I_1 1.5 uA, I_2 3.75 uA, C_L 5 pF, C_c 1.5 pF,
# R_c 33 kOhm, k_4 V_eff4 15 uS, V_THP -0.45 V and a 0.75 V swing:
#   h    = 15e-6 * 6.5e-12                      = 9.75e-17         (15)
#   p    = |5e-12 * 1.5e-12 * (0.495 - 1)|     = 3.7875e-24       (16)
#   q_N  = 1.5e-6 + 15e-6 * 0.45               = 8.25e-6          (25)
#   a    = -173077 + 1.5e-12 * 8.25e-6 / p     = 3.09425e6 V/s    (18)
#   a p/h                                      = 0.120199 V
#   T_SL = (0.75 + 0.120199) / 576923          = 1.50834 us       (14), p/h = 39 ns
#   SR   = 576923 - 0.120199 / T_SL            = 497233 V/s       (24)
test equations-3.1 {triode-limited falling slew against a hand calculation} -body {
    set result [::adasize::equations::triode_fall $::equationsTest::triode]
    list [close_to [dict get $result h] 9.75e-17 1e-9] \
         [close_to [dict get $result p] 3.7875e-24 1e-9] \
         [close_to [dict get $result q] 8.25e-6 1e-9] \
         [close_to [dict get $result a] 3.09425e6 1e-5] \
         [close_to [dict get $result tsl] 1.50834e-6 1e-5] \
         [close_to [dict get $result sr] 497233 1e-5]
} -result {1 1 1 1 1 1}

# The same circuit as a PMOS-input OTA, V_THN +0.45 V:
#   q_P  = 1.5e-6 - 15e-6 * 0.45               = -5.25e-6         (27)
#   a'   = 173077 - 1.5e-12 * 5.25e-6 / p'     = -1.90613e6 V/s   (20)
#   a'p'/h'                                    = -0.074046 V
#   T_SL = (0.75 - 0.074046) / 576923          = 1.42835 us       (19)
#   SR   = 576923 - 0.074046... = 576923 + (C_c/(T_SL h')) (q_P + I_2 p'/(C_L (C_L + C_c)))
#        = 576923 - 1.07712e10 * 4.81298e-6    = 525081 V/s       (26)
test equations-3.2 {triode-limited rising slew against a hand calculation} -body {
    set inputs $::equationsTest::triode
    dict set inputs vth 0.45
    set result [::adasize::equations::triode_rise $inputs]
    list [close_to [dict get $result q] -5.25e-6 1e-9] \
         [close_to [dict get $result a] -1.90613e6 1e-5] \
         [close_to [dict get $result tsl] 1.42835e-6 1e-5] \
         [close_to [dict get $result sr] 525081 1e-5]
} -result {1 1 1 1}

test equations-3.3 {the triode falling slew lies under I_2/(C_L + C_c)} -body {
    set sr [dict get [::adasize::equations::triode_fall $::equationsTest::triode] sr]
    expr {$sr < [::adasize::equations::slew_second 3.75e-6 5e-12 1.5e-12]}
} -result 1

test equations-3.4 {the predicted output reaches the swing at T_SL} -body {
    set result [::adasize::equations::triode_fall $::equationsTest::triode]
    dict with result {}
    set sum 6.5e-12
    set output [expr {-3.75e-6 / $sum * $tsl - $a * $p / $h * (exp(-$h / $p * $tsl) - 1.0)}]
    close_to $output -0.75 1e-9
} -result 1

test equations-3.5 {a trajectory that never reaches its level fails} -body {
    ::adasize::equations::Crossing {apply {{t} {expr {-0.1 * (1.0 - exp(-$t))}}}} -0.75 1e-6
} -returnCodes error -match glob -result {adasize: the slewing output never reaches *}

test equations-3.6 {R_c k_4 V_eff4 = 1 makes p of (16) zero and fails} -body {
    set inputs $::equationsTest::triode
    dict set inputs rc [expr {1.0 / 15e-6}]
    ::adasize::equations::triode_fall $inputs
} -returnCodes error -match glob -result {adasize: p of equation (16) is zero*}

test equations-3.7 {V_THP of the wrong sign fails} -body {
    set inputs $::equationsTest::triode
    dict set inputs vth 0.45
    ::adasize::equations::triode_fall $inputs
} -returnCodes error -result {adasize: V_THP of equation (25) must be negative, not 0.45}

test equations-3.8 {V_THN of the wrong sign fails} -body {
    ::adasize::equations::triode_rise $::equationsTest::triode
} -returnCodes error -result {adasize: V_THN of equation (27) must be positive, not -0.45}

test equations-3.9 {a missing, non-positive or unknown triode input fails} -body {
    set missing [dict remove $::equationsTest::triode gm4]
    set zero $::equationsTest::triode
    dict set zero i2 0
    set unknown $::equationsTest::triode
    dict set unknown rz 1
    list [catch {::adasize::equations::triode_fall $missing} one] $one \
         [catch {::adasize::equations::triode_fall $zero} two] $two \
         [catch {::adasize::equations::triode_fall $unknown} three] $three
} -result {1 {adasize: equation input gm4 is missing} 1 {adasize: equation input i2 must be positive, not 0.0} 1 {adasize: unknown equation input rz}}

# 1 V step, I_1 1.5 uA, g_m1 12 uS, beta 1/2: 1 - 1.5/(0.5 * 12) = 0.75 V
test equations-3.10 {slewing swing to the start of linear settling} -body {
    close_to [::adasize::equations::slewing_swing 1.0 1.5e-6 12e-6 0.5] 0.75 1e-12
} -result 1

test equations-3.11 {a step inside the linear range never slews} -body {
    ::adasize::equations::slewing_swing 0.2 1.5e-6 12e-6 0.5
} -returnCodes error -match glob -result {adasize: a 0.2 V step never slews*}

# ============================================================================
# Two-stage small signal
# ============================================================================

# 10 uS over 50 nS + 15 nS = 153.85
test equations-4.1 {stage gain} -body {
    close_to [::adasize::equations::stage_gain 10e-6 50e-9 15e-9] 153.846 1e-5
} -result 1

# 12 uS / (2 pi 1.5 pF) = 1.2732 MHz; 90 uS / (2 pi 5 pF) = 2.8648 MHz
test equations-4.2 {UGF and second pole} -body {
    list [close_to [::adasize::equations::ugf 12e-6 1.5e-12] 1.27324e6 1e-5] \
         [close_to [::adasize::equations::second_pole 90e-6 5e-12] 2.86479e6 1e-5]
} -result {1 1}

# 1/g_m5 = 11.11 kOhm; R_z 33.33 kOhm leaves 22.22 kOhm with 1.5 pF:
# 1/(2 pi 1.5e-12 22222) = 4.7746 MHz, left half plane
test equations-4.3 {nulling zero in the left half plane} -body {
    close_to [::adasize::equations::nulling_zero 90e-6 1.5e-12 33333.3] 4.7746e6 1e-4
} -result 1

# R_z 0: 1/(2 pi 1.5e-12 * -11111) = -9.5493 MHz, right half plane
test equations-4.4 {nulling zero in the right half plane without R_z} -body {
    close_to [::adasize::equations::nulling_zero 90e-6 1.5e-12 0] -9.5493e6 1e-4
} -result 1

test equations-4.5 {R_z = 1/g_m5 puts the zero at infinity} -body {
    ::adasize::equations::nulling_zero 100e-6 1.5e-12 10e3
} -result Inf

# UGF 1 MHz, p2 3 MHz, zero 5 MHz, p3 100 MHz:
# 90 - 18.435 + 11.310 - 0.573 = 82.302 degrees
test equations-4.6 {phase margin with a left-half-plane zero} -body {
    close_to [::adasize::equations::phase_margin 1e6 3e6 5e6 100e6] 82.302 1e-4
} -result 1

# The same with the zero at -5 MHz: 90 - 18.435 - 11.310 - 0.573 = 59.682
test equations-4.7 {phase margin with a right-half-plane zero} -body {
    close_to [::adasize::equations::phase_margin 1e6 3e6 -5e6 100e6] 59.682 1e-4
} -result 1

test equations-4.8 {phase margin with the zero at infinity} -body {
    close_to [::adasize::equations::phase_margin 1e6 3e6 Inf 100e6] 70.992 1e-4
} -result 1

test equations-4.9 {a non-positive pole or UGF fails} -body {
    list [catch {::adasize::equations::phase_margin 1e6 0 5e6 100e6}] \
         [catch {::adasize::equations::ugf 12e-6 0}] \
         [catch {::adasize::equations::phase_margin 1e6 3e6 0 100e6}]
} -result {1 1 1}


# ----------------------------------------------------------------------------
# Design rules of the multiplier
# ----------------------------------------------------------------------------

test equations-9.1 {f_K of 59 nS on 10 fF is 939 kHz} -body {
    format %.4g [::adasize::equations::multiplier_bandwidth 59e-9 10e-15]
} -result 9.39e+05

test equations-9.4 {1 % of 2.5 nA with K of 100 puts 2.5 nA into X, 0.25 mV at 10 uS} -body {
    format %.4g [::adasize::equations::multiplier_offset 100 25e-12 60e-9 0 5.7e-6 0 10e-6]
} -result 0.00025

test equations-9.5 {threshold offsets of MK7 and the pair add with their own gains} -body {
    # K g_m7 dV_T7 = 100 x 60 nS x 1 mV = 6 nA, g_mK dV_TK = 5.7 uS x -1 mV
    format %.4g [::adasize::equations::multiplier_offset 100 0 60e-9 1e-3 5.7e-6 -1e-3 10e-6]
} -result 3e-05

test equations-9.6 {a zero or garbled input fails} -body {
    list [catch {::adasize::equations::multiplier_bandwidth 0 10e-15} one] $one \
         [catch {::adasize::equations::multiplier_bandwidth 59e-9 abc} two] $two
} -result {1 {adasize: equation input gm7 must be positive, not 0.0} 1 {adasize: equation input cg is not a number: 'abc'}}


# ----------------------------------------------------------------------------
# Capacitive feedback through the multiplier
# ----------------------------------------------------------------------------
# Hand calculation with C_X 0.2 pF, C_L 5 pF, C_m 1 pF and C_p 20 fF:
#   C_X (C_L + C_m + C_p)            = 0.2p * 6.02p             = 1.204e-24
#   C_m (C_L + C_p - C_eq) at 2 pF   = 1p * 3.02p               = 3.02e-24
#   coefficient at 2 pF              = 1.204e-24 + 3.02e-24     = 4.224e-24
#   critical C_eq                    = 1.204e-24 / 1p + 5.02p   = 6.224 pF
#   coefficient at 6.2 pF            = 1.204e-24 - 1p * 1.18p   = +0.024e-24
#   coefficient at 6.25 pF           = 1.204e-24 - 1p * 1.23p   = -0.026e-24

test equations-10.1 {feedback coefficient at C_eq 2 pF against the hand value} -body {
    close_to [::adasize::equations::feedback_coefficient 0.2e-12 5e-12 1e-12 20e-15 2e-12] 4.224e-24 1e-9
} -result 1

test equations-10.2 {critical C_eq against the hand value} -body {
    close_to [::adasize::equations::feedback_critical_ceq 0.2e-12 5e-12 1e-12 20e-15] 6.224e-12 1e-9
} -result 1

test equations-10.3 {the coefficient at 6.2 and 6.25 pF against the hand values} -body {
    list [close_to [::adasize::equations::feedback_coefficient 0.2e-12 5e-12 1e-12 20e-15 6.2e-12] 0.024e-24 1e-6] \
         [close_to [::adasize::equations::feedback_coefficient 0.2e-12 5e-12 1e-12 20e-15 6.25e-12] -0.026e-24 1e-6]
} -result {1 1}

test equations-10.4 {the coefficient changes sign at the critical C_eq} -body {
    set critical [::adasize::equations::feedback_critical_ceq 0.2e-12 5e-12 1e-12 20e-15]
    set signs {}
    foreach factor {0.999 1.001} {
        set value [::adasize::equations::feedback_coefficient 0.2e-12 5e-12 1e-12 20e-15 \
            [expr {$critical * $factor}]]
        lappend signs [expr {$value > 0.0 ? "+" : "-"}]
    }
    set signs
} -result {+ -}

test equations-10.5 {a zero or garbled capacitor fails with its name} -body {
    list [catch {::adasize::equations::feedback_coefficient 0 5e-12 1e-12 20e-15 2e-12} one] $one \
         [catch {::adasize::equations::feedback_critical_ceq 0.2e-12 5e-12 1p 20e-15} two] $two
} -result {1 {adasize: equation input cx must be positive, not 0.0} 1 {adasize: equation input cm is not a number: '1p'}}

# ----------------------------------------------------------------------------
# Greatest K
# ----------------------------------------------------------------------------

test equations-11.1 {the greatest K is picked in either order} -body {
    list [::adasize::equations::k_greatest {130 156}] \
         [::adasize::equations::k_greatest {156 130}] \
         [::adasize::equations::k_greatest {130 156 153}] \
         [::adasize::equations::k_greatest 142]
} -result {156.0 156.0 156.0 142.0}

test equations-11.2 {an empty list of K fails} -body {
    ::adasize::equations::k_greatest {}
} -returnCodes error -result {adasize: equation input kvalues holds no K value}

test equations-11.3 {a missing K entry fails with its place} -body {
    ::adasize::equations::k_greatest {130 {} 153}
} -returnCodes error -result {adasize: equation input k(2) is missing}

foreach {name value message} {
    letters   abc   {is not a number: 'abc'}
    exponent  1e    {is not a number: '1e'}
    negative  -3    {must be positive, not -3.0}
    zero      0     {must be positive, not 0.0}
    nan       NaN   {is not a number: 'NaN'}
    infinite  Inf   {is not a number: 'Inf'}
} {
    test equations-11.4-$name "a K of '$value' fails" -body {
        ::adasize::equations::k_greatest [list 130 $value]
    } -returnCodes error -result "adasize: equation input k(2) $message"
}

test equations-11.5 {a K list that is not a list fails} -body {
    ::adasize::equations::k_greatest "130 \{156"
} -returnCodes error -result "adasize: equation input kvalues is not a list: '130 \{156'"

# ----------------------------------------------------------------------------
# Bound on C_eq
# ----------------------------------------------------------------------------
# 0.4 C_L with C_L 5 pF is 2 pF, and k_max 156 puts the C_p at the bound
# at 2 pF / 157 = 12.739 fF.

test equations-12.1 {C_eq just inside 0.4 C_L is accepted} -body {
    set cp [expr {2e-12 / 157.0 * (1 - 1e-6)}]
    set result [::adasize::equations::feedback_bound $cp {130 156 153} 5e-12]
    list [close_to [dict get $result ceq] 2e-12 1e-5] [dict get $result k_max] \
         [close_to [dict get $result ratio] 0.4 1e-5] [expr {[dict get $result ratio] <= 0.4}]
} -result {1 156.0 1 1}

test equations-12.2 {C_eq just past 0.4 C_L is refused and the row named} -body {
    set cp [expr {2e-12 / 157.0 * (1 + 1e-6)}]
    ::adasize::equations::feedback_bound $cp {130 156 153} 5e-12
} -returnCodes error -result {adasize: row capacitive feedback through the multiplier: C_p (1 + k_max) is 2e-12 F with C_p 1.274e-14 F and k_max 156, over 0.4 C_L = 2e-12 F}

test equations-12.3 {the bound takes the greatest K, not the first} -body {
    set cp [expr {2e-12 / 157.0 * (1 + 1e-6)}]
    list [catch {::adasize::equations::feedback_bound $cp {156 130} 5e-12}] \
         [catch {::adasize::equations::feedback_bound $cp {130 156} 5e-12}] \
         [catch {::adasize::equations::feedback_bound $cp {130 153} 5e-12}]
} -result {1 1 0}

test equations-12.4 {another ratio moves the bound} -body {
    set cp [expr {2e-12 / 157.0 * (1 + 1e-6)}]
    dict get [::adasize::equations::feedback_bound $cp 156 5e-12 0.5] k_max
} -result 156.0

test equations-12.5 {a garbled K or a zero load fails before the bound} -body {
    list [catch {::adasize::equations::feedback_bound 12e-15 {130 abc} 5e-12} one] $one \
         [catch {::adasize::equations::feedback_bound 12e-15 {130 156} 0} two] $two \
         [catch {::adasize::equations::feedback_bound 12e-15 {} 5e-12} three] $three
} -result {1 {adasize: equation input k(2) is not a number: 'abc'} 1 {adasize: equation input cl must be positive, not 0.0} 1 {adasize: equation input kvalues holds no K value}}

# ----------------------------------------------------------------------------
# Settling time of a step
# ----------------------------------------------------------------------------
# A 1 V step at 0.82 V/us with I_1 = 1.5 uA, g_m1 = 12 uS and beta = 0.5
# leaves slewing 0.25 V from its end, after 0.75 V / 0.82 V/us = 0.9146 us.
# The pole at 0.5 x 1.0037 MHz gives tau = 0.3171 us, and ln(0.25/1e-3) =
# 5.521 takes 1.751 us more, 2.666 us in all.

test equations-13.1 {settling of a 1 V step from slew and one pole} -body {
    format %.4g [expr {1e6 * [::adasize::equations::settling_time 1.0 0.82e6 1.5e-6 12e-6 0.5 1.0037e6 1e-3]}]
} -result 2.666

test equations-13.2 {twice the unity-gain frequency halves only the linear part} -body {
    format %.4g [expr {1e6 * [::adasize::equations::settling_time 1.0 0.82e6 1.5e-6 12e-6 0.5 2.0074e6 1e-3]}]
} -result 1.79

test equations-13.3 {a band at the error where slewing ends is refused} -body {
    ::adasize::equations::settling_time 1.0 0.82e6 1.5e-6 12e-6 0.5 1e6 0.25
} -returnCodes error -match glob -result {adasize: the band 0.25 V is not under the error 0.25 V*}

test equations-13.4 {a step that never slews is refused} -body {
    ::adasize::equations::settling_time 0.2 0.82e6 1.5e-6 12e-6 0.5 1e6 1e-3
} -returnCodes error -match glob -result {adasize: a 0.2 V step never slews*}

test equations-13.5 {a garbled or zero slew rate is refused} -body {
    list [catch {::adasize::equations::settling_time 1.0 0 1.5e-6 12e-6 0.5 1e6 1e-3}] \
        [catch {::adasize::equations::settling_time 1.0 fast 1.5e-6 12e-6 0.5 1e6 1e-3}]
} -result {1 1}

cleanupTests
