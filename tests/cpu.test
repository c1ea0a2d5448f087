package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools cpu.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A plain deck's run, timed from the creation of its log to its last write
proc deck {run} {
    write [file join $run run.log.cmd] "cd . && ngspice -b run.sp\n"
    write [file join $run run.log] "Circuit: level\n"
    after 300
    set handle [open [file join $run run.log] a]
    puts $handle "level_step_mv = 9.65"
    close $handle
}

proc table {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output]} {
        return [list 1 $output]
    }
    list 0 $output
}

set work [makeDirectory cpu]

# TOTALS
test cpu-total {command benches, samples of one corner and a plain deck add up} -setup {
    set out [file join $work seiche_boost]
    write [file join $out spec prbs tt command.log] "eye_mv = 120.00\ncpu_s = 400.0\n"
    write [file join $out spec offset tt_sample_1 command.log] "cpu_s = 20.0\n"
    write [file join $out spec offset tt_sample_2 command.log] "cpu_s = 22.0\n"
    deck [file join $out spec level ss_cold]
    write [file join $out faults r1_to_vdd run spec ac ff_hot command.log] "cpu_s = 8.0\n"
} -body {
    lassign [table $out] code output
    list $code [regexp {offset +tt +2 +42.0 +cpu} $output] [regexp {level +ss_cold +1 +0\.[3-9] +wall} $output] \
        [regexp {fault r1_to_vdd +ac +ff_hot +1 +8.0} $output] [regexp {total 450 s, of which 0 s} $output]
} -cleanup {
    file delete -force $out
} -result {0 1 1 1 1}

# MISSING TIMES
test cpu-no-figure {a command bench without cpu_s fails the table} -setup {
    set out [file join $work seiche_boost]
    write [file join $out spec prbs tt command.log] "prbs: ngspice failed\n"
    write [file join $out spec model tt command.log] "cpu_s = 30.0\n"
} -body {
    lassign [table $out] code output
    list $code [regexp {prbs +tt +1 +unreadable} $output] [regexp {total \d} $output]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test cpu-copied-log {a plain deck whose log times were lost fails the table} -setup {
    set out [file join $work seiche_boost]
    write [file join $out spec ac tt run.log] "Circuit: ac\n"
    exec touch -d @1767225600 [file join $out spec ac tt run.log]
} -body {
    lindex [table $out] 0
} -cleanup {
    file delete -force $out
} -result 1

test cpu-no-runs {a folder with no bench runs fails the table} -body {
    lindex [table [file join $work missing]] 0
} -result 1

cleanupTests
