namespace eval modelchain {
    namespace export compile source chain codes
}

# Code pins of code k, thermometer, on the nodes hi and 0
proc modelchain::codes {k} {
    set pins {}
    for {set bit 1} {$bit <= 7} {incr bit} {
        lappend pins [expr {$bit <= $k ? "hi" : "0"}]
    }
    join $pins
}

# The differential source on the nodes srcp and srcn, shared by every chain of a deck
proc modelchain::source {positive negative} {
    return "vsp srcp 0 pwl($positive)\nvsn srcn 0 pwl($negative)\n"
}

# Source resistance, channel, pads, termination and the model at code k, every node
# suffixed with s. The model card eq_core_fit and the wire_loads, channel and rx_term
# subcircuits must be in the deck.
proc modelchain::chain {s k loss} {
    string map [list @ $s] "
rsp@ srcp chp@ 50
rsn@ srcn chn@ 50
xch@ chp@ chn@ padp@ padn@ channel loss=$loss
cpadp@ padp@ 0 0.4p
cpadn@ padn@ 0 0.4p
xterm@ padp@ padn@ eqinp@ eqinn@ vdd 0 rx_term
ncore@ eqinp@ eqinn@ [codes $k] outp@ outn@ vdd 0 eq_core_fit
xwires@ eqinp@ eqinn@ outp@ outn@ 0 0 0 wire_loads
"
}

# Compiles model/eq_core.va into DIR and returns the OSDI file
proc modelchain::compile {root dir} {
    set osdi [file join $dir eq_core.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model eq_core.va] -o $osdi 2>@1} message]
            || ![file exists $osdi]} {
        error "openvaf failed: $message"
    }
    return $osdi
}
