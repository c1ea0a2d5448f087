#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {rawfile ngspice eye prbs delay chain placement} {
    source [file join $root tools $library.tcl]
}

proc fail {message} {
    puts stderr "frontend: $message"
    exit 1
}

if {[catch {ngspice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}} message]} {
    puts stderr "frontend: $message"
    exit 2
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)

# PATTERN AND SEGMENTS
# Bits 0 to 39 precondition the coupling at level 63, bits 40 to 63 run at level 0, and from
# bit 64 the level is the one found from the run's own one-level at the end of the first segment.
# The capture cell passes a new level on at the next clk8 fall, so each window starts 12 bits
# after its level change.
set ui 800e-12
set rise [expr {50e-12 / 0.6}]           ;# 50 ps from 20 to 80 %
set t0 2e-9
set sourceSwing 0.3
set sourceCommon [expr {$vdd / 2}]
set levelStart 40
set countStart 64
set totalBits 148
set windows {
    high    {16 40}
    low     {52 64}
    counted {76 140}
}
set oneLevelBits {8 40}
set bits [prbs::prbs7 $totalBits]
set cases {
    low  {loss 1.0 code 0}
    high {loss 0.54 code 7}
}
set slicerInput 0.15                     ;# alternating input of the delay check, V each way

proc simulate {name deck} {
    if {[catch {ngspice::run $::dir $name $deck} log]} {
        fail $log
    }
    set raw [file join $::dir $name.raw]
    if {![file exists $raw]} {
        fail "$name wrote no raw file, see $log"
    }
    list $log [rawfile::read $raw]
}

proc header {title} {
    global root env vdd
    return "* $title\n[chain::includes $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]\nvdd vdd 0 $vdd\n"
}

proc vector {raw name} {
    if {[catch {rawfile::vector $raw $name} values]} {
        fail $values
    }
    return $values
}

# PLACEMENT
# A single 300 mV pulse through the chain gives the cursor's latency. A slicer beside the chain,
# fed with an alternating 150 mV at the post-amplifier's common mode through 580 ohm, gives the
# clk-to-decision delay. The clk pin edge then goes to the cursor less that delay.
proc placement {name loss code} {
    global vdd ui rise t0 sourceCommon sourceSwing slicerInput
    lassign [placement::sources $t0 $ui $rise $sourceCommon $sourceSwing] positive negative
    set deck [header "cursor latency and slicer delay"]
    append deck [chain::receiver "" $code "pwl($positive)" "pwl($negative)" "dc 0" $vdd -loss $loss]
    append deck [placement::probe $ui $rise $vdd [expr {$t0 + 14 * $ui}] $name.raw $slicerInput]
    lassign [simulate $name $deck] log raw
    if {[catch {placement::measure $raw $t0 $ui $vdd} result]} {
        fail "$name: $result"
    }
    return $result
}

# LEVEL PINS
proc levelAlters {level} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "alter vlevel[expr {$bit + 1}] dc=[expr {($level >> $bit) & 1 ? $vdd : 0}]"
    }
    join $lines \n
}

# The level vector's bits in the control script, level1 first
proc levelBits {} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "let value = (floor(level / $weight) - 2 * floor(level / [expr {2 * $weight}])) * $vdd"
        lappend lines "alter vlevel[expr {$bit + 1}] dc=\$&value"
    }
    join $lines \n
}

# COUNTED RUN
# One transient. At the first stop the control script takes the mean slicer input of the
# sampled ones and the DAC's step at level 63, and sets level 0. At the second stop it sets
# the level nearest the one-level.
proc counted {name loss code place} {
    global vdd ui rise t0 sourceCommon sourceSwing bits totalBits levelStart countStart oneLevelBits
    set latency [dict get $place latency]
    set slicerDelay [dict get $place slicerDelay]
    set sampleZero [expr {$t0 + $latency}]
    set first [expr {$sampleZero - $slicerDelay - $rise / 2}]
    while {$first < $rise} {
        set first [expr {$first + $ui}]
    }
    set stop [expr {$t0 + $totalBits * $ui}]
    set stopLevel [expr {$sampleZero - $slicerDelay + ($levelStart - 0.5) * $ui}]
    set stopCount [expr {$sampleZero - $slicerDelay + ($countStart - 0.5) * $ui}]
    lassign $oneLevelBits from to
    set firstSample [expr {$sampleZero + $from * $ui}]

    lassign [prbs::sources $bits $ui $rise $t0 $sourceCommon $sourceSwing] positive negative
    set clock "pulse(0 $vdd $first $rise $rise [expr {$ui / 2 - $rise}] $ui)"
    set deck [header "adaptation front end, PRBS7"]
    append deck [chain::receiver "" $code "pwl($positive)" "pwl($negative)" $clock $vdd -loss $loss -level 63]
    append deck "
.options klu
.control
set num_threads=1
set filetype=binary
save v(xdut.eqinp) v(xdut.eqinn) v(xdut.pap) v(xdut.pan) v(xdut.refp) v(xdut.refn)
save v(clk) v(dout) v(xdut.eout) v(dk) v(dkm1) v(ek) v(clk8) i(vdd)
stop when time = $stopLevel
stop when time = $stopCount
tran 2p $stop 0 10p

* ONE-LEVEL AND DAC STEP
let slicerdiff = v(xdut.pap) - v(xdut.pan)
let refdiff = v(xdut.refp) - v(xdut.refn)
let dacstep = refdiff\[length(refdiff) - 1\] / 63
let onesum = 0
let ones = 0
let failed = 0
let k = 0
while k < [expr {$to - $from}]
  let ts = $firstSample + k * $ui
  let sample = -1000
  meas tran sample find slicerdiff at=\$&ts
  if sample < -100
    let failed = failed + 1
  end
  if sample > 0
    let ones = ones + 1
    let onesum = onesum + sample
  end
  let k = k + 1
end
let level = 32
if ones > 0 & dacstep > 0
  let level = floor(onesum / ones / dacstep + 0.5)
else
  let failed = failed + 1
end
let level = max(1, min(62, level))
echo \"frontend one_level = \$&onesum \$&ones\"
echo \"frontend dac_step = \$&dacstep\"
echo \"frontend level = \$&level\"
echo \"frontend failed = \$&failed\"
[levelAlters 0]
resume

* COUNTED LEVEL
[levelBits]
resume

let eqdiff = v(xdut.eqinp) - v(xdut.eqinn)
let slicerdiff = v(xdut.pap) - v(xdut.pan)
let supply = -i(vdd)
write $name.raw eqdiff slicerdiff supply v(clk) v(dout) v(xdut.eout) v(dk) v(dkm1) v(ek) v(clk8)
.endc
.end
"
    lassign [simulate $name $deck] log raw
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach key {one_level dac_step level failed} {
        if {![regexp -line "^frontend $key = (.*)$" $text -> value]} {
            fail "$name: the control script printed no $key, see $log"
        }
        set found($key) [string trim $value]
    }
    if {$found(failed) != 0} {
        fail "$name: $found(failed) measurements failed in the control script, see $log"
    }
    lassign $found(one_level) sum ones
    dict create raw $raw first $first sampleZero $sampleZero slicerDelay $slicerDelay \
        oneLevel [expr {$sum / $ones}] dacStep $found(dac_step) level [expr {int($found(level))}]
}

# DECISIONS
proc logic {value} {
    global vdd
    if {$value > 0.8 * $vdd} {
        return 1
    } elseif {$value < 0.2 * $vdd} {
        return 0
    }
    return x
}

proc known {decisions bit} {
    expr {[dict exists $decisions $bit] ? [dict get $decisions $bit] : "x"}
}

proc analyse {name run} {
    global vdd ui t0 bits windows
    set raw [dict get $run raw]
    set time [vector $raw time]
    set eq [vector $raw eqdiff]
    if {[catch {prbs::check_start [lindex $eq 0] 1e-3} message]} {
        fail "$name: $message at the equalizer input"
    }
    set clk [vector $raw v(clk)]
    set dout [vector $raw v(dout)]
    set eout [vector $raw v(xdut.eout)]
    set zero [expr {[dict get $run sampleZero] - [dict get $run slicerDelay]}]

    # full-rate decisions, each read just before the next clk edge
    set edges {}
    set after [expr {$t0 + $ui}]
    set end [expr {[lindex $time end] - $ui}]
    while {![catch {delay::crossing $time $clk [expr {$vdd / 2}] -rising -after $after} edge]
            && $edge < $end} {
        set bit [expr {round(($edge - $zero) / $ui)}]
        set read [expr {$edge + $ui - 20e-12}]
        dict set decision $bit [logic [eye::interp $time $dout $read]]
        dict set error $bit [logic [eye::interp $time $eout $read]]
        lappend edges $edge $bit
        set after [expr {$edge + $ui / 2}]
    }
    if {[llength $edges] < 2 * 130} {
        fail "$name: only [expr {[llength $edges] / 2}] clk edges"
    }

    # votes as the logic counts them, only where d(k) is one
    set result [dict create undecided 0 wrong 0]
    foreach {window range} $windows {
        lassign $range from to
        set code 0
        set level 0
        for {set bit $from} {$bit < $to} {incr bit} {
            foreach key [list $bit [expr {$bit - 1}]] {
                if {![dict exists $decision $key]} {
                    fail "$name: no decision for bit $key"
                }
            }
            set d [dict get $decision $bit]
            set p [dict get $decision [expr {$bit - 1}]]
            set e [dict get $error $bit]
            if {"x" in [list $d $p $e]} {
                dict incr result undecided
                continue
            }
            if {$window eq "counted" && $d != [lindex $bits $bit]} {
                dict incr result wrong
            }
            if {!$d} continue
            incr level [expr {$e ? 1 : -1}]
            incr code [expr {$e == $p ? 1 : -1}]
        }
        dict set result ${window}_level $level
        dict set result ${window}_code $code
    }

    # CAPTURE
    # The divider moves on clk fall m, half a UI after clk edge m, and clk8 falls 300 to 600 ps
    # later. The triple launched then must hold d(m-1), d(m-2) and e(m-1) at the next clk8 rise.
    set clk8 [vector $raw v(clk8)]
    set outputs [list [vector $raw v(dk)] [vector $raw v(dkm1)] [vector $raw v(ek)]]
    set triples 0
    set mismatches 0
    set after [expr {$t0 + 16 * $ui}]
    while {![catch {delay::crossing $time $clk8 [expr {$vdd / 2}] -falling -after $after} fall]
            && ![catch {delay::crossing $time $clk8 [expr {$vdd / 2}] -rising -after $fall} rise]
            && $rise < $end} {
        set m ""
        foreach {edge bit} $edges {
            if {$edge + $ui / 2 < $fall - 150e-12} {
                set m $bit
            }
        }
        set want [list [known $decision [expr {$m - 1}]] [known $decision [expr {$m - 2}]] \
            [known $error [expr {$m - 1}]]]
        set got [lmap values $outputs {logic [eye::interp $time $values $rise]}]
        incr triples
        if {"x" in $want || $got ne $want} {
            incr mismatches
        }
        set after $rise
    }
    if {$triples < 14} {
        fail "$name: only $triples clk8 periods found"
    }
    dict set result triples $triples
    dict set result mismatches $mismatches

    set supply [vector $raw i(supply)]
    lassign [dict get $windows counted] from to
    dict set result power [expr {$vdd * [eye::mean $time $supply [expr {$zero + $from * $ui}] [expr {$zero + $to * $ui}]]}]
    return $result
}

# CASES
foreach {name settings} $cases {
    dict with settings {}
    set place [placement ${name}_pulse $loss $code]
    set run [counted $name $loss $code $place]
    set figures($name) [analyse $name $run]
    set placed($name) $place
    set counted($name) $run
}

set captureErrors 0
foreach name {low high} {
    incr captureErrors [dict get $figures($name) mismatches]
    incr captureErrors [dict get $figures($name) undecided]
}
puts "capture_errors = $captureErrors"
puts "capture_triples = [expr {[dict get $figures(low) triples] + [dict get $figures(high) triples]}]"
puts "code_votes_low = [dict get $figures(low) counted_code]"
puts "code_votes_high = [dict get $figures(high) counted_code]"
puts "level_votes_up = [tcl::mathfunc::min [dict get $figures(low) low_level] [dict get $figures(high) low_level]]"
puts "level_votes_down = [tcl::mathfunc::max [dict get $figures(low) high_level] [dict get $figures(high) high_level]]"
foreach name {low high} {
    puts "${name}_counted_level_votes = [dict get $figures($name) counted_level]"
    puts "${name}_one_level_mv = [format %.1f [expr {1000 * [dict get $counted($name) oneLevel]}]]"
    puts "${name}_dac_step_mv = [format %.2f [expr {1000 * [dict get $counted($name) dacStep]}]]"
    puts "${name}_level = [dict get $counted($name) level]"
    puts "${name}_decision_errors = [dict get $figures($name) wrong]"
    puts "${name}_latency_ps = [format %.1f [expr {1e12 * [dict get $placed($name) latency]}]]"
    puts "${name}_slicer_delay_ps = [format %.1f [expr {1e12 * [dict get $placed($name) slicerDelay]}]]"
    puts "${name}_power_mw = [format %.3f [expr {1000 * [dict get $figures($name) power]}]]"
}
puts "cpu_s = [ngspice::cpu]"
