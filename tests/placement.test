package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {rawfile delay placement} {
    source [file join $root tools $library.tcl]
}

# A pulse run on a 1 s UI: the cursor peaks at 2.5 s, the clk pin crosses half supply at k + 0.5 s
# and the latch outputs part by a tenth of the supply 0.1 s later.
proc run {pulse {parts 1}} {
    set times {}
    set slicer {}
    set clk {}
    set latp {}
    set latn {}
    for {set k 0} {$k <= 280} {incr k} {
        set t [expr {$k * 0.05}]
        set phase [expr {$t - floor($t + 1e-9)}]
        lappend times $t
        lappend slicer [expr {$pulse * max(0.0, 1 - abs($t - 2.5))}]
        lappend clk [expr {min(1.0, max(0.0, ($phase - 0.45) * 10))}]
        lappend latp 1.0
        lappend latn [expr {$phase >= 0.5 && $parts ? 1.5 - $phase : 1.0}]
    }
    dict create data [dict create time $times slicerdiff $slicer v(tclk) $clk \
        v(xtest.latp) $latp v(xtest.latn) $latn]
}

test sources-known {one bit each way about the common mode} -body {
    placement::sources 2 1 0.1 0.9 0.3
} -result {{0 0.9 2 0.9 2.1 1.05 3 1.05 3.1 0.9} {0 0.9 2 0.9 2.1 0.75 3 0.75 3.1 0.9}}

test measure-known {cursor latency and slicer delay} -body {
    set result [placement::measure [run 0.3] 0 1.0 1.0]
    list [format %.3f [dict get $result latency]] [format %.3f [dict get $result slicerDelay]] \
        [format %.3f [dict get $result cursor]]
} -result {2.500 0.100 0.300}

test measure-inverted {a pulse with no positive cursor fails} -body {
    placement::measure [run -0.3] 0 1.0 1.0
} -returnCodes error -result {the pulse gives no positive cursor at the slicer input}

test measure-no-decision {a latch that never parts fails} -body {
    placement::measure [run 0.3 0] 0 1.0 1.0
} -returnCodes error -result {the slicer delay check found only 0 decisions}

test measure-missing {a raw file without the latch outputs fails} -body {
    placement::measure [dict create data [dict create time {0 1} slicerdiff {0 1}]] 0 1.0 1.0
} -returnCodes error -result {rawfile: no vector 'v(tclk)', available: time slicerdiff}

cleanupTests
