# ============================================================================
# benches.test         bench decks written from the spec
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

set root [::adasize::util::root]
set spec [::adasize::spec::read [file join $root specs miller_ota.tcl]]
set templates [file join $root lib adasize benches]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] adasize-benches-[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc read_file {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

test benches-1.1 {the central spec gives the committed decks} -body {
    set same {}
    foreach name {loop step supply} {
        set text [::adasize::benches::render [file join $templates $name.sp] miller_ota $spec specs/miller_ota.tcl]
        lappend same [expr {$text eq [read_file [file join $root benches miller_ota $name.sp]]}]
    }
    set same
} -result {1 1 1}

test benches-1.2 {the spec's values replace the template's} -body {
    set other $spec
    dict set other cload 10e-12
    dict set other vref 0.8
    dict set other iref 1e-6
    dict set other supply 1.62
    set text [::adasize::benches::render [file join $templates loop.sp] miller_ota $other specs/x.tcl]
    regexp -all -inline -line {^\.param \S+$} $text
} -result {{.param vdd=1.62} {.param vref=0.8} {.param cload=1e-11} {.param iref=1e-06}}

test benches-1.3 {the title line stays first and names the block} -body {
    set text [::adasize::benches::render [file join $templates step.sp] cmult_ota $spec specs/cmult_ota.tcl]
    list [lindex [split $text \n] 0] [regexp -line {^xdut .* cmult_ota$} $text] [regexp {miller_ota} $text]
} -result {{cmult_ota step response in inverting unity gain} 1 0}

test benches-1.4 {a template without one of the spec's parameters fails} -body {
    set text [read_file [file join $templates supply.sp]]
    regsub -line {^\.param cload=.*$} $text {} text
    write_file [file join $scratch supply.sp] $text
    ::adasize::benches::render [file join $scratch supply.sp] miller_ota $spec specs/miller_ota.tcl
} -returnCodes error -match glob -result {adasize: bench template */supply.sp has no .param cload}

test benches-1.5 {a missing template fails} -body {
    ::adasize::benches::render [file join $scratch none.sp] miller_ota $spec specs/miller_ota.tcl
} -returnCodes error -match glob -result {adasize: bench template */none.sp is missing}

test benches-1.6 {a template without its banner fails} -body {
    write_file [file join $scratch bare.sp] "bare\n.param vdd=1.8\n.param vref=0.9\n.param cload=5p\n.param iref=0.5u\n.end\n"
    ::adasize::benches::render [file join $scratch bare.sp] miller_ota $spec specs/miller_ota.tcl
} -returnCodes error -match glob -result {*has no banner}

test benches-1.7 {a block without benches fails and writes nothing} -body {
    set other $spec
    dict set other block comparator
    set code [catch {::adasize::benches::write $other specs/comparator.tcl [file join $scratch out]} message]
    list $code $message [file exists [file join $scratch out]]
} -result {1 {adasize: block comparator has no benches yet} 0}

test benches-1.8 {two writes give byte-identical decks} -body {
    ::adasize::benches::write $spec specs/miller_ota.tcl [file join $scratch one]
    ::adasize::benches::write $spec specs/miller_ota.tcl [file join $scratch two]
    set same 1
    foreach name {loop step supply} {
        if {[read_file [file join $scratch one miller_ota $name.sp]] ne [read_file [file join $scratch two miller_ota $name.sp]]} {
            set same 0
        }
    }
    set same
} -result 1

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Decks of the tuned block
# ----------------------------------------------------------------------------

set tuned [::adasize::spec::read [file join $root specs cmult_ota.tcl]]
set tuned_sizes [::adasize::flow::read_sizes [file join $root tests cases cmult_ota_sizes.dict]]

test benches-3.1 {a block with a tuning port gets its source, parameter and port} -body {
    set text [::adasize::benches::render [file join $templates loop.sp] cmult_ota $tuned specs/cmult_ota.tcl]
    list [llength [regexp -all -inline -line {^\.param itune=5e-07$} $text]] \
         [llength [regexp -all -inline -line {^itune  vdd    itune  \{itune\}$} $text]] \
         [regexp -line -inline {^xdut .*$} $text]
} -result {1 1 {{xdut vinp vinn vout ibias itune vdd vss cmult_ota}}}

test benches-3.2 {the kfactor deck takes the node-X load of the typical corner} -body {
    set extra [::adasize::benches::load $tuned_sizes]
    set text [::adasize::benches::render [file join $templates kfactor.sp] cmult_ota $tuned specs/cmult_ota.tcl $extra]
    regexp -all -inline -line {^\.param (?:vx|rx|cx|itune)=\S+$} $text
} -result {{.param itune=5e-07} {.param vx=0.657} {.param rx=1.17e+07} {.param cx=1.34e-13}}

test benches-3.3 {the kfactor deck without the sizes fails} -body {
    ::adasize::benches::load {}
} -returnCodes error -result {adasize: the kfactor bench needs the sizes of cmult_ota, with their operating points}

test benches-3.4 {the committed decks of cmult_ota are the written ones} -body {
    set out [file join $scratch tuned]
    set names [::adasize::benches::write $tuned specs/cmult_ota.tcl $out $tuned_sizes]
    set same {}
    foreach name $names {
        lappend same $name [expr {[read_file [file join $out cmult_ota $name.sp]]
                                  eq [read_file [file join $root benches cmult_ota $name.sp]]}]
    }
    set same
} -result {loop 1 step 1 supply 1 kfactor 1 offset 1 psrr 1 startup 1}

test benches-3.5 {the offset deck of cmult_ota comes from its own template and divides by g_m1} -body {
    set text [::adasize::benches::render [file join $templates offset_multiplier.sp] cmult_ota $tuned \
        specs/cmult_ota.tcl [::adasize::benches::transconductance $tuned_sizes] offset]
    list [lindex [split $text \n] 2] [regexp -all -inline -line {^\.param gm1=\S+$} $text] \
        [llength [regexp -all -inline -line {^xdut .* itune .*$} $text]]
} -result {{* cmult_ota/offset.sp  generated offset bench of cmult_ota} {{.param gm1=1.23e-05}} 1}

test benches-3.6 {the offset deck without g_m1 at the typical corner fails} -body {
    ::adasize::benches::transconductance [dict create design [dict create corners [dict create ss_27 {gm1 1e-5}]]]
} -returnCodes error -result {adasize: the offset bench of cmult_ota needs g_m1 at tt_27 from the sizes}

test benches-3.8 {a g_m1 that is not a positive number fails} -body {
    list [catch {::adasize::benches::transconductance {design {corners {tt_27 {gm1 twelve}}}}} first] $first \
        [catch {::adasize::benches::transconductance {design {corners {tt_27 {gm1 -1e-5}}}}} second] $second
} -result {1 {adasize: g_m1 at tt_27 in the sizes is not a positive number: twelve} 1 {adasize: g_m1 at tt_27 in the sizes is not a positive number: -1e-5}}

test benches-3.7 {the tuning source ramps as the reference source does} -body {
    set text [::adasize::benches::render [file join $templates startup.sp] cmult_ota $tuned specs/cmult_ota.tcl]
    regexp -all -inline -line {^i(?:ref|tune)\s.*$} $text
} -result {{iref   vdd    ibias  dc {iref} pwl(0 0 {ramp} {iref})} {itune  vdd    itune  dc {itune} pwl(0 0 {ramp} {itune})}}

test benches-2.1 {a missing sizes file fails} -body {
    ::adasize::flow::read_sizes [file join $scratch none.dict]
} -returnCodes error -match glob -result {adasize: sizes file */none.dict is missing}

test benches-2.2 {a sizes file that is not a dict fails} -body {
    write_file [file join $scratch odd.dict] "cell miller_ota devices\n"
    ::adasize::flow::read_sizes [file join $scratch odd.dict]
} -returnCodes error -match glob -result {*is not a dict}

test benches-2.3 {a sizes file without devices fails} -body {
    write_file [file join $scratch bare.dict] "# note\ncell miller_ota\n"
    ::adasize::flow::read_sizes [file join $scratch bare.dict]
} -returnCodes error -match glob -result {*has no devices}

test benches-2.4 {the written sizes file reads back to the same devices} -body {
    set sizes [::adasize::sizing::miller_ota $spec]
    write_file [file join $scratch back.dict] [::adasize::flow::sizes_text $sizes specs/miller_ota.tcl]
    set back [::adasize::flow::read_sizes [file join $scratch back.dict]]
    set same 1
    dict for {name size} [dict get $sizes devices] {
        dict for {key value} $size {
            set other [dict get $back devices $name $key]
            if {[string is double -strict $value] ? $other != $value : $other ne $value} {
                set same 0
            }
        }
    }
    set same
} -result 1

# ----------------------------------------------------------------------------
# Second instance and tuning range
# ----------------------------------------------------------------------------

set ranged [dict merge $tuned {itune_min 3e-07 itune_max 8e-07}]
set unranged [dict remove $tuned itune_min itune_max]

test benches-4.1 {the loop deck of miller_ota has a buffer without a tuning port} -body {
    set text [::adasize::benches::render [file join $templates loop.sp] miller_ota $spec specs/miller_ota.tcl]
    list [regexp -all -inline -line {^(?:iref2|vinp2|cl2|xbuf)\s.*$} $text] [regexp {itune} $text]
} -result {{{iref2  vdd    ibias2 {iref}} {vinp2  vinp2  0      dc {vref} ac 1} {cl2    vout2  0      {cload}} {xbuf vinp2 vout2 vout2 ibias2 vdd vss miller_ota}} 0}

test benches-4.2 {the buffer of the tuned block gets its own tuning source and port} -body {
    set text [::adasize::benches::render [file join $templates loop.sp] cmult_ota $ranged specs/cmult_ota.tcl]
    regexp -all -inline -line {^(?:itune\w*\s|x).*$} $text
} -result {{itune  vdd    itune  {itune}} {xdut vinp vinn vout ibias itune vdd vss cmult_ota} {itune2 vdd    itune2 {itune}} {xbuf vinp2 vout2 vout2 ibias2 itune2 vdd vss cmult_ota}}

test benches-4.3 {the kfactor deck takes the tuning range of the spec} -body {
    set text [::adasize::benches::render [file join $templates kfactor.sp] cmult_ota $ranged specs/cmult_ota.tcl \
        [::adasize::benches::load $tuned_sizes]]
    regexp -all -inline -line {^\.param itune\w*=\S+$} $text
} -result {{.param itune=5e-07} {.param itune_min=3e-07} {.param itune_max=8e-07}}

test benches-4.4 {a tuned spec without itune_min or itune_max fails} -body {
    set messages {}
    foreach key {itune_min itune_max} {
        catch {::adasize::benches::render [file join $templates kfactor.sp] cmult_ota [dict remove $ranged $key] \
            specs/cmult_ota.tcl [::adasize::benches::load $tuned_sizes]} message
        lappend messages $message
    }
    set messages
} -result {{adasize: the kfactor bench of cmult_ota needs the spec key itune_min} {adasize: the kfactor bench of cmult_ota needs the spec key itune_max}}

test benches-4.5 {a tuned spec without its range writes no deck} -body {
    set out [file join $scratch unranged]
    set code [catch {::adasize::benches::write $unranged specs/cmult_ota.tcl $out $tuned_sizes} message]
    list $code $message [file exists $out]
} -result {1 {adasize: the kfactor bench of cmult_ota needs the spec key itune_min} 0}

test benches-4.6 {a tuned spec without its range still renders the loop deck} -body {
    set text [::adasize::benches::render [file join $templates loop.sp] cmult_ota $unranged specs/cmult_ota.tcl]
    regexp -line {^xbuf .* itune2 .*$} $text
} -result 1

file delete -force -- $scratch
cleanupTests
