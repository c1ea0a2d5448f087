package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pulse.tcl]

# PEAK
test peak-vertex {a sampled parabola gives its own vertex} -body {
    set times {0 1 2 3 4}
    set values [lmap t $times {expr {5 - ($t - 2.3) * ($t - 2.3)}}]
    format %.6f [pulse::peak $times $values]
} -result 2.300000

test peak-edge {a record that rises to its end has no peak} -body {
    pulse::peak {0 1 2} {0 1 2}
} -returnCodes error -result {pulse: the largest value lies at the edge of the record, so the pulse has no peak in it}

test peak-lengths {times and values must pair up} -body {
    pulse::peak {0 1 2} {0 1}
} -returnCodes error -result {pulse: need two or more times and as many values, got 3 and 2}

test peak-inverted {a pulse whose main lobe is negative is refused} -body {
    pulse::peak {0 1 2 3 4 5 6} {0 0.2 -1.0 -0.3 0.4 0.1 0}
} -returnCodes error -result {pulse: the largest negative excursion (-1) exceeds the largest positive one (0.4), so the pulse is inverted}

test peak-larger-first {the larger of two peaks is the cursor when it comes first} -body {
    format %.6f [pulse::peak {0 1 2 3 4 5 6 7} {0 0.2 1.0 0.2 -0.1 0.6 0.1 0}]
} -result 2.000000

test peak-larger-second {the larger of two peaks is the cursor when it comes second} -body {
    format %.6f [pulse::peak {0 1 2 3 4 5 6 7} {0 0.1 0.6 -0.1 0.2 1.0 0.2 0}]
} -result 5.000000

test peak-equal-lobes {an undershoot as deep as the main lobe is high is still accepted} -body {
    format %.6f [pulse::peak {0 1 2 3 4 5 6} {0 0.5 1.0 0.5 -1.0 -0.5 0}]
} -result 2.000000

# CURSORS
test cursors-triangle {samples of a triangle at unit spacing around its apex} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 100} {incr step} {
        set t [expr {$step / 10.0}]
        lappend times $t
        lappend values [expr {max(0.0, 3 - abs($t - 5))}]
    }
    lassign [pulse::cursors $times $values 1.0 2 3] peak samples
    list [format %.3f $peak] [lmap sample $samples {format %.3f $sample}]
} -result {5.000 {1.000 2.000 3.000 2.000 1.000 0.000}}

test cursors-inverted {an inverted pulse gives no cursors} -body {
    pulse::cursors {0 1 2 3 4 5 6} {0 -0.4 -1.0 -0.4 0.3 0.1 0} 1.0 1 2
} -returnCodes error -match glob -result {pulse: the largest negative excursion (-1) exceeds*inverted}

test cursors-two-peaks {the cursors sit on the larger peak in either order} -body {
    set times {}
    set first {}
    set second {}
    for {set step 0} {$step <= 120} {incr step} {
        set t [expr {$step / 10.0}]
        lappend times $t
        lappend first [expr {max(0.0, 2 - abs($t - 3)) + max(0.0, 1 - abs($t - 8))}]
        lappend second [expr {max(0.0, 1 - abs($t - 3)) + max(0.0, 2 - abs($t - 8))}]
    }
    set result {}
    foreach values [list $first $second] {
        lassign [pulse::cursors $times $values 1.0 1 2] peak samples
        lappend result [format %.3f $peak] [lmap sample $samples {format %.3f $sample}]
    }
    set result
} -result {3.000 {1.000 2.000 1.000 0.000} 8.000 {1.000 2.000 1.000 0.000}}

test cursors-outside {a postcursor past the record is an error} -body {
    pulse::cursors {0 1 2 3} {0 1 0.5 0} 1.0 0 3
} -returnCodes error -match glob -result {eye: time '3.1*' is outside \[0, 3\]}

test cursors-count {a negative count is refused} -body {
    pulse::cursors {0 1 2 3} {0 1 0.5 0} 1.0 -1 1
} -returnCodes error -result {pulse: pre '-1' is not a non-negative integer}

cleanupTests
