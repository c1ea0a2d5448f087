namespace eval placement {
    namespace export sources probe measure
}

# One bit of 300 mVppd at t0 on each source, the common mode before and after
proc placement::sources {t0 ui rise common swing} {
    set end [expr {$t0 + $ui}]
    set result {}
    foreach level [list [expr {$common + $swing / 2.0}] [expr {$common - $swing / 2.0}]] {
        lappend result "0 $common $t0 $common [expr {$t0 + $rise}] $level $end $level [expr {$end + $rise}] $common"
    }
    return $result
}

# A slicer beside the chain, fed an alternating input at the post-amplifier's common mode
# through 580 ohm, and the transient that writes the pulse and the slicer's nodes to raw
proc placement::probe {ui rise vdd stop raw {input 0.15}} {
    set clock "pulse(0 $vdd [expr {$ui / 2}] $rise $rise [expr {$ui / 2 - $rise}] $ui)"
    return "
bcm slicercm 0 v=(v(xdut.pap)+v(xdut.pan))/2
vtp tp slicercm pulse($input -$input 0 $rise $rise [expr {$ui - $rise}] [expr {2 * $ui}])
vtn tn slicercm pulse(-$input $input 0 $rise $rise [expr {$ui - $rise}] [expr {2 * $ui}])
rtp tp tinp 580
rtn tn tinn 580
vtclk tclksrc 0 $clock
rtclk tclksrc tclk 50
xtest tinp tinn tclk tdout tdoutb vdd 0 slicer
ctdout tdout 0 10f
ctdoutb tdoutb 0 10f
.options klu
.control
set num_threads=1
set filetype=binary
save v(xdut.pap) v(xdut.pan) v(tclk) v(xtest.latp) v(xtest.latn)
tran 2p $stop 0 10p
let slicerdiff = v(xdut.pap) - v(xdut.pan)
write $raw slicerdiff v(tclk) v(xtest.latp) v(xtest.latn)
.endc
.end
"
}

# The cursor's latency from t0 and the slicer's clk-to-decision delay, the mean of eight
proc placement::measure {raw t0 ui vdd} {
    set time [rawfile::vector $raw time]
    set slicer [rawfile::vector $raw slicerdiff]
    set peak -Inf
    foreach t $time v $slicer {
        if {$v > $peak} {
            set peak $v
            set peakTime $t
        }
    }
    if {$peak <= 0} {
        error "the pulse gives no positive cursor at the slicer input"
    }

    set clk [rawfile::vector $raw v(tclk)]
    set latp [rawfile::vector $raw v(xtest.latp)]
    set latn [rawfile::vector $raw v(xtest.latn)]
    set delays {}
    set after [expr {3 * $ui}]
    while {[llength $delays] < 8} {
        if {[catch {delay::crossing $time $clk [expr {$vdd / 2}] -rising -after $after} edge]
                || [catch {delay::split $time $latp $latn [expr {$vdd / 10}] -after $edge} split]} {
            error "the slicer delay check found only [llength $delays] decisions"
        }
        lappend delays [expr {$split - $edge}]
        set after [expr {$edge + $ui / 2}]
    }
    dict create latency [expr {$peakTime - $t0}] cursor $peak \
        slicerDelay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}
