namespace eval prbs {
    namespace export prbs7 prbs15 pwl sources count_errors check_start
}

proc prbs::Number {name value} {
    if {![string is double -strict $value]} {
        error "prbs: $name '$value' is not a number"
    }
}

# Fibonacci LFSR of ORDER bits whose new bit is the xor of bits ORDER and TAP
proc prbs::Lfsr {n seed order tap} {
    set top [expr {(1 << $order) - 1}]
    if {![string is integer -strict $n] || $n < 0} {
        error "prbs: bit count '$n' is not a non-negative integer"
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed > $top} {
        error "prbs: seed '$seed' must be an integer in 1..$top"
    }
    set state $seed
    set bits {}
    for {set index 0} {$index < $n} {incr index} {
        set bit [expr {(($state >> ($order - 1)) ^ ($state >> ($tap - 1))) & 1}]
        set state [expr {(($state << 1) | $bit) & $top}]
        lappend bits $bit
    }
    return $bits
}

proc prbs::prbs7 {n {seed 0x7f}} {
    Lfsr $n $seed 7 6
}

proc prbs::prbs15 {n {seed 0x7fff}} {
    Lfsr $n $seed 15 14
}

proc prbs::pwl {bits ui rise high low {t0 0}} {
    foreach name {ui rise high low t0} {
        Number $name [set $name]
    }
    if {$ui <= 0 || $rise <= 0 || $rise > $ui || $t0 < 0} {
        error "prbs: need 0 < rise <= ui and t0 >= 0, got ui $ui rise $rise t0 $t0"
    }

    # Edge times are sums of floats, so a point this close to the one before
    # is the same point and is dropped.
    set near [expr {$ui * 1e-9}]
    set points [list 0 $low]
    set level $low
    set index 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "prbs: bit $index is '$bit', not 0 or 1"
        }
        set next [expr {$bit ? $high : $low}]
        if {$next != $level} {
            set start [expr {$t0 + $index * $ui}]
            foreach {time value} [list $start $level [expr {$start + $rise}] $next] {
                if {$time - [lindex $points end-1] > $near} {
                    lappend points $time $value
                }
            }
            set level $next
        }
        incr index
    }
    set end [expr {$t0 + $index * $ui}]
    if {$end - [lindex $points end-1] > $near} {
        lappend points $end $level
    }
    return $points
}

proc prbs::count_errors {expected decided} {
    if {[llength $expected] != [llength $decided]} {
        error "prbs: expected [llength $expected] bits but [llength $decided] were decided"
    }
    set errors 0
    foreach want $expected got $decided {
        if {$want ni {0 1} || $got ni {0 1}} {
            error "prbs: bits must be 0 or 1, found '$want' against '$got'"
        }
        incr errors [expr {$want != $got}]
    }
    return $errors
}

proc prbs::check_start {value limit} {
    Number value $value
    Number limit $limit
    if {abs($value) > $limit} {
        error [format "prbs: start-up differential %.4g V exceeds %.4g V" $value $limit]
    }
    return $value
}

# Both sides of a differential source as PWL point lists. They sit at the common mode until
# t0, so the coupling capacitors start empty, then step to the first bit.
proc prbs::sources {bits ui rise t0 common swing} {
    Number common $common
    Number swing $swing
    set high [expr {$common + $swing / 2.0}]
    set low [expr {$common - $swing / 2.0}]
    set result {}
    foreach {up down} [list $high $low $low $high] {
        set first [expr {[lindex $bits 0] ? $up : $down}]
        set points [list 0 $common $t0 $common [expr {$t0 + $rise}] $first]
        foreach {t v} [pwl $bits $ui $rise $up $down $t0] {
            if {$t > $t0 + $rise} {
                lappend points $t $v
            }
        }
        lappend result $points
    }
    return $result
}
