namespace eval chain {
    namespace export includes receiver
}

# Kit header, signoff netlist and the files above the listed cells
proc chain::includes {root header netlist} {
    set lines [list ".include $header" ".include $netlist"]
    foreach file {cells/wire_loads.spice cells/seiche_boost.spice benches/channel.spice} {
        lappend lines ".include [file join $root $file]"
    }
    join $lines \n
}

# Pins of a binary level code, level1 first
proc chain::levels {level vdd} {
    set values {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend values [expr {($level >> $bit) & 1 ? $vdd : 0}]
    }
    return $values
}

# One receiver with its source, channel, pads, bias and loads, suffix s on every bench node.
# Options: -loss (channel), -level (error slicer level code).
proc chain::receiver {s code sourceP sourceN clock vdd args} {
    set options [dict merge {-loss 1.0 -level 32} $args]
    set pins {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend pins "vcode${k}$s code${k}$s 0 [expr {$k <= $code ? $vdd : 0}]"
    }
    set k 1
    foreach value [levels [dict get $options -level] $vdd] {
        lappend pins "vlevel${k}$s level${k}$s 0 dc $value"
        incr k
    }
    string map [list @ $s] "
vsp@ srcp@ 0 $sourceP
vsn@ srcn@ 0 $sourceN
rsp@ srcp@ chp@ 50
rsn@ srcn@ chn@ 50
xch@ chp@ chn@ padp@ padn@ channel loss=[dict get $options -loss]
cpadp@ padp@ 0 0.4p
cpadn@ padn@ 0 0.4p
iref@ vdd iref@ 20u
vclk@ clksrc@ 0 $clock
rclk@ clksrc@ clk@ 50
[join $pins \n]
xdut@ padp@ padn@ code1@ code2@ code3@ code4@ code5@ code6@ code7@ clk@ iref@ dout@ doutb@
+ monp@ monn@ level1@ level2@ level3@ level4@ level5@ level6@ dk@ dkm1@ ek@ clk8@ vdd 0 seiche_boost
cmonp@ monp@ 0 0.5p
cmonn@ monn@ 0 0.5p
cdout@ dout@ 0 10f
cdoutb@ doutb@ 0 10f
cdk@ dk@ 0 20f
cdkm1@ dkm1@ 0 20f
cek@ ek@ 0 20f
cclk8@ clk8@ 0 20f
"
}
