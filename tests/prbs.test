package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools prbs.tcl]
source [file join $root tools eye.tcl]

proc longestRun {bits value} {
    set longest 0
    set run 0
    foreach bit $bits {
        set run [expr {$bit == $value ? $run + 1 : 0}]
        set longest [expr {max($longest, $run)}]
    }
    return $longest
}

proc sameNumbers {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-15} {
            return 0
        }
    }
    return 1
}

# PRBS7
test prbs7-period {repeats after 127 bits and not before} -body {
    set bits [prbs::prbs7 381]
    set first [lrange $bits 0 126]
    list [expr {[lrange $bits 127 253] eq $first}] [expr {[lrange $bits 254 380] eq $first}] \
        [expr {[lrange $bits 1 127] ne $first}]
} -result {1 1 1}

test prbs7-counts {64 ones and 63 zeros per period} -body {
    set bits [prbs::prbs7 127]
    list [llength [lsearch -all $bits 1]] [llength [lsearch -all $bits 0]]
} -result {64 63}

test prbs7-runs {longest runs are 7 ones and 6 zeros} -body {
    set bits [prbs::prbs7 254]
    list [longestRun $bits 1] [longestRun $bits 0]
} -result {7 6}

test prbs7-recurrence {every bit is the xor of the bits 6 and 7 before it} -body {
    set bits [prbs::prbs7 300]
    set bad 0
    for {set n 7} {$n < 300} {incr n} {
        incr bad [expr {[lindex $bits $n] != ([lindex $bits $n-6] ^ [lindex $bits $n-7])}]
    }
    list $bad [lrange $bits 0 7]
} -result {0 {0 0 0 0 0 0 1 0}}

test prbs7-seed {another seed gives a rotation of the same sequence} -body {
    set reference [prbs::prbs7 254 0x7f]
    set other [prbs::prbs7 127 0x01]
    list [expr {$other ne [lrange $reference 0 126]}] \
        [expr {[string first [join $other ""] [join $reference ""]] >= 0}]
} -result {1 1}

test prbs7-seed-zero {the all-zero state locks up} -body {
    prbs::prbs7 10 0
} -returnCodes error -result {prbs: seed '0' must be an integer in 1..127}

# PRBS15
test prbs15-period {repeats after 32767 bits and not before} -body {
    set bits [prbs::prbs15 32800]
    list [expr {[lrange $bits 32767 32799] eq [lrange $bits 0 32]}] \
        [expr {[lrange $bits 16384 16416] ne [lrange $bits 0 32]}]
} -result {1 1}

test prbs15-counts {16384 ones and 16383 zeros per period} -body {
    set bits [prbs::prbs15 32767]
    list [llength [lsearch -all $bits 1]] [llength [lsearch -all $bits 0]]
} -result {16384 16383}

test prbs15-runs {longest runs are 15 ones and 14 zeros} -body {
    set bits [prbs::prbs15 32767]
    list [longestRun $bits 1] [longestRun $bits 0]
} -result {15 14}

test prbs15-recurrence {every bit is the xor of the bits 14 and 15 before it} -body {
    set bits [prbs::prbs15 400]
    set bad 0
    for {set n 15} {$n < 400} {incr n} {
        incr bad [expr {[lindex $bits $n] != ([lindex $bits $n-14] ^ [lindex $bits $n-15])}]
    }
    list $bad [lrange $bits 0 15]
} -result {0 {0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0}}

test prbs15-seed-range {a seed above 15 bits is refused} -body {
    prbs::prbs15 10 0x8000
} -returnCodes error -result {prbs: seed '0x8000' must be an integer in 1..32767}

# DIFFERENTIAL SOURCE
test sources-idle {both sides hold the common mode until t0, then part to the first bit} -body {
    lassign [prbs::sources {1 0 0} 1e-9 1e-10 2e-9 0.9 0.3] positive negative
    list [lrange $positive 0 5] [lrange $negative 0 5]
} -result {{0 0.9 2e-9 0.9 2.1e-9 1.05} {0 0.9 2e-9 0.9 2.1e-9 0.75}}

test sources-complement {the sides mirror each other about the common mode} -body {
    lassign [prbs::sources [prbs::prbs7 20] 1e-9 1e-10 2e-9 0.9 0.3] positive negative
    set bad 0
    foreach {tp vp} $positive {tn vn} $negative {
        incr bad [expr {$tp != $tn || abs($vp + $vn - 1.8) > 1e-12}]
    }
    list $bad [expr {[llength $positive] == [llength $negative]}]
} -result {0 1}

test sources-first-zero {a leading zero sends the positive side low} -body {
    lassign [prbs::sources {0 1} 1e-9 1e-10 0 0.9 0.3] positive negative
    list [lindex $positive 5] [lindex $negative 5]
} -result {0.75 1.05}

# PWL SOURCE
test pwl-known {levels, edge times and hold to the end} -body {
    sameNumbers [prbs::pwl {1 0 0 1 1} 1.0 0.25 0.9 0.1 2.0] \
        {0 0.1 2 0.1 2.25 0.9 3 0.9 3.25 0.1 5 0.1 5.25 0.9 7 0.9}
} -result 1

test pwl-starts-on-bit {t0 of zero and a leading one} -body {
    sameNumbers [prbs::pwl {1 1 0} 1.0 0.5 1.0 -1.0] {0 -1.0 0.5 1.0 2 1.0 2.5 -1.0 3 -1.0}
} -result 1

test pwl-monotonic {times strictly increase and only the two levels appear} -body {
    set points [prbs::pwl [prbs::prbs7 254] 800e-12 800e-12 1.25 0.55 1e-9]
    set bad 0
    set previous -1
    set levels {}
    foreach {time value} $points {
        incr bad [expr {$time <= $previous}]
        set previous $time
        dict set levels $value 1
    }
    list $bad [lsort -real [dict keys $levels]] [expr {abs($previous - (1e-9 + 254 * 800e-12)) < 1e-18}]
} -result {0 {0.55 1.25} 1}

test pwl-bad-bit {only 0 and 1 are bits} -body {
    prbs::pwl {0 1 2} 1.0 0.1 1 0
} -returnCodes error -result {prbs: bit 2 is '2', not 0 or 1}

test pwl-slow-edge {rise longer than a bit} -body {
    prbs::pwl {0 1} 1.0 1.5 1 0
} -returnCodes error -match glob -result {prbs: need 0 < rise <= ui*}

# ERROR COUNT
test count-errors-none {identical patterns} -body {
    set bits [prbs::prbs7 127]
    prbs::count_errors $bits $bits
} -result 0

test count-errors-three {three flipped bits at the start, middle and end} -body {
    set bits [prbs::prbs7 127]
    set decided $bits
    foreach index {0 64 126} {
        lset decided $index [expr {1 - [lindex $decided $index]}]
    }
    list [prbs::count_errors $bits $decided] [prbs::count_errors $decided $bits]
} -result {3 3}

test count-errors-length {lists of different length} -body {
    prbs::count_errors {0 1 1} {0 1}
} -returnCodes error -result {prbs: expected 3 bits but 2 were decided}

test count-errors-not-bits {a decided value that is no bit} -body {
    prbs::count_errors {0 1 1} {0 x 1}
} -returnCodes error -result {prbs: bits must be 0 or 1, found '1' against 'x'}

# START-UP DIFFERENTIAL
# The coupling capacitors store whatever differential the sources hold at the
# operating point, and the equalizer input decays from it.
proc startDifferential {positive negative} {
    set stored [expr {[eye::interp [dict keys $positive] [dict values $positive] 0] \
        - [eye::interp [dict keys $negative] [dict values $negative] 0]}]
    set tau 20e-9
    lmap time {0 1e-9 5e-9 20e-9} {expr {$stored * exp(-$time / $tau)}}
}

test prbs-start-data-level {a source that starts on a data level fails} -body {
    set bits [prbs::prbs7 20]
    set inverse [lmap bit $bits {expr {1 - $bit}}]
    set positive [prbs::pwl $bits 800e-12 200e-12 1.0 0.8 1e-9]
    set negative [prbs::pwl $inverse 800e-12 200e-12 0.8 1.0 1e-9]
    set differential [startDifferential $positive $negative]
    list [expr {abs([lindex $differential end]) < abs([lindex $differential 0])}] \
        [catch {prbs::check_start [lindex $differential 0] 1e-3} message] $message
} -result {1 1 {prbs: start-up differential -0.2 V exceeds 0.001 V}}

test prbs-start-zero {a source that starts at its idle level passes} -body {
    set bits [prbs::prbs7 20]
    set inverse [lmap bit $bits {expr {1 - $bit}}]
    set positive [prbs::pwl $bits 800e-12 200e-12 1.0 0.8 1e-9]
    set negative [prbs::pwl $inverse 800e-12 200e-12 1.0 0.8 1e-9]
    prbs::check_start [lindex [startDifferential $positive $negative] 0] 1e-3
} -result 0.0

test prbs-start-limit {both signs against the limit} -body {
    list [prbs::check_start 0.9e-3 1e-3] [prbs::check_start -0.9e-3 1e-3] \
        [catch {prbs::check_start 1.1e-3 1e-3}] [catch {prbs::check_start -1.1e-3 1e-3}]
} -result {0.9e-3 -0.9e-3 1 1}

cleanupTests
