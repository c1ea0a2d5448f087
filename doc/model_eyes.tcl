#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff model_eyes spec model_eyes]
set work [file join $root build plots]
file mkdir $work [file join $root doc img]
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set channels {6 10 14}

proc fail {message} {
    puts stderr "model_eyes: $message"
    exit 1
}

# FIGURES OF EVERY CORNER
foreach corner $corners {
    set path [file join $runs $corner command.log]
    if {[catch {open $path} handle]} {
        fail "no run at $corner: $handle"
    }
    while {[gets $handle line] >= 0} {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            close $handle
            fail "unparsed line '$line' in $path"
        }
        set figure($corner,$name) $value
    }
    close $handle
    foreach loss $channels {
        for {set code 0} {$code <= 7} {incr code} {
            if {![info exists figure($corner,eye_${loss}db_code${code}_mv)]} {
                fail "$path has no eye for code $code through the $loss dB channel"
            }
        }
    }
}

# TABLES
set text ""
foreach loss $channels {
    append text "\n| $loss dB channel, eye (mV) | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    for {set code 0} {$code <= 7} {incr code} {
        set cells {}
        foreach corner $corners {
            set value [expr {round($figure($corner,eye_${loss}db_code${code}_mv))}]
            if {$figure($corner,best_${loss}db_code) == $code} {
                set value "**$value**"
            }
            lappend cells $value
        }
        append text "| code $code | [join $cells { | }] |\n"
    }
}
set handle [open [file join $work model_eyes.md] w]
puts -nonewline $handle [string trimleft $text \n]
close $handle
puts [string trimleft $text \n]

# PLOT
set handle [open [file join $work model_eyes.dat] w]
for {set code 0} {$code <= 7} {incr code} {
    set line $code
    foreach loss $channels {
        foreach corner $corners {
            append line " " $figure($corner,eye_${loss}db_code${code}_mv)
        }
    }
    puts $handle $line
}
close $handle
set plots {}
set column 2
foreach loss $channels {
    set curves {}
    foreach corner $corners {
        lappend curves "'[file join $work model_eyes.dat]' using 1:$column with linespoints title '$corner'"
        incr column
    }
    set key [expr {$loss == 6 ? "bottom right" : "top left"}]
    lappend plots "set title '$loss dB channel'\nset key $key\nplot [join $curves {, }]"
}
set handle [open [file join $work model_eyes.gp] w]
puts $handle "set terminal pngcairo size 960,340 font ',9' noenhanced
set output '[file join $root doc img model_eyes.png]'
set multiplot layout 1,3
set xlabel 'boost code (units peaking)'
set ylabel 'eye height (mV)'
set xrange \[0:7\]
set yrange \[-100:800\]
set grid
[join $plots \n]
unset multiplot"
close $handle
exec gnuplot [file join $work model_eyes.gp]
