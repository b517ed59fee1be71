# ============================================================================
# util.tcl             numbers, atomic writes and repository paths
# ============================================================================

namespace eval ::adasize::util {
    namespace export number write_atomic read_text root format_number

    variable repository [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]

    variable suffixes {
        f   -15
        p   -12
        n   -9
        u   -6
        m   -3
        k   3
        meg 6
        g   9
        t   12
    }

    variable temp_count 0
}

# ============================================================================
# Numbers
# ============================================================================

# The suffix is turned into a decimal exponent and the whole text is parsed
# once, so 0.1p, 100f and 1e-13 give the same double and a range end written
# with a suffix compares exactly.
proc ::adasize::util::number {text} {
    variable suffixes

    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+)|(meg|[fpnumkgt]))?$}
    if {![regexp -nocase -- $pattern $text -> mantissa exponent suffix]} {
        return -code error "adasize: not a number: '$text'"
    }

    if {$suffix ne ""} {
        set exponent [dict get $suffixes [string tolower $suffix]]
    } elseif {$exponent eq ""} {
        set exponent 0
    }

    set value [expr {double("${mantissa}e$exponent")}]
    set underflow [expr {$value == 0.0 && double("${mantissa}e0") != 0.0}]
    if {$underflow || ![is_finite $value]} {
        return -code error "adasize: number out of range: '$text'"
    }
    return $value
}

proc ::adasize::util::is_finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) <= 1.7976931348623157e308}
}

# Platform printf differs in exponent width and locale printf can give a
# decimal comma, so the %.6g text is rewritten to one fixed form.
proc ::adasize::util::format_number {value} {
    if {![is_finite $value]} {
        return -code error "adasize: cannot format '$value' as a number"
    }

    set text [string map {, .} [format %.6g $value]]
    if {[regexp {^(.*)e([+-])0*([0-9]+)$} $text -> mantissa sign digits]} {
        set text [format {%se%s%02d} $mantissa $sign [scan $digits %d]]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# ============================================================================
# Files
# ============================================================================

proc ::adasize::util::root {} {
    variable repository
    return $repository
}

proc ::adasize::util::read_text {path} {
    if {[catch {open $path r} channel]} {
        return -code error "adasize: cannot read $path: $channel"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        return -code error "adasize: cannot read $path: $text"
    }
    return $text
}

# The temporary file sits in the target folder so that the final rename
# stays on one file system and replaces the target in one step.
proc ::adasize::util::write_atomic {path content} {
    variable temp_count

    # file rename moves a file into a folder of the target's name instead
    # of failing, so a folder there is refused before anything is written
    if {[file isdirectory $path]} {
        return -code error "adasize: cannot write $path: it is a folder"
    }

    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        return -code error "adasize: cannot write $path: $message"
    }

    incr temp_count
    set temp [file join $folder ".[file tail $path].[pid].$temp_count.tmp"]

    set channel ""
    set failed [catch {
        set channel [open $temp {WRONLY CREAT EXCL TRUNC}]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $content
        close $channel
        set channel ""
        file rename -force -- $temp $path
    } message]

    if {$failed} {
        if {$channel ne ""} {
            catch {close $channel}
        }
        catch {file delete -- $temp}
        return -code error "adasize: cannot write $path: $message"
    }
    return $path
}
