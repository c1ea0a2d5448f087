set here [file dirname [file normalize [info script]]]

# KNOWN MISSES
set misses [dict create]
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*([^\s#]+)\s*(?:\t|#)\s*(\S.*)$} $line -> name reason]} {
            puts "misses line $number has no test name and reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# RUN EACH FILE
set passed 0
set failed 0
set unexpected 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}
foreach file $files {
    # Each file runs in its own tclsh so that an error or exit inside it is
    # counted against that file and cannot stop the others.
    set script [list package require tcltest]
    append script \n [list tcltest::configure -verbose {pass skip error}]
    append script \n "if {\[catch [list [list source $file]] message\]} {puts \"FILE ERROR: \$message\"}"
    catch {exec [info nameofexecutable] << $script 2>@1} output
    set tail [file tail $file]
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name 1
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]
                || [regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict set results $name 0
        } elseif {[regexp {^FILE ERROR} $line]} {
            dict set results $tail 0
        }
    }
    if {[dict size $results] == 0} {
        dict set results $tail 0
    }

    set filePassed 0
    set fileFailed 0
    set fileUnexpected 0
    dict for {name ok} $results {
        if {$ok} {
            incr filePassed
            if {[dict exists $misses $name]} {
                puts "miss now passes: $name"
            }
            continue
        }
        incr fileFailed
        if {[dict exists $misses $name]} {
            puts "miss: $name"
        } else {
            incr fileUnexpected
            puts "FAILED: $name"
        }
    }
    if {$fileUnexpected} {
        puts $output
    }
    puts "$tail: $filePassed passed, $fileFailed failed"
    incr passed $filePassed
    incr failed $fileFailed
    incr unexpected $fileUnexpected
}

puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
