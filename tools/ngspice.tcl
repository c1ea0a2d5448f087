namespace eval ngspice {
    namespace export run result cpu require
    variable cpuSeconds 0.0
}

# Writes DIR/NAME.sp and runs it in batch in DIR, so the deck may write its raw files
# there by bare name. The CPU time of every run is added up for the bench's own report.
proc ngspice::run {dir name deck} {
    variable cpuSeconds
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    # bash's times gives the CPU seconds of the finished ngspice
    if {[catch {exec bash -c {cd "$3" && ngspice -b -o "$1" "$2" > /dev/null; status=$?; times; exit $status} \
            ngspice $log $path $dir} usage]} {
        error "ngspice failed for $name: $usage, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {[Ee]rror:} {aborted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line $pattern $text line]} {
            error "$name failed in ngspice ($line), see $log"
        }
    }
    set usage [split [string trim $usage] \n]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $usage end] -> um us sm ss]} {
        error "no CPU time for $name in '$usage'"
    }
    set cpuSeconds [expr {$cpuSeconds + 60 * $um + $us + 60 * $sm + $ss}]
    return $log
}

# Runs the deck and reads the raw file that it writes as DIR/NAME.raw
proc ngspice::result {dir name deck} {
    set log [run $dir $name $deck]
    set raw [file join $dir $name.raw]
    if {![file exists $raw]} {
        error "$name wrote no raw file, see $log"
    }
    rawfile::read $raw
}

proc ngspice::cpu {} {
    variable cpuSeconds
    format %.1f $cpuSeconds
}

# The SIGNOFF_ variables that a command bench needs, each one set and not empty
proc ngspice::require {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so there is nothing to simulate"
        }
    }
}
