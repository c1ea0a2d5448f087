namespace eval delay {
    namespace export crossing split
}

proc delay::Check {times args} {
    foreach values $args {
        if {[llength $values] != [llength $times] || [llength $times] < 2} {
            error "delay: need two or more points and as many values as times,\
                got [llength $times] times and [llength $values] values"
        }
    }
}

proc delay::Number {name value} {
    if {![string is double -strict $value]} {
        error "delay: $name '$value' is not a number"
    }
}

proc delay::crossing {times values level args} {
    Check $times $values
    Number level $level
    set edge either
    set after -Inf
    for {set index 0} {$index < [llength $args]} {incr index} {
        set option [lindex $args $index]
        switch -- $option {
            -rising - -falling - -either {
                set edge [string range $option 1 end]
            }
            -after {
                set after [lindex $args [incr index]]
                Number -after $after
            }
            default {
                error "delay: bad option '$option', expected -rising, -falling, -either or -after"
            }
        }
    }

    set tp ""
    foreach t $times v $values {
        if {$tp ne "" && $t > $after} {
            set rising [expr {$vp < $level && $v >= $level}]
            set falling [expr {$vp > $level && $v <= $level}]
            if {($rising && $edge ne "falling") || ($falling && $edge ne "rising")} {
                set crossing [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
                if {$crossing >= $after} {
                    return $crossing
                }
            }
        }
        set tp $t
        set vp $v
    }
    error "delay: no $edge crossing of $level after $after"
}

proc delay::split {times a b threshold args} {
    Check $times $a $b
    Number threshold $threshold
    set after -Inf
    foreach {option value} $args {
        if {$option ne "-after"} {
            error "delay: bad option '$option', expected -after"
        }
        Number -after $value
        set after $value
    }
    if {$threshold < 0} {
        error "delay: threshold $threshold is negative"
    }

    set tp ""
    foreach t $times va $a vb $b {
        set d [expr {$va - $vb}]
        if {$tp ne "" && $tp < $after && $t > $after} {
            set dp [expr {$dp + ($d - $dp) * ($after - $tp) / ($t - $tp)}]
            set tp $after
            if {abs($dp) > $threshold} {
                return $after
            }
        }
        if {$t >= $after && abs($d) > $threshold} {
            if {$tp eq "" || $tp < $after} {
                return $t
            }
            set edge [expr {$d > 0 ? $threshold : -$threshold}]
            return [expr {$tp + ($edge - $dp) * ($t - $tp) / ($d - $dp)}]
        }
        set tp $t
        set dp $d
    }
    error "delay: outputs never split by more than $threshold after $after"
}
