if {[namespace which -command ::eye::interp] eq ""} {
    source [file join [file dirname [file normalize [info script]]] eye.tcl]
}

namespace eval pulse {
    namespace export peak cursors
}

proc pulse::Check {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "pulse: need two or more times and as many values, got [llength $times] and [llength $values]"
    }
}

# Time of the largest value, refined by a parabola through it and its neighbours
proc pulse::peak {times values} {
    Check $times $values
    set best 0
    set lowest 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        if {$value < [lindex $values $lowest]} {
            set lowest $index
        }
        incr index
    }

    # An inverted pulse would give its undershoot as the cursor and its main lobe as a precursor.
    set high [lindex $values $best]
    set low [lindex $values $lowest]
    if {-$low > $high} {
        error [format "pulse: the largest negative excursion (%.4g) exceeds the largest positive one (%.4g), so the pulse is inverted" \
            $low $high]
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error "pulse: the largest value lies at the edge of the record, so the pulse has no peak in it"
    }
    set t0 [lindex $times [expr {$best - 1}]]
    set t1 [lindex $times $best]
    set t2 [lindex $times [expr {$best + 1}]]
    set v0 [lindex $values [expr {$best - 1}]]
    set v1 [lindex $values $best]
    set v2 [lindex $values [expr {$best + 1}]]
    set denominator [expr {($t0 - $t1) * ($t0 - $t2) * ($t1 - $t2)}]
    set a [expr {($t2 * ($v1 - $v0) + $t1 * ($v0 - $v2) + $t0 * ($v2 - $v1)) / $denominator}]
    set b [expr {($t2 * $t2 * ($v0 - $v1) + $t1 * $t1 * ($v2 - $v0) + $t0 * $t0 * ($v1 - $v2)) / $denominator}]
    if {$a >= 0} {
        return $t1
    }
    set vertex [expr {-$b / (2 * $a)}]
    if {$vertex < $t0 || $vertex > $t2} {
        return $t1
    }
    return $vertex
}

# Samples at UI spacing from pre UI before the peak to post UI after it, and the peak time
proc pulse::cursors {times values ui pre post} {
    Check $times $values
    foreach {name value} [list pre $pre post $post] {
        if {![string is integer -strict $value] || $value < 0} {
            error "pulse: $name '$value' is not a non-negative integer"
        }
    }
    if {![string is double -strict $ui] || $ui <= 0} {
        error "pulse: UI '$ui' is not a positive number"
    }
    set peak [peak $times $values]
    set samples {}
    for {set j -$pre} {$j <= $post} {incr j} {
        lappend samples [eye::interp $times $values [expr {$peak + $j * $ui}]]
    }
    list $peak $samples
}
