namespace eval modelchain {
    namespace export sources chain codes
}

# Code pins of code k, thermometer, on the nodes hi and 0
proc modelchain::codes {k} {
    set pins {}
    for {set bit 1} {$bit <= 7} {incr bit} {
        lappend pins [expr {$bit <= $k ? "hi" : "0"}]
    }
    join $pins
}

# PWL points of both source sides for an NRZ pattern. Both sides sit at the common mode
# until t0, so the coupling capacitors start empty, then step to the first bit.
proc modelchain::sources {bits ui rise t0 common swing} {
    set high [expr {$common + $swing / 2.0}]
    set low [expr {$common - $swing / 2.0}]
    set result {}
    foreach {up down} [list $high $low $low $high] {
        set first [expr {[lindex $bits 0] ? $up : $down}]
        set points [list 0 $common $t0 $common [expr {$t0 + $rise}] $first]
        foreach {t v} [prbs::pwl $bits $ui $rise $up $down $t0] {
            if {$t > $t0 + $rise} {
                lappend points $t $v
            }
        }
        lappend result $points
    }
    return $result
}

# Source, channel, pads, termination and the model at code k, every node suffixed with s.
# The model card eq_core_fit and the wire_loads, channel and rx_term subcircuits must be
# in the deck.
proc modelchain::chain {s k loss positive negative} {
    string map [list @ $s] "
vsp@ srcp@ 0 pwl($positive)
vsn@ srcn@ 0 pwl($negative)
rsp@ srcp@ chp@ 50
rsn@ srcn@ chn@ 50
xch@ chp@ chn@ padp@ padn@ channel loss=$loss
cpadp@ padp@ 0 0.4p
cpadn@ padn@ 0 0.4p
xterm@ padp@ padn@ eqinp@ eqinn@ vdd 0 rx_term
ncore@ eqinp@ eqinn@ [codes $k] outp@ outn@ vdd 0 eq_core_fit
xwires@ eqinp@ eqinn@ outp@ outn@ 0 0 0 wire_loads
"
}
