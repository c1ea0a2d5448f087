package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools rawfile.tcl]
source [file join $root tools fit.tcl]

# SCRATCH FOLDER
# The raw files are written here by the tests themselves, in ngspice's ASCII format.
set cases [file join $root build tests fit]
file delete -force $cases
file mkdir $cases

# 40 points a decade from 100 kHz to 10 GHz, as the model bench sweeps
proc grid {} {
    set result {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend result [expr {1e5 * 10 ** ($i / 40.0)}]
    }
    return $result
}

proc writeRaw {name frequencies responses} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts $channel "Title: * fit test\nDate: none\nPlotname: AC Analysis\nFlags: complex"
    puts $channel "No. Variables: 3\nNo. Points: [llength $frequencies]\nVariables:"
    puts $channel "\t0\tfrequency\tfrequency grid=3\n\t1\tvo0\tvoltage\n\t2\tvi0\tvoltage\nValues:"
    set index 0
    foreach f $frequencies value $responses {
        puts $channel [format " %d\t%.17g,0\n\t%.17g,%.17g\n\t1,0" $index $f {*}$value]
        incr index
    }
    close $channel
    return $path
}

proc fitRaw {path} {
    set raw [fit::load $path {frequency vo0 vi0}]
    fit::code [fit::real [dict get $raw frequency]] [dict get $raw vo0]
}

proc modelRaw {name params} {
    set frequencies [grid]
    writeRaw $name $frequencies [lmap f $frequencies {fit::response $params $f}]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc relative {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

proc complexProduct {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complexInverse {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    list [expr {$re / $norm}] [expr {-$im / $norm}]
}

# A0 (1 + s/wz) / ((1 + s/wa) (1 + s/wb)), which the model reaches only with a pole at its bound
proc twoPole {a0 fz fa fb f} {
    set value [complexProduct [list $a0 0.0] [list 1.0 [expr {$f / $fz}]]]
    set value [complexProduct $value [complexInverse [list 1.0 [expr {$f / $fa}]]]]
    complexProduct $value [complexInverse [list 1.0 [expr {$f / $fb}]]]
}

proc dbOf {value} {
    expr {20.0 * log10(hypot([lindex $value 0], [lindex $value 1]))}
}

# MODEL RESPONSE
test fit-response-peak {at f0 with the zero and pole far away the gain is a0 q} -body {
    set params {a0 2.0 fz 1e14 f0 1e9 q 0.87 fp 1e14}
    lassign [fit::response $params 1e9] re im
    list [near [expr {hypot($re, $im)}] 1.74 1e-3] [near $re 0.0 1e-3] [expr {$im < 0}]
} -result {1 1 1}

test fit-response-zero {the zero lifts the gain by 3 dB at fz} -body {
    set params {a0 1.0 fz 1e8 f0 1e12 q 0.7 fp 1e13}
    near [fit::magnitude_db $params 1e8] 3.0103 1e-3
} -result 1

# RECOVERY
test fit-two-pole {a two-pole response is matched within 0.1 dB at 625 MHz} -body {
    set frequencies [grid]
    set responses [lmap f $frequencies {twoPole 3.0 150e6 600e6 2e9 $f}]
    set params [fitRaw [writeRaw two_pole.raw $frequencies $responses]]
    set truth [dbOf [twoPole 3.0 150e6 600e6 2e9 625e6]]
    list [near [fit::magnitude_db $params 625e6] $truth 0.1] [relative [dict get $params a0] 3.0 0.01]
} -result {1 1}

test fit-q-high {q of 0.87 and its f0 are recovered} -body {
    set truth {a0 0.9 fz 150e6 f0 1.5e9 q 0.87 fp 4e9}
    set params [fitRaw [modelRaw q_high.raw $truth]]
    list [near [dict get $params q] 0.87 0.01] [relative [dict get $params f0] 1.5e9 0.01] \
        [relative [dict get $params fz] 150e6 0.01] [relative [dict get $params fp] 4e9 0.02]
} -result {1 1 1 1}

test fit-q-low {q of 0.35, three real poles, keeps its single pole highest} -body {
    set truth {a0 3.0 fz 90e6 f0 500e6 q 0.35 fp 2.5e9}
    set params [fitRaw [modelRaw q_low.raw $truth]]
    list [near [dict get $params q] 0.35 0.01] [relative [dict get $params f0] 500e6 0.01] \
        [relative [dict get $params fp] 2.5e9 0.02]
} -result {1 1 1}

test fit-canonical {a fit whose single pole is the lowest is rewritten with it in the biquad} -body {
    # poles 200 MHz and 800 MHz in the biquad and 100 MHz alone: the biquad takes 100 and 200 MHz
    set params [fit::Canonical [dict create a0 1.0 fz 1e8 f0 400e6 q [expr {0.4 / 1.0}] fp 100e6]]
    list [relative [dict get $params f0] [expr {sqrt(100e6 * 200e6)}] 1e-9] \
        [relative [dict get $params fp] 800e6 1e-9] \
        [near [fit::magnitude_db $params 625e6] \
            [fit::magnitude_db {a0 1.0 fz 1e8 f0 400e6 q 0.4 fp 100e6} 625e6] 1e-9]
} -result {1 1 1}

test fit-a0-factor {a response twice as large fits twice the a0} -body {
    set truth {a0 1.5 fz 150e6 f0 1.5e9 q 0.87 fp 4e9}
    set one [fitRaw [modelRaw a0_one.raw $truth]]
    dict set truth a0 3.0
    set two [fitRaw [modelRaw a0_two.raw $truth]]
    relative [expr {[dict get $two a0] / [dict get $one a0]}] 2.0 0.001
} -result 1

# ERRORS
test fit-swapped-sign {a negative real DC response is an error} -body {
    set frequencies [grid]
    set responses [lmap f $frequencies {
        lassign [fit::response {a0 3.0 fz 90e6 f0 500e6 q 0.6 fp 2.5e9} $f] re im
        list [expr {-$re}] [expr {-$im}]
    }]
    fitRaw [writeRaw swapped.raw $frequencies $responses]
} -returnCodes error -match glob -result {fit: swapped sign*}

test fit-limit-swapped-sign {a falling DC transfer is an error} -body {
    set inputs {}
    set outputs {}
    for {set i -30} {$i <= 30} {incr i} {
        lappend inputs [expr {$i * 0.02}]
        lappend outputs [expr {-0.55 * tanh(3.0 * $i * 0.02 / 0.55)}]
    }
    fit::limit $inputs $outputs 3.0
} -returnCodes error -match glob -result {fit: swapped sign*}

test fit-garbled-raw {a raw file with a damaged value fails with the reader's message} -body {
    set path [modelRaw garbled.raw {a0 1.0 fz 1e8 f0 1e9 q 0.7 fp 3e9}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n\t1,0\n 7\t} $text "\n\tx,0\n 7\t"]
    close $channel
    fitRaw $path
} -returnCodes error -match glob -result {fit: raw file *garbled.raw' can't be read: rawfile: *non-numeric value*}

test fit-truncated-raw {a raw file cut short fails} -body {
    set path [modelRaw truncated.raw {a0 1.0 fz 1e8 f0 1e9 q 0.7 fp 3e9}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    fitRaw $path
} -returnCodes error -match glob -result {fit: raw file * can't be read: *point count mismatch*}

test fit-missing-raw {a missing raw file fails} -body {
    fitRaw [file join $cases none.raw]
} -returnCodes error -match glob -result {fit: raw file *none.raw' is missing}

test fit-missing-vector {a raw file without the wanted vector fails} -body {
    set path [modelRaw vectors.raw {a0 1.0 fz 1e8 f0 1e9 q 0.7 fp 3e9}]
    fit::load $path {frequency vo3}
} -returnCodes error -match glob -result {fit: raw file * has no vector vo3}

# OUTPUT LIMIT
test fit-limit {vlim of a tanh transfer is recovered} -body {
    set inputs {}
    set outputs {}
    for {set i -30} {$i <= 30} {incr i} {
        lappend inputs [expr {$i * 0.02}]
        lappend outputs [expr {0.55 * tanh(3.0 * $i * 0.02 / 0.55)}]
    }
    relative [fit::limit $inputs $outputs 3.0] 0.55 0.001
} -result 1

# WORSTS
test fit-worst-later {the larger magnitude wins when it comes last} -body {
    fit::worst {0.2 -0.7}
} -result {1 0.7}

test fit-worst-earlier {the larger magnitude wins when it comes first} -body {
    fit::worst {-0.7 0.2}
} -result {0 0.7}

test fit-best-later {the best eye wins when it comes last} -body {
    fit::best {0.21 0.35 0.52}
} -result {2 0.52}

test fit-best-earlier {the best eye wins when it comes first} -body {
    fit::best {0.52 0.35 0.21}
} -result {0 0.52}

test fit-best-negative {a closed eye loses to an open one} -body {
    fit::best {-0.05 0.01}
} -result {1 0.01}

proc boostErrors {model transistors} {
    lassign [fit::worst [lmap m $model t $transistors {expr {$m - $t}}]] code value
    list $code [format %.6f $value]
}

test fit-boost-error-high-code {worst boost error over codes, at the high code} -body {
    boostErrors {0.0 1.0 2.0 3.0 4.0 5.0 6.0 9.0} {0.1 1.0 2.0 3.0 4.0 5.0 6.0 9.6}
} -result {7 0.600000}

test fit-boost-error-low-code {worst boost error over codes, at the low code} -body {
    boostErrors {0.6 1.0 2.0 3.0 4.0 5.0 6.0 9.0} {0.0 1.0 2.0 3.0 4.0 5.0 6.0 9.1}
} -result {0 0.600000}

# Two tables, the second moved in a0 at two codes by the given factors
proc tables {code1 factor1 code2 factor2} {
    set old [dict create codes [dict create] vlim 0.5 cin 1e-13 vcm 1.5 rout 10]
    for {set k 0} {$k <= 7} {incr k} {
        dict set old codes $k [dict create a0 3.0 fz 90e6 f0 500e6 q 0.4 fp 2.5e9]
    }
    set new $old
    dict set new codes $code1 a0 [expr {3.0 * $factor1}]
    dict set new codes $code2 a0 [expr {3.0 * $factor2}]
    list $old $new
}

test fit-drift-high-code {drift picks the larger move, at the higher code} -body {
    lassign [tables 1 1.01 6 0.9] old new
    lassign [fit::drift_db $old $new] value code frequency
    list [near $value [expr {abs(20 * log10(0.9))}] 1e-9] $code
} -result {1 6}

test fit-drift-low-code {drift picks the larger move, at the lower code} -body {
    lassign [tables 1 0.9 6 1.01] old new
    lassign [fit::drift_db $old $new] value code frequency
    list [near $value [expr {abs(20 * log10(0.9))}] 1e-9] $code
} -result {1 1}

test fit-drift-frequency {drift sees a move of the zero at 625 MHz and not at 10 MHz} -body {
    lassign [tables 0 1.0 0 1.0] old new
    dict set new codes 4 fz 180e6
    lassign [fit::drift_db $old $new] value code frequency
    list [expr {$value > 1.0}] $code $frequency
} -result {1 4 625e6}

# PARAMETER TABLES
test fit-table-round-trip {a written table reads back to six digits} -body {
    lassign [tables 2 1.1 5 0.8] old new
    set path [file join $cases table.spice]
    fit::write_table $path $new {{Generated by a test.}}
    set back [fit::read_table $path]
    set worst 0.0
    for {set k 0} {$k <= 7} {incr k} {
        foreach key {a0 fz f0 q fp} {
            set a [dict get $new codes $k $key]
            set worst [expr {max($worst, abs([dict get $back codes $k $key] - $a) / $a)}]
        }
    }
    list [expr {$worst < 1e-5}] [near [dict get $back vlim] 0.5 1e-9] [near [dict get $back rout] 10.0 1e-9]
} -result {1 1 1}

test fit-table-missing-field {a table without one code's q fails} -body {
    lassign [tables 2 1.1 5 0.8] old new
    set path [file join $cases short.spice]
    fit::write_table $path $new {}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub { q_3=\S+} $text ""]
    close $channel
    fit::read_table $path
} -returnCodes error -match glob -result {fit: parameter table * has no q_3}

test fit-table-garbled {a table with a field that is no number fails} -body {
    lassign [tables 2 1.1 5 0.8] old new
    set path [file join $cases garbled.spice]
    fit::write_table $path $new {}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {fz_2=\S+} $text "fz_2=fast"]
    close $channel
    fit::read_table $path
} -returnCodes error -match glob -result {fit: parameter table * garbled field 'fz_2=fast'}

test fit-table-missing {a missing table fails} -body {
    fit::read_table [file join $cases none.spice]
} -returnCodes error -match glob -result {fit: parameter table * is missing}

cleanupTests
