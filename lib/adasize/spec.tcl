# ============================================================================
# spec.tcl             specification reader and range check
# ============================================================================

namespace eval ::adasize::spec {
    variable blocks {miller_ota cmult_ota ramp_integrator comparator}

    variable corner_names {
        tt_27 tt_m40 tt_125
        ss_m40 ss_27 ss_125
        ff_m40 ff_27 ff_125
    }

    # An end written as {KEY minus AMOUNT} follows the value of KEY, which
    # must come earlier in this table. Note that M is milli in SPICE, so
    # 100 MHz is written 100meg.
    variable table {
        supply  {unit V    low 1.62   high 1.98              central 1.8}
        cload   {unit F    low 0.1p   high 100p              central 5p}
        iref    {unit A    low 10n    high 10u               central 0.5u}
        gain    {unit dB   low 20     high 120               central 70}
        pm      {unit deg  low 30     high 89                central 55}
        ugf     {unit Hz   low 1k     high 100meg            central 100k}
        slew    {unit V/s  low 1k     high 1g                central 0.5e6}
        idd     {unit A    low 1u     high 1m                central 15u}
        area    {unit um2  low 100    high 1e6               central 10000}
        corners {unit list}
        vref    {unit V    low 0.3    high {supply minus 0.3} central 0.9}
    }

    # Keys that only one block takes, required there and unknown elsewhere
    variable block_keys {
        cmult_ota {
            itune      {unit A    low 10n    high 10u               central 0.5u}
            itune_min  {unit A    low 10n    high 10u               central 0.45u}
            itune_max  {unit A    low 10n    high 10u               central 0.55u}
        }
    }

    # Keys of one block whose values must not fall in this order. Equal
    # values are accepted.
    variable block_orders {
        cmult_ota {itune_min itune itune_max}
    }
}

# ============================================================================
# Table access
# ============================================================================

proc ::adasize::spec::keys {{block ""}} {
    return [dict keys [keys_of $block]]
}

proc ::adasize::spec::keys_of {block} {
    variable table
    variable block_keys
    if {[dict exists $block_keys $block]} {
        return [dict merge $table [dict get $block_keys $block]]
    }
    return $table
}

proc ::adasize::spec::central {} {
    variable table
    variable corner_names

    set result {}
    dict for {key row} $table {
        if {$key eq "corners"} {
            dict set result $key [lrange $corner_names 0 end]
        } else {
            dict set result $key [::adasize::util::number [dict get $row central]]
        }
    }
    return $result
}

# ============================================================================
# Reading
# ============================================================================

proc ::adasize::spec::read {path} {
    variable blocks

    set block [file rootname [file tail $path]]
    if {$block ni $blocks} {
        return -code error "adasize: spec file $path: '$block' is not a\
            known block (known: [join $blocks {, }])"
    }

    if {![file isfile $path]} {
        return -code error "adasize: spec file $path: not found"
    }
    if {[catch {open $path r} channel]} {
        return -code error "adasize: spec file $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        return -code error "adasize: spec file $path: $text"
    }

    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }

    if {![string is list $body]} {
        return -code error "adasize: spec file $path: not a Tcl list"
    }
    if {[llength $body] % 2} {
        return -code error "adasize: spec file $path: not a dict\
            ([llength $body] elements, an odd count)"
    }
    if {[llength $body] == 0} {
        return -code error "adasize: spec file $path: empty"
    }

    if {[catch {check [linsert $body 0 block $block]} message]} {
        return -code error "$message (in $path)"
    }
    return $message
}

# ============================================================================
# Checking
# ============================================================================

proc ::adasize::spec::check {spec} {
    variable blocks
    set table [keys_of [expr {[dict exists $spec block] ? [dict get $spec block] : ""}]]

    if {![string is list $spec]} {
        return -code error "adasize: spec is not a Tcl list"
    }
    if {[llength $spec] % 2} {
        return -code error "adasize: spec is not a dict (odd element count)"
    }
    if {[llength $spec] == 0} {
        return -code error "adasize: spec is empty"
    }

    # Repeated keys are refused because a dict keeps only the last one
    # and the first would be dropped without notice.
    set seen {}
    foreach {key value} $spec {
        if {$key in $seen} {
            return -code error "adasize: spec key $key is given twice"
        }
        lappend seen $key
        if {$key ne "block" && ![dict exists $table $key]} {
            return -code error "adasize: unknown spec key $key"
        }
    }

    set result {}
    if {[dict exists $spec block]} {
        set block [dict get $spec block]
        if {$block ni $blocks} {
            return -code error "adasize: spec key block: '$block' is not\
                a known block (known: [join $blocks {, }])"
        }
        dict set result block $block
    }

    dict for {key row} $table {
        if {![dict exists $spec $key]} {
            return -code error "adasize: spec key $key is missing"
        }
        set value [dict get $spec $key]
        if {$key eq "corners"} {
            dict set result $key [check_corners $value]
        } else {
            dict set result $key [check_number $key $value $row $result]
        }
    }

    if {[dict exists $result block]} {
        check_order [dict get $result block] $spec $result
    }
    return $result
}

proc ::adasize::spec::check_order {block spec result} {
    variable block_orders
    if {![dict exists $block_orders $block]} {
        return
    }

    set keys [dict get $block_orders $block]
    foreach lower [lrange $keys 0 end-1] upper [lrange $keys 1 end] {
        if {[dict get $result $lower] > [dict get $result $upper]} {
            return -code error "adasize: spec keys $lower and $upper:\
                [dict get $spec $lower] is above [dict get $spec $upper]\
                (the order is [join $keys { <= }])"
        }
    }
}

# The relative slack of 1e-9 only absorbs rounding in a computed end such
# as supply minus 0.3. Ends written in the table parse to the same double
# as the same text in a spec and compare exactly anyway.
proc ::adasize::spec::check_number {key text row known} {
    if {[catch {::adasize::util::number $text} value]} {
        return -code error "adasize: spec key $key: cannot read '$text'\
            as a number"
    }

    lassign [range_end [dict get $row low] $known] low low_text
    lassign [range_end [dict get $row high] $known] high high_text
    set unit [dict get $row unit]

    if {$value < $low - 1e-9 * abs($low)} {
        return -code error "adasize: spec key $key: $text is below the\
            accepted range $low_text to $high_text $unit"
    }
    if {$value > $high + 1e-9 * abs($high)} {
        return -code error "adasize: spec key $key: $text is above the\
            accepted range $low_text to $high_text $unit"
    }
    return $value
}

proc ::adasize::spec::range_end {end known} {
    if {[llength $end] == 1} {
        return [list [::adasize::util::number $end] $end]
    }

    lassign $end base operation amount
    if {$operation ne "minus" || ![dict exists $known $base]} {
        return -code error "adasize: bad range end '$end'"
    }
    set value [expr {[dict get $known $base] - [::adasize::util::number $amount]}]
    set text "[::adasize::util::format_number $value] ($end)"
    return [list $value $text]
}

proc ::adasize::spec::check_corners {value} {
    variable corner_names

    if {![string is list $value]} {
        return -code error "adasize: spec key corners: '$value' is not a list"
    }
    if {[llength $value] == 0} {
        return -code error "adasize: spec key corners: the list is empty"
    }

    set seen {}
    foreach name $value {
        if {$name ni $corner_names} {
            return -code error "adasize: spec key corners: unknown corner\
                '$name' (known: [join $corner_names {, }])"
        }
        if {$name in $seen} {
            return -code error "adasize: spec key corners: corner '$name'\
                is given twice"
        }
        lappend seen $name
    }
    return $seen
}
