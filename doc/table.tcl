#!/usr/bin/env tclsh
# Prints the per-corner figures of the last signoff run of one configuration as a Markdown table.
package require csv
set root [file normalize [file join [file dirname [info script]] ..]]
set name [expr {[llength $argv] ? [lindex $argv 0] : "seiche_boost"}]
set path [file join $root build signoff $name spec values.csv]
if {![file exists $path]} {
    puts stderr "table: $path is missing, run signoff first"
    exit 1
}
set handle [open $path]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "table: unexpected header '$header' in $path"
    exit 1
}
set rows {}
set places {}
while {[gets $handle line] >= 0} {
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "table: unparsed value in '$line'"
        exit 1
    }
    if {$row ni $rows} {
        lappend rows $row
    }
    if {$where ni $places} {
        lappend places $where
    }
    set values($row,$where) [format %.4g $value]
    set units($row) $unit
}
close $handle

puts "| row | unit | [join $places { | }] |"
puts "|---|---|[string repeat ---| [llength $places]]"
foreach row $rows {
    set cells {}
    foreach where $places {
        lappend cells [expr {[info exists values($row,$where)] ? $values($row,$where) : ""}]
    }
    puts "| $row | $units($row) | [join $cells { | }] |"
}
