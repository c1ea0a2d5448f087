#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {rawfile prbs} {
    source [file join $root tools $library.tcl]
}
set runs [file join $root build signoff seiche_boost spec]
set work [file join $root build plots]
file mkdir $work [file join $root doc img]

proc gnuplot {script} {
    set handle [open [file join $::work plot.gp] w]
    puts $handle $script
    close $handle
    exec gnuplot [file join $::work plot.gp]
}

# AC RESPONSE OVER THE CODES
set raw [rawfile::read [file join $runs ac tt ac_codes.raw]]
set handle [open [file join $work ac.dat] w]
set frequency [rawfile::vector $raw frequency]
set columns {}
for {set code 0} {$code <= 7} {incr code} {
    lappend columns [rawfile::vector $raw g$code]
}
for {set i 0} {$i < [llength $frequency]} {incr i} {
    set line [lindex $frequency $i 0]
    foreach column $columns {
        set value [lindex $column $i]
        append line " " [expr {20 * log10(hypot([lindex $value 0], [lindex $value 1]))}]
    }
    puts $handle $line
}
close $handle
set curves {}
for {set code 0} {$code <= 7} {incr code} {
    lappend curves "'[file join $work ac.dat]' using 1:[expr {$code + 2}] with lines title '$code units peaking'"
}
gnuplot "set terminal pngcairo size 640,400 font ',9'
set output '[file join $root doc img ac_codes.png]'
set logscale x
set xrange \[1e6:1e10\]
set xlabel 'frequency (Hz)'
set ylabel 'gain, equalizer input to slicer input (dB)'
set grid
set key bottom left
set arrow from 625e6, graph 0 to 625e6, graph 1 nohead dashtype 2
plot [join $curves ", \\\n    "]"

# EYES AT THE SLICER INPUT
# tt and the corner with the smallest eye in the run's values
proc worstEye {} {
    set handle [open [file join $::runs values.csv]]
    set worst ""
    while {[gets $handle line] >= 0} {
        lassign [split $line ,] row where value
        if {$row eq "eye" && ($worst eq "" || $value < [lindex $worst 1])} {
            set worst [list $where $value]
        }
    }
    close $handle
    if {$worst eq ""} {
        error "plots: no eye row in [file join $::runs values.csv]"
    }
    lindex $worst 0
}

proc eyePlot {corner} {
    global runs work root
    # the counted run is the chosen candidate's own, named after its code
    set handle [open [file join $runs prbs $corner command.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^best_code = (\d+)$} $log -> code]} {
        error "plots: no best_code in the prbs log at $corner"
    }
    set raw [rawfile::read [file join $runs prbs $corner code$code.raw]]
    set time [rawfile::vector $raw time]
    set slicer [rawfile::vector $raw slicerdiff]
    set ui 800e-12
    set from [expr {2e-9 + 127 * $ui}]
    set handle [open [file join $work eye_$corner.dat] w]
    set previous 0
    foreach t $time v $slicer {
        if {$t < $from} continue
        set phase [expr {fmod($t - $from, 2 * $ui)}]
        if {$phase < $previous} {
            puts $handle ""
        }
        set previous $phase
        puts $handle "[expr {1e12 * $phase}] [expr {1000 * $v}]"
    }
    close $handle
    gnuplot "set terminal pngcairo size 640,400 font ',9'
set output '[file join $root doc img eye_$corner.png]'
set xlabel 'time (ps), two UI'
set ylabel 'slicer input, differential (mV)'
set yrange \[-800:800\]
set grid
unset key
plot '[file join $work eye_$corner.dat]' using 1:2 with lines linecolor rgb '#2060a0' linewidth 0.5"
}

foreach corner [lsort -unique [list tt [worstEye]]] {
    eyePlot $corner
}
