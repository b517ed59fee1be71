# ============================================================================
# util.test            numbers, atomic writes and repository paths
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require adasize

namespace import ::adasize::util::number ::adasize::util::format_number

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    adasize-util-[pid]]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ============================================================================
# Numbers
# ============================================================================

# text   value
set suffixes {
    2f     2e-15
    2p     2e-12
    2n     2e-9
    2u     2e-6
    2m     2e-3
    2k     2e3
    2meg   2e6
    2g     2e9
    2t     2e12
    2F     2e-15
    2P     2e-12
    2N     2e-9
    2U     2e-6
    2M     2e-3
    2K     2e3
    2MEG   2e6
    2Meg   2e6
    2G     2e9
    2T     2e12
}

foreach {text value} $suffixes {
    test util-number-$text "$text is $value" -body {
        expr {[number $text] == $value}
    } -result 1
}

test util-number-meg-milli "meg and m differ by 1e9" -body {
    list [number 3meg] [number 3m]
} -result {3000000.0 0.003}

# text     value
set plain {
    1.8      1.8
    0.5e6    5e5
    1E-3     1e-3
    -2.5     -2.5
    +3       3
    .5       0.5
    5.       5
    007      7
    0.1p     1e-13
    100f     1e-13
    1.62     1.62
}

foreach {text value} $plain {
    test util-number-plain-$text "$text reads as $value exactly" -body {
        expr {[number $text] == $value}
    } -result 1
}

# Each text is refused with its own wording in the message.
set garbled {
    pp       5pp
    letters  abc
    empty    {}
    unit     5pF
    farad    5F5
    exponent 1e
    points   1.2.3
    bare     m
    space    {1 k}
    padded   { 1.8}
    both     1e3k
    hex      0x10
    nan      NaN
    inf      Inf
    comma    1,8
}

foreach {name text} $garbled {
    test util-number-garbled-$name "'$text' is refused" -body {
        number $text
    } -returnCodes error -result "adasize: not a number: '$text'"
}

test util-number-overflow "a value past double range is refused" -body {
    number 1e999
} -returnCodes error -result "adasize: number out of range: '1e999'"

test util-number-underflow "a nonzero value that rounds to zero is refused" -body {
    number 1e-400
} -returnCodes error -result "adasize: number out of range: '1e-400'"

test util-number-zero "zero is a number" -body {
    number 0.0e-3
} -result 0.0

# ============================================================================
# Number format
# ============================================================================

# value                  text
set formats {
    1.8                    1.8
    5e-12                  5e-12
    1e6                    1e+06
    1e-100                 1e-100
    123456789              1.23457e+08
    0.30000000000000004    0.3
    -0.0                   0
    10000.0                10000
    -2.5e-7                -2.5e-07
}

foreach {value text} $formats {
    test util-format-$value "$value is written $text" -body {
        format_number $value
    } -result $text
}

foreach value {NaN Inf -Inf abc {}} {
    test util-format-bad-$value "'$value' cannot be formatted" -body {
        format_number $value
    } -returnCodes error -result "adasize: cannot format '$value' as a number"
}

test util-format-repeat "the same value gives the same text" -body {
    expr {[format_number [expr {0.1 + 0.2}]] eq [format_number 0.3]}
} -result 1

# ============================================================================
# Repository root
# ============================================================================

test util-root "root holds lib/adasize/util.tcl" -body {
    file isfile [file join [::adasize::util::root] lib adasize util.tcl]
} -result 1

# ============================================================================
# Atomic write
# ============================================================================

test util-write-new "a new file is written in a new folder" -body {
    set path [file join $scratch new deeper out.txt]
    ::adasize::util::write_atomic $path "line one\n"
    read_text $path
} -result "line one\n"

test util-write-replace "an old file is replaced on success" -body {
    set path [file join $scratch replace.txt]
    write_text $path "old\n"
    ::adasize::util::write_atomic $path "new\n"
    list [read_text $path] [glob -nocomplain -directory $scratch -types hidden *replace*]
} -result [list "new\n" {}]

test util-write-folder-is-file "a folder path that is a file fails and leaves it" -body {
    set blocker [file join $scratch blocker]
    write_text $blocker "kept\n"
    list [catch {::adasize::util::write_atomic [file join $blocker out.txt] "new\n"} message] \
        [string match "adasize: cannot write */blocker/out.txt: *" $message] \
        [read_text $blocker]
} -result [list 1 1 "kept\n"]

test util-write-target-is-folder "a rename onto a folder fails and leaves no temp" -body {
    set target [file join $scratch target]
    file mkdir [file join $target inside]
    list [catch {::adasize::util::write_atomic $target "new\n"} message] \
        [string match "adasize: cannot write */target: *" $message] \
        [file isdirectory [file join $target inside]] \
        [glob -nocomplain -directory $scratch -types hidden *target*]
} -result [list 1 1 1 {}]

# A file size limit stops the write part way through even for root. SIGXFSZ
# is ignored so the write returns EFBIG instead of killing tclsh.
test util-write-partial "a write cut short keeps the old file whole" -body {
    set path [file join $scratch limited.txt]
    write_text $path "old\n"
    set script [file join $scratch limited.tcl]
    write_text $script [string map [list @LIB@ [file join [::adasize::util::root] lib]] {
        lappend auto_path @LIB@
        package require adasize
        set failed [catch {::adasize::util::write_atomic [lindex $argv 0] [string repeat x 200000]} message]
        puts "$failed $message"
    }]
    set output [exec sh -c {trap '' XFSZ; ulimit -f 16; exec "$0" "$@"} \
        [info nameofexecutable] $script $path]
    list [string match "1 adasize: cannot write *limited.txt: *" $output] \
        [read_text $path] \
        [glob -nocomplain -directory $scratch -types hidden *limited*]
} -result [list 1 "old\n" {}]

# ============================================================================
# Reading
# ============================================================================

test util-read-back "a written file reads back as written" -body {
    set path [file join $scratch readback.txt]
    ::adasize::util::write_atomic $path "one\ntwo\n"
    ::adasize::util::read_text $path
} -result "one\ntwo\n"

test util-read-missing "a missing file fails and is named" -body {
    ::adasize::util::read_text [file join $scratch absent.txt]
} -returnCodes error -match glob -result "adasize: cannot read */absent.txt: *"

test util-read-folder "a folder fails" -body {
    ::adasize::util::read_text $scratch
} -returnCodes error -match glob -result "adasize: cannot read *"

file delete -force -- $scratch
cleanupTests
