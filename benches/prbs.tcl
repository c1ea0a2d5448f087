#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {rawfile ngspice eye prbs delay chain placement} {
    source [file join $root tools $library.tcl]
}

# OPTIONS
set rate 1.25e9
set eyeOnly 0
foreach {key value} $argv {
    switch -- $key {
        --rate {set rate $value}
        --eye-only {set eyeOnly $value}
        default {
            puts stderr "prbs: unknown option $key"
            exit 2
        }
    }
}

if {[catch {ngspice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}} message]} {
    puts stderr "prbs: $message"
    exit 2
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)

# PATTERN AND TIMING
set ui [expr {1.0 / $rate}]
set rise [expr {50e-12 / 0.6}]           ;# 50 ps from 20 to 80 %
set t0 2e-9
set preconditionBits 127
set countedBits 127
set tailBits 8                           ;# past the last counted bit, for the eye's lag search
set totalBits [expr {$preconditionBits + $countedBits + $tailBits}]
set bits [prbs::prbs7 $totalBits]
set countFrom [expr {$t0 + $preconditionBits * $ui}]
set countTo [expr {$countFrom + $countedBits * $ui}]
set stop [expr {$t0 + $totalBits * $ui}]
set sourceSwing 0.3                      ;# 600 mVppd open circuit, differential
set sourceCommon [expr {$vdd / 2}]

# NGSPICE
proc simulate {name deck} {
    if {[catch {ngspice::result $::dir $name $deck} raw]} {
        error "prbs: $raw"
    }
    return $raw
}

proc includes {} {
    global env root
    chain::includes $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
}

proc chain {s code sourceP sourceN clock} {
    chain::receiver $s $code $sourceP $sourceN $clock $::vdd
}

# CODE RANKING
# The AC response from the source to the slicer input at every code. The code whose
# response stays closest to flat up to the Nyquist frequency ranks first.
# One deck a code: eight whole receivers in one AC run took about 4 GB and were stopped for
# memory when several corners ran at once.
set nyquist [expr {$rate / 2}]
proc magnitude {pair} {
    expr {hypot([lindex $pair 0], [lindex $pair 1])}
}
proc at {frequency values f} {
    set magnitudes [lmap value $values {magnitude $value}]
    eye::interp $frequency $magnitudes $f
}
for {set code 0} {$code <= 7} {incr code} {
    set deck "* code ranking, code $code\n[includes]\nvdd vdd 0 $vdd\n"
    append deck [chain "" $code "dc $sourceCommon ac 0.5" "dc $sourceCommon ac -0.5" "dc 0"]
    append deck ".options klu\n.control\nset num_threads=1\nset filetype=binary\nac dec 50 1e3 $nyquist\n"
    append deck "let h = v(xdut.pap) - v(xdut.pan)\nlet pad = v(padp) - v(padn)\n"
    append deck "write [file join $dir rank$code.raw] h pad\n.endc\n.end\n"
    set raw [simulate rank$code $deck]
    set response($code) [rawfile::vector $raw h]
    if {$code == 0} {
        set frequency {}
        foreach value [rawfile::vector $raw frequency] {
            lappend frequency [lindex $value 0]
        }
        set pad [rawfile::vector $raw pad]
        set channelLoss [expr {20 * log10([at $frequency $pad 1e3] / [at $frequency $pad 625e6])}]
    }
}

set scores {}
for {set code 0} {$code <= 7} {incr code} {
    set reference [at $frequency $response($code) 10e6]
    set worst 0.0
    foreach f $frequency value $response($code) {
        if {$f < 10e6} continue
        set deviation [expr {abs(20 * log10([magnitude $value] / $reference))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    lappend scores [list $code $worst]
}
set ranked [lsort -real -index 1 $scores]
set candidates [list [lindex $ranked 0 0] [lindex $ranked 1 0]]

# TRANSIENTS
# One pattern preconditions the chain before the counted bits.
proc transient {name code clockDelay} {
    global bits ui rise t0 vdd stop sourceSwing sourceCommon
    lassign [prbs::sources $bits $ui $rise $t0 $sourceCommon $sourceSwing] positive negative
    set clock "pulse(0 $vdd $clockDelay $rise $rise [expr {$ui / 2 - $rise}] $ui)"
    set deck "* prbs transient\n[includes]\nvdd vdd 0 $vdd\n"
    append deck [chain "" $code "pwl($positive)" "pwl($negative)" $clock]
    # KLU gives the same time points and figures as the default solver for about a fifth less
    # CPU time. It breaks .noise, which no deck here runs.
    append deck ".options klu\n.control\nset num_threads=1\nset filetype=binary\n"
    append deck "save v(xdut.eqinp) v(xdut.eqinn) v(xdut.pap) v(xdut.pan) v(monp) v(monn)\n"
    append deck "save v(clk) v(xdut.xslicer.latp) v(xdut.xslicer.latn) v(dout) i(vdd)\n"
    # A 10 ps step cap cuts the run time by a quarter to a half against 5 ps. It moved the
    # candidates' eyes by at most 0.14 mV (tt, ff_hot), the slicer delay by 0.2 ps and no decision.
    append deck "tran 2p $stop 0 10p\n"
    append deck "let eqdiff = v(xdut.eqinp) - v(xdut.eqinn)\nlet slicerdiff = v(xdut.pap) - v(xdut.pan)\n"
    append deck "let monitordiff = v(monp) - v(monn)\nlet supply = -i(vdd)\n"
    append deck "write [file join [set ::dir] $name.raw] eqdiff slicerdiff monitordiff supply v(clk) "
    append deck "v(xdut.xslicer.latp) v(xdut.xslicer.latn) v(dout)\n.endc\n.end\n"
    set raw [simulate $name $deck]

    set time [rawfile::vector $raw time]
    set eq [rawfile::vector $raw eqdiff]
    if {[catch {prbs::check_start [lindex $eq 0] 1e-3} message]} {
        error "$message at the equalizer input"
    }
    set slicer [rawfile::vector $raw slicerdiff]
    set eye [eye::measure $time $slicer $::bits $ui $t0 -from $::countFrom -to [lindex $time end] -maxlag 4]

    # slicer delay, clk pin at half supply to the StrongARM outputs parting by a tenth of it
    set clk [rawfile::vector $raw v(clk)]
    set latp [rawfile::vector $raw v(xdut.xslicer.latp)]
    set latn [rawfile::vector $raw v(xdut.xslicer.latn)]
    set delays {}
    set edges {}
    set after $::countFrom
    while {$after < $stop - $ui} {
        if {[catch {delay::crossing $time $clk [expr {$vdd / 2}] -rising -after $after} edge]} break
        if {$edge > $stop - $ui} break
        lappend edges $edge
        lappend delays [expr {[delay::split $time $latp $latn [expr {$vdd / 10}] -after $edge] - $edge}]
        set after [expr {$edge + $ui / 2}]
    }
    if {[llength $delays] < 100} {
        error "prbs: only [llength $delays] clock edges found in the counted bits of $name"
    }
    set slicerDelay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict create raw $raw time $time eye $eye slicerDelay $slicerDelay edges $edges
}

proc millivolts {value} {
    format %.2f [expr {1000 * $value}]
}

# PLACEMENT
# A single 300 mV pulse through the chain gives the cursor's latency, and a slicer beside the
# chain, fed an alternating 150 mV at the post-amplifier's common mode through 580 ohm, gives the
# clk-to-decision delay. The clk pin edge goes to the cursor less that delay, as in the front-end
# bench. Each candidate then needs one whole-chain transient, whose eye decides between them and
# whose decisions are counted.
proc placement {name code} {
    global vdd ui rise t0 sourceCommon sourceSwing
    lassign [placement::sources $t0 $ui $rise $sourceCommon $sourceSwing] positive negative
    set deck "* prbs placement\n[includes]\nvdd vdd 0 $vdd\n"
    append deck [chain "" $code "pwl($positive)" "pwl($negative)" "dc 0"]
    append deck [placement::probe $ui $rise $vdd [expr {$t0 + 14 * $ui}] [file join $::dir $name.raw]]
    set raw [simulate $name $deck]
    if {[catch {placement::measure $raw $t0 $ui $vdd} result]} {
        error "prbs: $result in $name"
    }
    expr {[dict get $result latency] - [dict get $result slicerDelay]}
}

# EYE ONLY
# Both candidates with the clock at mid-bit, the better eye printed
if {$eyeOnly} {
    set best {}
    foreach code $candidates {
        if {[catch {transient code$code $code [expr {$t0 + $ui / 2}]} result]} {
            puts stderr $result
            exit 1
        }
        set height [dict get $result eye height]
        if {$best eq "" || $height > $bestHeight} {
            set best $code
            set bestHeight $height
        }
    }
    puts "eye_mv = [millivolts $bestHeight]"
    puts "best_code = $best"
    puts "cpu_s = [ngspice::cpu]"
    exit 0
}

# CANDIDATES
# Each candidate runs once with its clock placed, and the one with the larger eye is counted.
set best {}
foreach code $candidates {
    if {[catch {
        set offset [placement pulse$code $code]
        set first [expr {$t0 + $offset - $rise / 2}]
        while {$first < $rise} {
            set first [expr {$first + $ui}]
        }
        transient code$code $code $first
    } result]} {
        puts stderr $result
        exit 1
    }
    dict set result offset $offset
    set height [dict get $result eye height]
    puts "eye_mv_code$code = [millivolts $height]"
    if {$best eq "" || $height > $bestHeight} {
        set best $code
        set bestHeight $height
        set counted $result
    }
}

# ERROR COUNT
set offset [dict get $counted offset]
set raw [dict get $counted raw]
set time [dict get $counted time]
set dout [rawfile::vector $raw v(dout)]
set expected {}
set decided {}
foreach edge [dict get $counted edges] {
    set index [expr {round(($edge - $t0 - $offset) / $ui)}]
    if {$index < $preconditionBits || $index >= $preconditionBits + $countedBits} continue
    # the decision is held for the next UI, so it is read just before the next edge
    set level [eye::interp $time $dout [expr {$edge + $ui - 20e-12}]]
    if {$level > 0.8 * $vdd} {
        lappend decided 1
    } elseif {$level < 0.2 * $vdd} {
        lappend decided 0
    } else {
        lappend decided x
    }
    lappend expected [lindex $bits $index]
}
if {[llength $expected] != $countedBits} {
    puts stderr "prbs: [llength $expected] decisions fall in the counted bits, expected $countedBits"
    exit 1
}

# an output between the logic levels counts as a wrong decision
set undecided [llength [lsearch -all $decided x]]
set decided [lmap bit $decided want $expected {expr {$bit eq "x" ? 1 - $want : $bit}}]
set errors [prbs::count_errors $expected $decided]

set supply [rawfile::vector $raw i(supply)]
set slicer [rawfile::vector $raw slicerdiff]
set monitor [rawfile::vector $raw monitordiff]
set power [expr {$vdd * [eye::mean $time $supply $countFrom $countTo]}]
set monitorEye [eye::measure $time $monitor $bits $ui $t0 -from $countFrom -to [lindex $time end] -maxlag 4]
set meanSlicer [eye::mean $time $slicer $countFrom $countTo]

puts "errors = $errors"
puts "undecided = $undecided"
puts "eye_mv = [millivolts [dict get $counted eye height]]"
puts "power_mw = [format %.3f [expr {1000 * $power}]]"
puts "channel_loss_db = [format %.2f $channelLoss]"
puts "monitor_eye_mv = [millivolts [dict get $monitorEye height]]"
puts "slicer_mean_mv = [millivolts $meanSlicer]"
puts "slicer_delay_ps = [format %.1f [expr {1e12 * [dict get $counted slicerDelay]}]]"
puts "best_code = $best"
puts "ranked_first = [lindex $candidates 0]"
puts "ranked_second = [lindex $candidates 1]"
puts "cpu_s = [ngspice::cpu]"
