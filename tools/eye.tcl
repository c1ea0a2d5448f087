namespace eval eye {
    namespace export interp mean measure
}

proc eye::Check {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "eye: need two or more points and as many values as times,\
            got [llength $times] times and [llength $values] values"
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        error "eye: times must increase"
    }
}

proc eye::Inside {times t} {
    if {![string is double -strict $t] || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "eye: time '$t' is outside \[[lindex $times 0], [lindex $times end]\]"
    }
}

# Linear interpolation on the segment at index, which holds t
proc eye::Segment {times values index t} {
    set ta [lindex $times $index]
    set va [lindex $values $index]
    if {$t == $ta} {
        return $va
    }
    set tb [lindex $times $index+1]
    set vb [lindex $values $index+1]
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

proc eye::interp {times values t} {
    Check $times $values
    Inside $times $t
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    Segment $times $values $low $t
}

proc eye::mean {times values from to} {
    Check $times $values
    Inside $times $from
    Inside $times $to
    if {$to <= $from} {
        error "eye: mean needs from < to, got $from and $to"
    }
    set area 0.0
    set tp $from
    set vp [interp $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    set v [interp $times $values $to]
    expr {($area + 0.5 * ($v + $vp) * ($to - $tp)) / ($to - $from)}
}

proc eye::measure {times values bits ui t0 args} {
    Check $times $values
    set options [dict create -from [lindex $times 0] -to [lindex $times end] -steps 64 -maxlag 4]
    foreach {option value} $args {
        if {![dict exists $options $option] || ![string is double -strict $value]} {
            error "eye: bad option '$option $value', expected -from, -to, -steps or -maxlag"
        }
        dict set options $option $value
    }
    dict with options {}
    Inside $times ${-from}
    Inside $times ${-to}
    foreach name {ui t0} {
        if {![string is double -strict [set $name]]} {
            error "eye: $name '[set $name]' is not a number"
        }
    }
    if {$ui <= 0 || ${-steps} < 1 || ${-maxlag} < 0
            || ![string is integer ${-steps}] || ![string is integer ${-maxlag}]} {
        error "eye: need ui > 0, an integer -steps >= 1 and an integer -maxlag >= 0"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "eye: bits must be 0 or 1, found '$bit'"
        }
    }

    # SAMPLE GRID
    set step [expr {double($ui) / ${-steps}}]
    set last [expr {[llength $times] - 2}]
    set index 0
    for {set m 0} {$m < [llength $bits] + ${-maxlag}} {incr m} {
        for {set k 0} {$k < ${-steps}} {incr k} {
            set t [expr {$t0 + $m * $ui + $k * $step}]
            if {$t < ${-from} || $t > ${-to}} {
                continue
            }
            while {$index < $last && [lindex $times $index+1] <= $t} {
                incr index
            }
            set sample($m,$k) [Segment $times $values $index $t]
        }
    }

    # HEIGHT PER LAG AND PHASE
    set heights {}
    for {set lag 0} {$lag <= ${-maxlag}} {incr lag} {
        for {set k 0} {$k < ${-steps}} {incr k} {
            set ones {}
            set zeros {}
            set m $lag
            foreach bit $bits {
                if {[info exists sample($m,$k)]} {
                    if {$bit} {
                        lappend ones $sample($m,$k)
                    } else {
                        lappend zeros $sample($m,$k)
                    }
                }
                incr m
            }
            if {[llength $ones] < 8 || [llength $zeros] < 8} {
                error "eye: only [llength $ones] ones and [llength $zeros] zeros\
                    sampled at lag $lag phase [expr {$k * $step}]"
            }
            lappend heights [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]
        }
    }

    # WIDEST FLAT TOP
    set best [tcl::mathfunc::max {*}$heights]
    set floor [expr {$best - 0.005 * abs($best)}]
    set width 0
    set run 0
    set index 0
    foreach height $heights {
        if {$height >= $floor} {
            incr run
            if {$run > $width} {
                set width $run
                set center [expr {$index - $run / 2}]
            }
        } else {
            set run 0
        }
        incr index
    }
    set lag [expr {$center / ${-steps}}]
    set phase [expr {($center % ${-steps}) * $step}]
    dict create height [lindex $heights $center] phase $phase lag $lag \
        delay [expr {$lag * $ui + $phase}] mean [mean $times $values ${-from} ${-to}]
}
