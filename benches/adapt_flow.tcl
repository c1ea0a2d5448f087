#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools process.tcl]

proc fail {message} {
    puts stderr "adapt_flow: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set, so there is no folder to run the flow in"
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib]} {
    fail "PDK_ROOT does not hold the sky130_fd_sc_hd views"
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    set env(FLOW_HOME) /opt/orfs/flow
}
if {![file exists $env(FLOW_HOME)/Makefile]} {
    fail "no OpenROAD flow Makefile under $env(FLOW_HOME)"
}

# FLOW
set work [file join $env(SIGNOFF_DIR) orfs]
file mkdir $work
set env(ADAPT_ROOT) $root
set env(WORK_HOME) $work
set env(TMPDIR) /tmp
set env(NUM_CORES) 2
set log [file join $work flow.log]
set start [clock seconds]
if {[catch {exec make -C $work -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow adapt config.mk] >& $log} message]} {
    fail "the flow stopped ($message), see $log"
}
set seconds [expr {[clock seconds] - $start}]

# METRICS
proc metric {file key} {
    global work
    set path [file join $work logs sky130hd adapt base $file]
    if {![file exists $path]} {
        fail "the flow wrote no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[-+0-9.eE\]+)\\s*\[,\}\]"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no number for $key in $path"
    }
    return $value
}

set violations [metric 5_2_route.json detailedroute__route__drc_errors]
set setup [metric 6_report.json finish__timing__setup__ws]
set hold [metric 6_report.json finish__timing__hold__ws]

puts "route_violations = [expr {int($violations)}]"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "flow_s = $seconds"
puts "cpu_s = [process::cpu]"
