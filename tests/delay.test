package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools delay.tcl]

set times {0 1 2 3 4}

# CROSSING
test crossing-rising-first {triangle that starts low} -body {
    set values {0 1 0 1 0}
    list [delay::crossing $times $values 0.25 -rising] [delay::crossing $times $values 0.25 -falling] \
        [delay::crossing $times $values 0.25] [delay::crossing $times $values 0.25 -either]
} -result {0.25 1.75 0.25 0.25}

test crossing-falling-first {triangle that starts high} -body {
    set values {1 0 1 0 1}
    list [delay::crossing $times $values 0.25 -rising] [delay::crossing $times $values 0.25 -falling] \
        [delay::crossing $times $values 0.25 -either]
} -result {1.25 0.75 0.75}

test crossing-after {only crossings at or after the given time count} -body {
    set values {0 1 0 1 0}
    list [delay::crossing $times $values 0.25 -after 0.5] [delay::crossing $times $values 0.25 -rising -after 0.5] \
        [delay::crossing $times $values 0.25 -falling -after 1.75]
} -result {1.75 2.25 1.75}

test crossing-none {level never reached} -body {
    delay::crossing $times {0 1 0 1 0} 1.5 -rising
} -returnCodes error -result {delay: no rising crossing of 1.5 after -Inf}

test crossing-none-after {no falling edge after the last one} -body {
    delay::crossing $times {0 1 0 1 0} 0.5 -falling -after 3.6
} -returnCodes error -result {delay: no falling crossing of 0.5 after 3.6}

test crossing-option {unknown option} -body {
    delay::crossing $times {0 1 0 1 0} 0.5 -up
} -returnCodes error -result {delay: bad option '-up', expected -rising, -falling, -either or -after}

# SPLIT OF THE SLICER OUTPUTS
test split-known {first output falls faster} -body {
    set a {1.8 1.8 1.7 1.2 0.2}
    set b {1.8 1.8 1.6 0.8 0.0}
    list [format %.6f [delay::split $times $a $b 0.2]] [format %.6f [delay::split $times $b $a 0.2]] \
        [format %.6f [delay::split $times $a $b 0.05]]
} -result {2.333333 2.333333 1.500000}

test split-after {outputs already apart at the start time} -body {
    delay::split $times {1.8 1.8 1.7 1.2 0.2} {1.8 1.8 1.6 0.8 0.0} 0.2 -after 3.5
} -result 3.5

test split-never {outputs stay together} -body {
    delay::split $times {1.8 1.8 1.7 1.2 0.2} {1.8 1.8 1.6 0.8 0.0} 0.5
} -returnCodes error -result {delay: outputs never split by more than 0.5 after -Inf}

test split-lengths {outputs of different length} -body {
    delay::split $times {1.8 1.8 1.7 1.2 0.2} {1.8 1.8 1.6 0.8} 0.2
} -returnCodes error -match glob -result {delay: need two or more points*5 times and 4 values}

cleanupTests
