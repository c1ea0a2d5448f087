if {[namespace which -command ::rawfile::read] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
}

namespace eval fit {
    namespace export load response magnitude_db code limit boost_db worst best drift_db \
        write_table read_table
    variable keys {a0 fz f0 q fp}
    variable terminals {vlim cin vcm rout}
    variable from 10e6
    variable to 3e9
    variable phase_weight 0.5            ;# radians count half as much as nepers
    variable iterations 80               ;# per start point
    variable starts {
        {100e6 1.0e9 0.7 3e9} {100e6 2.5e9 0.7 10e9}
        {300e6 1.0e9 0.7 10e9} {300e6 2.5e9 0.7 3e9}
        {100e6 1.5e9 0.4 5e9} {300e6 1.5e9 1.0 5e9}
    }
    variable bounds {
        a0 {1e-6 1e6} fz {1e6 1e11} f0 {1e7 1e11} q {0.05 10} fp {1e7 1e11}
    }
}

# RAW FILES

proc fit::load {path names} {
    if {![file exists $path]} {
        error "fit: raw file '$path' is missing"
    }
    if {[catch {rawfile::read $path} raw]} {
        error "fit: raw file '$path' can't be read: $raw"
    }
    set result [dict create]
    foreach name $names {
        if {[catch {rawfile::vector $raw $name} values]} {
            error "fit: raw file '$path' has no vector $name"
        }
        dict set result $name $values
    }
    dict set result flags [dict get $raw flags]
    return $result
}

# Real parts of a vector, which for a complex AC sweep is the frequency
proc fit::real {values} {
    lmap value $values {lindex $value 0}
}

# MODEL RESPONSE
# H(s) = a0 (1 + s/wz) / ((1 + s/(q w0) + s^2/w0^2) (1 + s/wp)), frequencies in Hz

proc fit::response {params f} {
    dict with params {}
    set x [expr {double($f) / $f0}]
    set dr [expr {1.0 - $x * $x}]
    set di [expr {$x / $q}]
    set zi [expr {$f / $fz}]
    set pole [expr {$f / $fp}]
    # (1 + j zi) / ((dr + j di) (1 + j pi))
    set br [expr {$dr - $di * $pole}]
    set bi [expr {$di + $dr * $pole}]
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {$a0 * ($br + $zi * $bi) / $norm}] [expr {$a0 * ($zi * $br - $bi) / $norm}]
}

proc fit::magnitude_db {params f} {
    lassign [response $params $f] re im
    expr {20.0 * log10(hypot($re, $im))}
}

proc fit::boost_db {params} {
    expr {[magnitude_db $params 625e6] - [magnitude_db $params 1e6]}
}

# Log magnitude and phase of the model, analytic, for the residuals
proc fit::LogResponse {a0 fz f0 q fp f} {
    set x [expr {double($f) / $f0}]
    set dr [expr {1.0 - $x * $x}]
    set di [expr {$x / $q}]
    set zi [expr {$f / $fz}]
    set pole [expr {$f / $fp}]
    list [expr {log($a0) + 0.5 * log(1.0 + $zi * $zi) - 0.5 * log($dr * $dr + $di * $di)
                - 0.5 * log(1.0 + $pole * $pole)}] \
        [expr {atan($zi) - atan2($di, $dr) - atan($pole)}]
}

# LEAST SQUARES

proc fit::Residuals {vector targets} {
    variable phase_weight
    lassign [lmap value $vector {expr {exp($value)}}] a0 fz f0 q fp
    set result {}
    foreach {f magnitude phase} $targets {
        lassign [LogResponse $a0 $fz $f0 $q $fp $f] m p
        set error [expr {$p - $phase}]
        set error [expr {$error - 2.0 * acos(-1) * round($error / (2.0 * acos(-1)))}]
        lappend result [expr {$m - $magnitude}] [expr {$phase_weight * $error}]
    }
    return $result
}

proc fit::Cost {residuals} {
    set sum 0.0
    foreach r $residuals {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

proc fit::Clamp {vector} {
    variable keys
    variable bounds
    lmap value $vector key $keys {
        lassign [dict get $bounds $key] low high
        expr {min(max($value, log($low)), log($high))}
    }
}

# Gaussian elimination with partial pivoting on a small dense system
proc fit::Solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "fit: singular normal equations"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

# Levenberg-Marquardt in log parameters, a fixed number of iterations from one start
proc fit::Descend {vector targets} {
    variable iterations
    set vector [Clamp $vector]
    set residuals [Residuals $vector $targets]
    set cost [Cost $residuals]
    set lambda 1e-3
    set n [llength $vector]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # JACOBIAN
        set columns {}
        for {set j 0} {$j < $n} {incr j} {
            set moved [lreplace $vector $j $j [expr {[lindex $vector $j] + 1e-6}]]
            lappend columns [lmap a [Residuals $moved $targets] b $residuals {expr {($a - $b) / 1e-6}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # DAMPED STEP
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $n} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal * (1.0 + $lambda) + 1e-12}]
            }
            set step [Solve $damped $gradient]
            set trial [Clamp [lmap v $vector d $step {expr {$v + $d}}]]
            set trialResiduals [Residuals $trial $targets]
            set trialCost [Cost $trialResiduals]
            if {$trialCost < $cost} {
                set improved [expr {$cost - $trialCost > 1e-14 * $cost}]
                set vector $trial
                set residuals $trialResiduals
                set cost $trialCost
                set lambda [expr {max($lambda / 10.0, 1e-9)}]
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved} {
            break
        }
    }
    list $vector $cost
}

# With q below 0.5 the three poles are all real and interchangeable, so the single pole is
# made the highest of them. Without this rule q and fp would swap roles between fits.
proc fit::Canonical {params} {
    dict with params {}
    if {$q >= 0.5} {
        return $params
    }
    set root [expr {sqrt(0.25 / ($q * $q) - 1.0)}]
    set low [expr {$f0 * (0.5 / $q - $root)}]
    set high [expr {$f0 * (0.5 / $q + $root)}]
    if {$fp >= $high} {
        return $params
    }
    set f0 [expr {sqrt($low * $fp)}]
    set q [expr {$f0 / ($low + $fp)}]
    dict create a0 $a0 fz $fz f0 $f0 q $q fp $high
}

# ONE CODE
# frequencies in Hz, values as {re im} pairs. Returns a0 fz f0 q fp and the rms error in dB.
proc fit::code {frequencies values} {
    variable from
    variable to
    variable starts
    variable keys
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "fit: need as many response values as frequencies, got [llength $values]\
            and [llength $frequencies]"
    }
    set targets {}
    set lowest ""
    foreach f $frequencies value $values {
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "fit: response value '$value' at $f Hz is not a complex pair"
        }
        lassign $value re im
        if {$lowest eq ""} {
            set lowest [list $f $re $im]
        }
        if {$f < $from || $f > $to} {
            continue
        }
        if {hypot($re, $im) == 0.0} {
            error "fit: response is zero at $f Hz"
        }
        lappend targets $f [expr {log(hypot($re, $im))}] [expr {atan2($im, $re)}]
    }
    if {[llength $targets] < 3 * 8} {
        error "fit: only [expr {[llength $targets] / 3}] points between $from and $to Hz"
    }
    lassign $lowest f re im
    if {$re <= 0.0} {
        error [format "fit: swapped sign, the response at %.4g Hz has a negative real part (%.4g)" $f $re]
    }

    set a0 [expr {exp([lindex $targets 1])}]
    set best ""
    foreach start $starts {
        set vector [lmap value [concat $a0 $start] {expr {log($value)}}]
        lassign [Descend $vector $targets] vector cost
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $vector $cost]
        }
    }
    lassign $best vector cost
    set params [dict create]
    foreach key $keys value $vector {
        dict set params $key [expr {exp($value)}]
    }
    set params [Canonical $params]
    set points [expr {[llength $targets] / 3}]
    set sum 0.0
    foreach {f magnitude phase} $targets {
        set error [expr {[magnitude_db $params $f] - 20.0 * $magnitude / log(10.0)}]
        set sum [expr {$sum + $error * $error}]
    }
    dict set params rms_db [expr {sqrt($sum / $points)}]
    return $params
}

# OUTPUT LIMIT
# vout = vlim tanh(gain vin / vlim) against a differential DC sweep, by a log scan and a
# golden-section refinement of fixed lengths.
proc fit::limit {inputs outputs gain} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 5} {
        error "fit: the DC sweep needs five or more points and as many outputs as inputs"
    }
    set slope [SlopeAtZero $inputs $outputs]
    if {$slope <= 0.0} {
        error [format "fit: swapped sign, the DC transfer has a slope of %.4g at zero" $slope]
    }
    set cost [list apply {{inputs outputs gain vlim} {
        set sum 0.0
        foreach x $inputs y $outputs {
            set e [expr {$y - $vlim * tanh($gain * $x / $vlim)}]
            set sum [expr {$sum + $e * $e}]
        }
        return $sum
    }} $inputs $outputs $gain]

    set low [expr {log(0.01)}]
    set high [expr {log(10.0)}]
    set steps 200
    set bestIndex 0
    set bestCost ""
    for {set i 0} {$i <= $steps} {incr i} {
        set value [expr {exp($low + ($high - $low) * $i / $steps)}]
        set c [{*}$cost $value]
        if {$bestCost eq "" || $c < $bestCost} {
            set bestCost $c
            set bestIndex $i
        }
    }
    set a [expr {$low + ($high - $low) * max($bestIndex - 1, 0) / $steps}]
    set b [expr {$low + ($high - $low) * min($bestIndex + 1, $steps) / $steps}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[{*}$cost [expr {exp($c)}]] < [{*}$cost [expr {exp($d)}]]} {
            set b $d
        } else {
            set a $c
        }
    }
    expr {exp(($a + $b) / 2.0)}
}

# Slope through the two sweep points on either side of zero input
proc fit::SlopeAtZero {inputs outputs} {
    set below ""
    set above ""
    foreach x $inputs y $outputs {
        if {$x <= 0.0 && ($below eq "" || $x > [lindex $below 0])} {
            set below [list $x $y]
        }
        if {$x > 0.0 && ($above eq "" || $x < [lindex $above 0])} {
            set above [list $x $y]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "fit: the DC sweep does not span zero input"
    }
    expr {([lindex $above 1] - [lindex $below 1]) / ([lindex $above 0] - [lindex $below 0])}
}

# WORSTS
# Index of the largest key, keys being the values or their magnitudes. A tie goes to the first.
proc fit::Largest {values what key} {
    if {[llength $values] == 0} {
        error "fit: no values to pick a $what from"
    }
    set index 0
    set best 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fit: '$value' is not a number"
        }
        if {[$key $value] > [$key [lindex $values $best]]} {
            set best $index
        }
        incr index
    }
    return $best
}

proc fit::Magnitude {value} {
    expr {abs($value)}
}

proc fit::Value {value} {
    return $value
}

# The entry of largest magnitude, as {index magnitude}
proc fit::worst {values} {
    set best [Largest $values worst Magnitude]
    list $best [expr {abs([lindex $values $best])}]
}

# The entry of largest value, as {index value}, for the best eye over the codes
proc fit::best {values} {
    set best [Largest $values best Value]
    list $best [lindex $values $best]
}

# Largest response difference in dB between two tables, over the codes at each frequency,
# as {value code frequency}
proc fit::drift_db {old new {frequencies {10e6 625e6}}} {
    set differences {}
    set where {}
    for {set k 0} {$k <= 7} {incr k} {
        foreach f $frequencies {
            lappend differences [expr {[magnitude_db [dict get $new codes $k] $f]
                - [magnitude_db [dict get $old codes $k] $f]}]
            lappend where [list $k $f]
        }
    }
    lassign [worst $differences] index value
    concat $value [lindex $where $index]
}

# PARAMETER TABLES
# A table is a dict: codes {0 {a0 .. fz .. f0 .. q .. fp ..} .. 7 {..}}, vlim, cin, vcm and rout.

proc fit::write_table {path table comments} {
    variable keys
    variable terminals
    set lines {}
    foreach comment $comments {
        lappend lines "* $comment"
    }
    lappend lines ".model eq_core_fit eq_core_model ("
    for {set k 0} {$k <= 7} {incr k} {
        set fields {}
        foreach key $keys {
            lappend fields [format "%s_%d=%.6g" $key $k [dict get $table codes $k $key]]
        }
        lappend lines "+ [join $fields]"
    }
    set fields [lmap key $terminals {format "%s=%.6g" $key [dict get $table $key]}]
    lappend lines "+ [join $fields] )"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc fit::read_table {path} {
    variable keys
    variable terminals
    if {![file exists $path]} {
        error "fit: parameter table '$path' is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set card ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            append card " [string range $line 1 end]"
        } elseif {[regexp -nocase {^\.model\s+eq_core_fit\s+eq_core_model\s*\(?(.*)$} $line -> rest]} {
            if {$card ne ""} {
                error "fit: parameter table '$path' has two .model cards"
            }
            set card " ($rest"
        } else {
            error "fit: parameter table '$path' has an unexpected line '$line'"
        }
    }
    set card [string trim $card]
    if {![regexp {^\((.*)\)$} $card -> body]} {
        error "fit: parameter table '$path' holds no .model eq_core_fit card in parentheses"
    }
    set values [dict create]
    foreach field [regexp -all -inline {\S+} $body] {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} [string tolower $field] -> name value]
                || ![string is double -strict $value]} {
            error "fit: parameter table '$path' has a garbled field '$field'"
        }
        dict set values $name $value
    }
    set table [dict create codes [dict create]]
    for {set k 0} {$k <= 7} {incr k} {
        foreach key $keys {
            if {![dict exists $values ${key}_$k]} {
                error "fit: parameter table '$path' has no ${key}_$k"
            }
            dict set table codes $k $key [dict get $values ${key}_$k]
        }
    }
    foreach key $terminals {
        if {![dict exists $values $key]} {
            error "fit: parameter table '$path' has no $key"
        }
        dict set table $key [dict get $values $key]
    }
    return $table
}
