#!/usr/bin/env tclsh

proc seconds {format path} {
    exec stat -c $format $path
}

# A command bench prints its own cpu_s, the sum of its ngspice runs. ngspice prints only
# elapsed time for a plain deck, so its run is timed from the creation of its log to the last
# write. The .cmd file is written before signoff waits for a free core, so it serves only where
# the file system keeps no creation time, and the run is then marked as queued.
proc measure {run} {
    set command [file join $run command.log]
    set log [file join $run run.log]
    if {[file exists $command]} {
        set handle [open $command]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line {^cpu_s = ([0-9.eE+-]+)\s*$} $text]
        if {$found eq "" || ![string is double -strict [lindex $found end]]} {
            return {}
        }
        return [list [lindex $found end] cpu]
    }
    if {[file exists $log]} {
        set created [seconds %.9W $log]
        if {$created > 0} {
            return [list [expr {[seconds %.9Y $log] - $created}] wall]
        }
        if {[file exists $log.cmd]} {
            return [list [expr {[seconds %.9Y $log] - [seconds %.9Y $log.cmd]}] queued]
        }
    }
    return {}
}

if {$argc == 0} {
    puts stderr "usage: tclsh tools/cpu.tcl OUT..."
    exit 2
}

# RUNS PER BENCH AND CORNER
set status 0
set keys {}
foreach out $argv {
    set runs [concat [glob -nocomplain -type d [file join $out spec * *]] \
        [glob -nocomplain -type d [file join $out faults * run spec * *]]]
    if {$runs eq ""} {
        puts "$out: no bench runs found"
        set status 1
        continue
    }
    foreach run [lsort $runs] {
        lassign [lrange [file split $run] end-4 end] fault folder - bench point
        set where [file tail $out]
        if {$folder eq "run"} {
            append where " fault $fault"
        }
        # the samples of one corner add up
        regsub {_sample_\d+$} $point {} corner
        set key [list $where $bench $corner]
        if {$key ni $keys} {
            lappend keys $key
            set total($key) 0.0
            set count($key) 0
            set kind($key) {}
        }
        incr count($key)
        set measured [measure $run]
        # Reading the kit alone takes longer, so a shorter run is a copied log.
        if {$measured eq "" || [lindex $measured 0] < 0.1} {
            set total($key) unreadable
            puts "[file join $bench $point]: no CPU time could be read in $run"
            set status 1
            continue
        }
        lassign $measured value source
        if {$total($key) ne "unreadable"} {
            set total($key) [expr {$total($key) + $value}]
        }
        if {$source ni $kind($key)} {
            lappend kind($key) $source
        }
    }
}

# TABLE
set sum 0.0
set wall 0.0
puts [format "%-28s %-14s %-8s %5s %10s  %s" configuration bench corner runs seconds timed]
foreach key $keys {
    lassign $key where bench corner
    if {$total($key) eq "unreadable"} {
        puts [format "%-28s %-14s %-8s %5d %10s" $where $bench $corner $count($key) unreadable]
        continue
    }
    puts [format "%-28s %-14s %-8s %5d %10.1f  %s" $where $bench $corner $count($key) $total($key) \
        [join $kind($key) +]]
    set sum [expr {$sum + $total($key)}]
    if {"cpu" ni $kind($key)} {
        set wall [expr {$wall + $total($key)}]
    }
}
if {$status} {
    puts "total unknown, since some bench runs have no CPU time"
    exit 1
}
puts [format "total %.0f s, of which %.0f s are plain decks timed by the wall clock" $sum $wall]
