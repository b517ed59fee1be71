# ============================================================================
# spec.test            specification reader and range check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set base [::adasize::spec::central]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    adasize-spec-[pid]]
file mkdir $scratch

proc spec_with {args} {
    global base
    ::adasize::spec::check [dict replace $base {*}$args]
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ============================================================================
# Range ends
# ============================================================================

# key      low    high     below   above
set ends {
    supply  1.62   1.98     1.619   1.981
    cload   0.1p   100p     0.099p  100.1p
    iref    10n    10u      9.9n    10.1u
    gain    20     120      19.9    120.1
    pm      30     89       29.9    89.1
    ugf     1k     100meg   999     100.1meg
    slew    1k     1g       999     1.001g
    idd     1u     1m       0.99u   1.001m
    area    100    1e6      99.9    1.0001e6
}

foreach {key low high below above} $ends {
    test spec-$key-low "$key at its low end is accepted" -body {
        expr {[dict get [spec_with $key $low] $key] == [::adasize::util::number $low]}
    } -result 1

    test spec-$key-high "$key at its high end is accepted" -body {
        expr {[dict get [spec_with $key $high] $key] == [::adasize::util::number $high]}
    } -result 1

    test spec-$key-below "$key just below its low end is refused" -body {
        spec_with $key $below
    } -returnCodes error -match glob -result "adasize: spec key $key: * is below *"

    test spec-$key-above "$key just above its high end is refused" -body {
        spec_with $key $above
    } -returnCodes error -match glob -result "adasize: spec key $key: * is above *"
}

test spec-cload-other-form "an end written another way is the same value" -body {
    list [dict get [spec_with cload 1e-13] cload] [dict get [spec_with cload 100f] cload]
} -result {1e-13 1e-13}

test spec-supply-close-below "supply one part in 1e7 under its end is refused" -body {
    spec_with supply 1.6199998
} -returnCodes error -match glob -result "adasize: spec key supply: *"

test spec-ugf-milli "100M is milli, not mega, so it is refused" -body {
    spec_with ugf 100M
} -returnCodes error -match glob -result "adasize: spec key ugf: 100M is below *"

# ============================================================================
# vref against supply
# ============================================================================

test spec-vref-low "vref at 0.3 V is accepted" -body {
    dict get [spec_with vref 0.3] vref
} -result 0.3

test spec-vref-below "vref just under 0.3 V is refused" -body {
    spec_with vref 0.299
} -returnCodes error -match glob -result "adasize: spec key vref: * is below *"

foreach {supply top above} {1.62 1.32 1.321 1.98 1.68 1.681} {
    test spec-vref-high-$supply "vref at supply $supply minus 0.3 V is accepted" -body {
        dict get [spec_with supply $supply vref $top] vref
    } -result $top

    test spec-vref-above-$supply "vref just over supply $supply minus 0.3 V is refused" -body {
        spec_with supply $supply vref $above
    } -returnCodes error -match glob -result "adasize: spec key vref: * is above *"
}

test spec-vref-follows-supply "a vref valid at 1.98 V is refused at 1.62 V" -body {
    spec_with supply 1.62 vref 1.6
} -returnCodes error -match glob -result "adasize: spec key vref: *"

# ============================================================================
# Keys and values
# ============================================================================

test spec-keys "keys are listed in table order" -body {
    ::adasize::spec::keys
} -result {supply cload iref gain pm ugf slew idd area corners vref}

foreach key [::adasize::spec::keys] {
    test spec-missing-$key "a missing $key is refused" -body {
        ::adasize::spec::check [dict remove $base $key]
    } -returnCodes error -result "adasize: spec key $key is missing"
}

test spec-unknown-key "an unknown key is refused" -body {
    spec_with gainn 70
} -returnCodes error -result "adasize: unknown spec key gainn"

test spec-repeated-key "a key given twice is refused" -body {
    ::adasize::spec::check [concat $base {gain 80}]
} -returnCodes error -result "adasize: spec key gain is given twice"

foreach {name text} {pp 5pp letters abc empty {} unit 5pF} {
    test spec-garbled-$name "a value of '$text' is refused" -body {
        spec_with cload $text
    } -returnCodes error -result "adasize: spec key cload: cannot read '$text' as a number"
}

test spec-empty "an empty dict is refused" -body {
    ::adasize::spec::check {}
} -returnCodes error -match glob -result "adasize: spec is empty"

test spec-odd "an odd element count is refused" -body {
    ::adasize::spec::check [lrange $base 0 end-1]
} -returnCodes error -match glob -result "adasize: spec is not a dict*"

test spec-normalised "numbers come back as plain doubles" -body {
    set result [spec_with cload 5p iref 0.5u slew 0.5e6 area 10000]
    list [dict get $result cload] [dict get $result iref] \
        [dict get $result slew] [dict get $result area]
} -result {5e-12 5e-7 500000.0 10000.0}

# ============================================================================
# Corners
# ============================================================================

test spec-corner-unknown "an unknown corner is refused" -body {
    spec_with corners {tt_27 nokit_27}
} -returnCodes error -match glob -result "adasize: spec key corners: unknown corner 'nokit_27'*"

test spec-corner-repeated "a repeated corner is refused" -body {
    spec_with corners {tt_27 ss_m40 tt_27}
} -returnCodes error -result "adasize: spec key corners: corner 'tt_27' is given twice"

test spec-corner-empty "an empty corner list is refused" -body {
    spec_with corners {}
} -returnCodes error -result "adasize: spec key corners: the list is empty"

test spec-corner-subset "a subset keeps its order" -body {
    dict get [spec_with corners {ff_125 ss_m40}] corners
} -result {ff_125 ss_m40}

# ============================================================================
# Keys of one block
# ============================================================================

proc tuned_with {args} {
    global base
    ::adasize::spec::check [dict replace $base block cmult_ota \
        itune 0.5u itune_min 0.4u itune_max 0.6u {*}$args]
}

test spec-itune-central "cmult_ota takes the tuning current and its range" -body {
    set result [tuned_with]
    list [expr {[dict get $result itune] == 0.5e-6}] \
         [expr {[dict get $result itune_min] == 0.4e-6}] \
         [expr {[dict get $result itune_max] == 0.6e-6}]
} -result {1 1 1}

test spec-itune-keys "cmult_ota lists its own keys after the common ones" -body {
    lrange [::adasize::spec::keys cmult_ota] end-3 end
} -result {vref itune itune_min itune_max}

foreach key {itune itune_min itune_max} {
    test spec-$key-missing "cmult_ota without $key is refused" -body {
        ::adasize::spec::check [dict remove [dict replace $base block cmult_ota \
            itune 0.5u itune_min 0.4u itune_max 0.6u] $key]
    } -returnCodes error -result "adasize: spec key $key is missing"

    test spec-$key-other-block "$key is unknown to miller_ota" -body {
        ::adasize::spec::check [dict replace $base block miller_ota $key 0.5u]
    } -returnCodes error -result "adasize: unknown spec key $key"

    test spec-$key-garbled "a garbled $key names the key" -body {
        tuned_with $key 0.5uu
    } -returnCodes error -result "adasize: spec key $key: cannot read '0.5uu' as a number"
}

# Each key at an end of the range, with the other two moved so that the
# order holds
#   key       others                      value    verdict
set tuneEnds {
    itune     {itune_min 10n}             10n      accepted
    itune     {itune_min 10n}             9.99n    below
    itune     {itune_max 10u}             10u      accepted
    itune     {itune_max 10u}             10.01u   above
    itune_min {}                          10n      accepted
    itune_min {}                          9.99n    below
    itune_min {itune 10u itune_max 10u}   10u      accepted
    itune_min {itune 10u itune_max 10u}   10.01u   above
    itune_max {itune 10n itune_min 10n}   10n      accepted
    itune_max {itune 10n itune_min 10n}   9.99n    below
    itune_max {}                          10u      accepted
    itune_max {}                          10.01u   above
}

foreach {key others value verdict} $tuneEnds {
    if {$verdict eq "accepted"} {
        test spec-$key-end-$value "$key at $value is accepted" -body {
            expr {[dict get [tuned_with {*}$others $key $value] $key] == [::adasize::util::number $value]}
        } -result 1
    } else {
        test spec-$key-$verdict-$value "$key at $value is refused" -body {
            tuned_with {*}$others $key $value
        } -returnCodes error -result "adasize: spec key $key: $value is $verdict the accepted range 10n to 10u A"
    }
}

# ----------------------------------------------------------------------------
# Tuning range around the nominal
# ----------------------------------------------------------------------------

test spec-itune-min-above "a least tuning current just above the nominal is refused" -body {
    tuned_with itune_min 0.501u
} -returnCodes error -result {adasize: spec keys itune_min and itune: 0.501u is above 0.5u (the order is itune_min <= itune <= itune_max)}

test spec-itune-max-below "a greatest tuning current just under the nominal is refused" -body {
    tuned_with itune_max 0.499u
} -returnCodes error -result {adasize: spec keys itune and itune_max: 0.5u is above 0.499u (the order is itune_min <= itune <= itune_max)}

test spec-itune-range-equal "a range of one value is accepted" -body {
    set result [tuned_with itune_min 0.5u itune_max 500n]
    list [expr {[dict get $result itune_min] == 0.5e-6}] \
         [expr {[dict get $result itune] == 0.5e-6}] \
         [expr {[dict get $result itune_max] == 0.5e-6}]
} -result {1 1 1}

test spec-itune-range-order "the order is checked after each key's own range" -body {
    tuned_with itune_min 0.7u itune_max 20u
} -returnCodes error -match glob -result {adasize: spec key itune_max: 20u is above *}

test spec-itune-range-file "a file with the range the wrong way round names the keys and the file" -body {
    set text [dict replace $base itune 0.5u itune_min 0.6u itune_max 0.4u]
    ::adasize::spec::read [write_case cmult_ota.tcl $text]
} -returnCodes error -match glob -result {adasize: spec keys itune_min and itune: 0.6u is above 0.5u * (in */cmult_ota.tcl)}

# ============================================================================
# Files
# ============================================================================

foreach block {miller_ota cmult_ota} {
    test spec-file-$block "specs/$block.tcl reads cleanly with central values" -body {
        set result [::adasize::spec::read [file join [::adasize::util::root] specs $block.tcl]]
        set central $base
        if {$block eq "cmult_ota"} {
            dict set central itune 5e-7
            dict set central itune_min 4.5e-7
            dict set central itune_max 5.5e-7
        }
        list [dict get $result block] [expr {[dict remove $result block] eq $central}]
    } -result [list $block 1]
}

test spec-file-missing "a missing file is refused and named" -body {
    ::adasize::spec::read [file join $scratch miller_ota.tcl]
} -returnCodes error -match glob -result "adasize: spec file */miller_ota.tcl: not found"

test spec-file-block "a file named after no known block is refused" -body {
    ::adasize::spec::read [write_case nokit_ota.tcl $base]
} -returnCodes error -match glob -result "adasize: spec file */nokit_ota.tcl: 'nokit_ota' is not a known block*"

test spec-file-odd "a file with an odd element count is refused" -body {
    ::adasize::spec::read [write_case comparator.tcl "# banner\n[lrange $base 0 end-1]\n"]
} -returnCodes error -match glob -result "adasize: spec file */comparator.tcl: not a dict*"

test spec-file-empty "a file holding only comments is refused" -body {
    ::adasize::spec::read [write_case comparator.tcl "# banner\n   # indented\n"]
} -returnCodes error -match glob -result "adasize: spec file */comparator.tcl: empty"

test spec-file-bad-value "a bad value in a file names the key and the file" -body {
    ::adasize::spec::read [write_case ramp_integrator.tcl [dict replace $base pm 90]]
} -returnCodes error -match glob -result "adasize: spec key pm: 90 is above * (in */ramp_integrator.tcl)"

test spec-file-comments "comment lines are skipped, even inside braces" -body {
    set text "# banner\n[dict remove $base corners]\ncorners {\n  # typical\n  tt_27\n}\n"
    dict get [::adasize::spec::read [write_case ramp_integrator.tcl $text]] corners
} -result tt_27

test spec-file-unbalanced "an unbalanced brace is refused" -body {
    ::adasize::spec::read [write_case comparator.tcl "supply \{1.8\n"]
} -returnCodes error -match glob -result "adasize: spec file */comparator.tcl: not a Tcl list"

file delete -force -- $scratch
cleanupTests
