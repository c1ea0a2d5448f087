#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {rawfile ngspice eye prbs fit modelchain} {
    source [file join $root tools $library.tcl]
}

proc fail {message} {
    puts stderr "model_eyes: $message"
    exit 1
}

if {[catch {ngspice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}} message]} {
    fail $message
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# COMMITTED TABLE AND MODEL
set table [file join $root model params $corner.spice]
if {![file readable $table]} {
    fail "no committed parameter table $table"
}
if {[catch {modelchain::compile $root $dir} osdi]} {
    fail $osdi
}

# PATTERN
# PRBS15, so runs of up to 15 equal bits reach the coupling network. The first 500 bits
# are not counted: the termination's 0.4 us time constant settles over them.
set rate 1.25e9
set ui [expr {1.0 / $rate}]
set rise [expr {50e-12 / 0.6}]           ;# 50 ps from 20 to 80 %
set t0 2e-9
set preconditionBits 500
set countedBits 4000
set tailBits 8
set bits [prbs::prbs15 [expr {$preconditionBits + $countedBits + $tailBits}]]
set countFrom [expr {$t0 + $preconditionBits * $ui}]
set countTo [expr {$countFrom + $countedBits * $ui}]
set stop [expr {$t0 + [llength $bits] * $ui}]
lassign [prbs::sources $bits $ui $rise $t0 [expr {$vdd / 2}] 0.3] positive negative

# ONE RUN A CHANNEL
set includes {}
foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root cells wire_loads.spice] \
        [file join $root benches channel.spice] $table] {
    lappend includes ".include $file"
}
foreach {loss scale} {6 0.54 10 1.0 14 1.54} {
    set deck "* model eyes, ${loss} dB channel\n[join $includes \n]\nvdd vdd 0 $vdd\nvhi hi 0 $vdd\n"
    append deck [modelchain::source $positive $negative]
    set probes {}
    set saved {}
    for {set k 0} {$k <= 7} {incr k} {
        append deck [modelchain::chain _$k $k $scale]
        lappend probes v(outp_$k) v(outn_$k)
        lappend saved eye$k
    }
    append deck ".options klu\n.control\npre_osdi $osdi\nset num_threads=1\nset filetype=binary\n"
    append deck "save [join $probes]\ntran 5p $stop 0 10p\n"
    for {set k 0} {$k <= 7} {incr k} {
        append deck "let eye$k = v(outp_$k) - v(outn_$k)\n"
    }
    append deck "write eyes_$loss.raw [join $saved]\n.endc\n.end\n"
    if {[catch {ngspice::result $dir eyes_$loss $deck} raw]} {
        fail $raw
    }

    # EYE OF EVERY CODE
    set time [rawfile::vector $raw time]
    set heights {}
    for {set k 0} {$k <= 7} {incr k} {
        if {[catch {eye::measure $time [rawfile::vector $raw eye$k] $bits $ui $t0 \
                -from $countFrom -to $countTo -maxlag 4} eye]} {
            fail "code $k, $loss dB: $eye"
        }
        set height [dict get $eye height]
        puts "eye_${loss}db_code${k}_mv = [format %.2f [expr {1000 * $height}]]"
        lappend heights $height
    }
    set best [fit::best $heights]
    puts "best_${loss}db_code = [lindex $best 0]"
    puts "best_${loss}db_eye_mv = [format %.2f [expr {1000 * [lindex $best 1]}]]"
}
puts "cpu_s = [ngspice::cpu]"
