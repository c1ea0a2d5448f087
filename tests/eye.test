package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools eye.tcl]
source [file join $root tools prbs.tcl]

set ui 800e-12
set step [expr {$ui / 64}]
set bits [prbs::prbs7 127]

# NRZ with linear edges of the given rise, one level per bit, sampled every
# ui/32 and once more at each edge corner
proc nrz {levels ui rise t0} {
    set times {}
    set values {}
    set previous [lindex $levels 0]
    set index 0
    foreach level $levels {
        for {set k 0} {$k < 32} {incr k} {
            set phase [expr {$k * $ui / 32.0}]
            lappend times [expr {$t0 + $index * $ui + $phase}]
            if {$phase < $rise} {
                lappend values [expr {$previous + ($level - $previous) * $phase / $rise}]
                if {$phase + $ui / 32.0 > $rise} {
                    lappend times [expr {$t0 + $index * $ui + $rise}]
                    lappend values $level
                }
            } else {
                lappend values $level
            }
        }
        set previous $level
        incr index
    }
    lappend times [expr {$t0 + $index * $ui}]
    lappend values $previous
    list $times $values
}

# Gaussian pulses, one a bit, peaking half a bit after launch plus delay
proc pulses {bits ui delay} {
    set sigma [expr {0.35 * $ui}]
    set times {}
    set values {}
    set count [llength $bits]
    for {set k 0} {$k <= 40 * ($count + 6)} {incr k} {
        set t [expr {$k * $ui / 40.0}]
        set nearest [expr {int(floor(($t - $delay) / $ui))}]
        set value 0.0
        for {set i [expr {$nearest - 3}]} {$i <= $nearest + 3} {incr i} {
            if {$i < 0 || $i >= $count} {
                continue
            }
            set x [expr {$t - ($i + 0.5) * $ui - $delay}]
            set sign [expr {[lindex $bits $i] ? 1.0 : -1.0}]
            set value [expr {$value + $sign * exp(-$x * $x / (2 * $sigma * $sigma))}]
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

# Levels of the pattern and of the eight bits sent after it, so that every
# lag sees every bit of the pattern
proc levels {bits high low} {
    set bits [concat $bits [lrange [prbs::prbs7 135] [llength $bits] end]]
    lmap bit $bits {expr {$bit ? $high : $low}}
}

# INTERPOLATION AND MEAN
test eye-interp-known {values between and on the points} -body {
    lmap t {0 0.5 1 2 3} {expr {double([eye::interp {0 1 3} {0 2 -2} $t])}}
} -result {0.0 1.0 2.0 0.0 -2.0}

test eye-interp-outside {time past the end} -body {
    eye::interp {0 1 3} {0 2 -2} 3.5
} -returnCodes error -result {eye: time '3.5' is outside [0, 3]}

test eye-interp-lengths {values and times differ in length} -body {
    eye::interp {0 1 3} {0 2} 1
} -returnCodes error -match glob -result {eye: need two or more points*3 times and 2 values}

test eye-mean-known {time-weighted mean on partial segments} -body {
    set times {0 1 2}
    set values {0 0 4}
    list [eye::mean $times $values 0 2] [eye::mean $times $values 1 2] [eye::mean $times $values 0.5 1.5] \
        [eye::mean {0 1 2} {4 0 0} 0.5 1.5]
} -result {1.0 2.0 0.5 0.5}

test eye-mean-reversed {empty window} -body {
    eye::mean {0 1 2} {0 0 4} 1.5 0.5
} -returnCodes error -result {eye: mean needs from < to, got 1.5 and 0.5}

# EYE MEASUREMENT
test eye-measure-flat {flat-topped eye picks the middle of its top} -body {
    lassign [nrz [levels $bits 0.4 -0.4] $ui 200e-12 1e-9] times values
    set eye [eye::measure $times $values $bits $ui 1e-9]
    list [expr {abs([dict get $eye height] - 0.8) < 1e-9}] [dict get $eye lag] \
        [expr {abs([dict get $eye phase] - 500e-12) <= $step}] \
        [expr {abs([dict get $eye mean] - [eye::mean $times $values [lindex $times 0] [lindex $times end]]) < 1e-12}]
} -result {1 0 1 1}

test eye-measure-closed {an inverted eye has a negative height} -body {
    lassign [nrz [levels $bits -0.4 0.4] $ui 200e-12 1e-9] times values
    set eye [eye::measure $times $values $bits $ui 1e-9]
    expr {abs([dict get $eye height] + 0.8) < 1e-9}
} -result 1

test eye-measure-low-one {a single weak one sets the height, early or late} -body {
    set first [lsearch $bits 1]
    set last [lsearch -all $bits 1]
    set last [lindex $last end]
    lmap index [list $first $last] {
        set levels [levels $bits 0.4 -0.4]
        lset levels $index 0.1
        lassign [nrz $levels $ui 200e-12 1e-9] times values
        format %.6f [dict get [eye::measure $times $values $bits $ui 1e-9] height]
    }
} -result {0.500000 0.500000}

test eye-measure-high-zero {a single strong zero sets the height, early or late} -body {
    set zeros [lsearch -all $bits 0]
    lmap index [list [lindex $zeros 0] [lindex $zeros end]] {
        set levels [levels $bits 0.4 -0.4]
        lset levels $index 0.2
        lassign [nrz $levels $ui 200e-12 1e-9] times values
        format %.6f [dict get [eye::measure $times $values $bits $ui 1e-9] height]
    }
} -result {0.200000 0.200000}

test eye-measure-pulses {Gaussian pulses open at their peak} -body {
    lassign [pulses $bits $ui [expr {1.3 * $ui}]] times values
    set eye [eye::measure $times $values $bits $ui 0]
    # Worst one has zeros on both sides, and the same for a zero
    set isi [expr {2 * (exp(-1 / 0.245) + exp(-4 / 0.245) + exp(-9 / 0.245))}]
    list [dict get $eye lag] [expr {abs([dict get $eye delay] - 1.8 * $ui) <= $step}] \
        [expr {abs([dict get $eye height] - 2 * (1 - $isi)) < 0.01}]
} -result {1 1 1}

test eye-shift-dt {a known shift moves the delay by the same time} -body {
    set base [expr {1.3 * $ui}]
    lassign [pulses $bits $ui $base] times values
    set reference [dict get [eye::measure $times $values $bits $ui 0] delay]
    lmap dt [list [expr {0.3 * $ui}] [expr {-0.45 * $ui}]] {
        lassign [pulses $bits $ui [expr {$base + $dt}]] times values
        set moved [dict get [eye::measure $times $values $bits $ui 0] delay]
        expr {abs($moved - $reference - $dt) <= $step}
    }
} -result {1 1}

test eye-measure-window {a window that holds too few bits} -body {
    lassign [nrz [levels $bits 0.4 -0.4] $ui 200e-12 1e-9] times values
    eye::measure $times $values $bits $ui 1e-9 -from 2e-9 -to 10e-9
} -returnCodes error -match glob -result {eye: only * ones and * zeros sampled at lag 0 phase 0*}

test eye-measure-option {unknown option} -body {
    eye::measure {0 1} {0 1} {0 1} 1 0 -lags 3
} -returnCodes error -result {eye: bad option '-lags 3', expected -from, -to, -steps or -maxlag}

cleanupTests
