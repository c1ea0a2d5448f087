#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {rawfile ngspice eye prbs fit modelchain} {
    source [file join $root tools $library.tcl]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {ngspice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}} message]} {
    fail $message
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# NGSPICE
proc simulate {name deck} {
    ngspice::run $::dir $name $deck
}

proc includes {args} {
    global env root
    set lines [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach file [concat cells/wire_loads.spice $args] {
        lappend lines ".include [file join $root $file]"
    }
    join $lines \n
}

# Same sources and loads as the ac bench, with the core or the model as dut
proc acSources {k dut} {
    return [string map [list @ $k] "
vsp@ srcp@ vcm dc 0 ac 0.5
vsn@ srcn@ vcm dc 0 ac -0.5
rsp@ srcp@ inp@ 50
rsn@ srcn@ inn@ 50
vip@ inp@ pinp@ 0
$dut
xslice@ outp@ outn@ 0 dout@ doutb@ vdd 0 slicer
"]
}

proc complexDivide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc magnitudes {values} {
    lmap value $values {expr {hypot([lindex $value 0], [lindex $value 1])}}
}

proc decibels {value} {
    expr {20.0 * log10($value)}
}

# A complex response at frequency f, its real and imaginary parts each interpolated
proc complexAt {frequency values f} {
    list [eye::interp $frequency [lmap value $values {lindex $value 0}] $f] \
        [eye::interp $frequency [lmap value $values {lindex $value 1}] $f]
}

# Phase of a over b in degrees. The ratio's angle lies in (-180, 180], so no wrap is needed,
# and an output of the opposite sign shows as an error near 180 degrees.
proc phaseDifference {a b} {
    lassign [complexDivide $a $b] re im
    expr {atan2($im, $re) * 180.0 / acos(-1)}
}

# TRANSISTOR AC AND DC TRANSFER
# The probe source vip sits between the wire load and the core pin, so its current is the
# core's own input current.
set deck "* model bench, transistors\n[includes]\n"
append deck "vdd vdd 0 $vdd\nvcm vcm 0 [expr {0.6 * $vdd}]\nvhi hi 0 $vdd\n"
for {set k 0} {$k <= 7} {incr k} {
    set core "xcore@ pinp@ inn@ [modelchain::codes $k] beq@ bpa@ bmon@ outp@ outn@ monp@ monn@ vdd 0 eq_core
ieq@ vdd beq@ 50u
ipa@ vdd bpa@ 50u
imon@ vdd bmon@ 50u
xwires@ inp@ inn@ outp@ outn@ monp@ monn@ 0 wire_loads
cmonp@ monp@ 0 0.5p
cmonn@ monn@ 0 0.5p"
    append deck [acSources $k [string map [list @ $k] $core]]
}
append deck ".options klu\n.control\nset num_threads=1\nset filetype=binary\nop\n"
append deck "write transistors_op.raw v(outp0) v(outn0)\nac dec 40 1e5 1e10\n"
set saved {}
for {set k 0} {$k <= 7} {incr k} {
    append deck "let vo$k = v(outp$k) - v(outn$k)\nlet vi$k = v(inp$k) - v(inn$k)\n"
    lappend saved vo$k vi$k vip$k#branch
}
append deck "write transistors_ac.raw [join $saved]\n.endc\n.end\n"
if {[catch {simulate transistors $deck} message]} {
    fail $message
}

# The DC transfer runs on one core of its own. With the slicers and the eight AC copies in the
# same circuit, every sweep point fell back to gmin stepping.
set deck "* model bench, transistor DC transfer\n[includes]\n"
append deck "vdd vdd 0 $vdd\nvcm vcm 0 [expr {0.6 * $vdd}]\nvhi hi 0 $vdd\n"
append deck "vdiff diff 0 dc 0
edp inpd vcm diff 0 0.5
edn innd vcm diff 0 -0.5
xcored inpd innd [modelchain::codes 0] beqd bpad bmond outpd outnd monpd monnd vdd 0 eq_core
ieqd vdd beqd 50u
ipad vdd bpad 50u
imond vdd bmond 50u
xwiresd inpd innd outpd outnd monpd monnd 0 wire_loads
cmonpd monpd 0 0.5p
cmonnd monnd 0 0.5p
.control
set num_threads=1
set filetype=binary
dc vdiff -0.6 0.6 0.02
let vodc = v(outpd) - v(outnd)
let vidc = v(inpd) - v(innd)
write transistors_dc.raw vodc vidc
.endc
.end
"
if {[catch {simulate transfer $deck} message]} {
    fail $message
}

# FIT
set phaseFrequencies {625e6 1.25e9}
if {[catch {
    set op [fit::load [file join $dir transistors_op.raw] {v(outp0) v(outn0)}]
    set outputCommon [expr {([lindex [dict get $op v(outp0)] 0] + [lindex [dict get $op v(outn0)] 0]) / 2.0}]

    set names {frequency}
    for {set k 0} {$k <= 7} {incr k} {
        lappend names vo$k vi$k i(vip$k)
    }
    set ac [fit::load [file join $dir transistors_ac.raw] $names]
    set frequency [fit::real [dict get $ac frequency]]
    set table [dict create codes [dict create]]
    set capacitances {}
    for {set k 0} {$k <= 7} {incr k} {
        set output [dict get $ac vo$k]
        set input [dict get $ac vi$k]
        set current [dict get $ac i(vip$k)]
        set response [lmap o $output i $input {complexDivide $o $i}]
        if {[catch {fit::code $frequency $response} params]} {
            error "code $k: $params"
        }
        dict set table codes $k $params

        # the source-referred gain, read as the ac bench's meas does
        set gain [magnitudes $output]
        dict set transistorBoost $k [decibels [expr {[eye::interp $frequency $gain 625e6]
            / [eye::interp $frequency $gain 1e6]}]]
        foreach f $phaseFrequencies {
            dict set transistorAt $k $f [complexAt $frequency $output $f]
        }

        # input capacitance of each pin at 100 MHz, from the admittance of pin p
        set admittance [lmap c $current i $input {
            complexDivide $c [list [expr {[lindex $i 0] / 2.0}] [expr {[lindex $i 1] / 2.0}]]
        }]
        set susceptance [eye::interp $frequency [lmap y $admittance {lindex $y 1}] 100e6]
        lappend capacitances [expr {$susceptance / (2.0 * acos(-1) * 100e6)}]
    }
    set cin [expr {[tcl::mathop::+ {*}$capacitances] / 8.0}]
    if {$cin <= 0.0} {
        error [format "the core's input capacitance comes out at %.4g F" $cin]
    }

    set dc [fit::load [file join $dir transistors_dc.raw] {vodc vidc}]
    set vlim [fit::limit [fit::real [dict get $dc vidc]] [fit::real [dict get $dc vodc]] \
        [dict get $table codes 0 a0]]
    dict set table vlim $vlim
    dict set table cin $cin
    dict set table vcm $outputCommon
    dict set table rout 10

    set fresh [file join $dir eq_core_fit.spice]
    fit::write_table $fresh $table [list \
        "Generated by make model-params from benches/model.tcl. Do not edit." \
        "eq_core fitted to its extraction at corner $corner\
            ($env(SIGNOFF_VDD) V, [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "?"}] C)"]
} message]} {
    fail "fit: $message"
}

# COMPILE
if {[catch {modelchain::compile $root $dir} osdi]} {
    fail $osdi
}

# MODEL AC
set deck "* model bench, model AC\n[includes]\n.include $fresh\n"
append deck "vdd vdd 0 $vdd\nvcm vcm 0 [expr {0.6 * $vdd}]\nvhi hi 0 $vdd\n"
for {set k 0} {$k <= 7} {incr k} {
    set model "ncore@ pinp@ inn@ [modelchain::codes $k] outp@ outn@ vdd 0 eq_core_fit
xwires@ inp@ inn@ outp@ outn@ 0 0 0 wire_loads"
    append deck [acSources $k [string map [list @ $k] $model]]
}
append deck ".options klu\n.control\npre_osdi $osdi\nset num_threads=1\nset filetype=binary\nac dec 40 1e5 1e10\n"
set saved {}
for {set k 0} {$k <= 7} {incr k} {
    append deck "let vo$k = v(outp$k) - v(outn$k)\n"
    lappend saved vo$k
}
append deck "write model_ac.raw [join $saved]\n.endc\n.end\n"
if {[catch {simulate model_ac $deck} message]} {
    fail $message
}

# BOOST ERROR
if {[catch {
    set names {frequency}
    for {set k 0} {$k <= 7} {incr k} {
        lappend names vo$k
    }
    set ac [fit::load [file join $dir model_ac.raw] $names]
    set frequency [fit::real [dict get $ac frequency]]
    set errors {}
    set phaseErrors [dict create]
    for {set k 0} {$k <= 7} {incr k} {
        set output [dict get $ac vo$k]
        set gain [magnitudes $output]
        dict set modelBoost $k [decibels [expr {[eye::interp $frequency $gain 625e6]
            / [eye::interp $frequency $gain 1e6]}]]
        lappend errors [expr {[dict get $modelBoost $k] - [dict get $transistorBoost $k]}]
        foreach f $phaseFrequencies {
            dict lappend phaseErrors $f [phaseDifference [complexAt $frequency $output $f] \
                [dict get $transistorAt $k $f]]
        }
    }
    lassign [fit::worst $errors] worstCode boostError

    # PHASE ERROR
    # Same sources, loads and codes as the boost error, at the Nyquist frequency and at the bit rate
    set phaseWorst {}
    foreach f $phaseFrequencies {
        lassign [fit::worst [dict get $phaseErrors $f]] code value
        dict set phaseWorst $f [list $code $value]
    }
    set phaseFrequency [lindex $phaseFrequencies [lindex [fit::worst [lmap f $phaseFrequencies {
        lindex [dict get $phaseWorst $f] 1
    }]] 0]]
    lassign [dict get $phaseWorst $phaseFrequency] phaseCode phaseError
} message]} {
    fail "model AC: $message"
}

# MODEL EYE
# Every code through the 10 dB channel in one run. As in the prbs bench the source idles at
# its common mode through the operating point, so the coupling capacitors start empty.
set rate 1.25e9
set ui [expr {1.0 / $rate}]
set rise [expr {50e-12 / 0.6}]           ;# 50 ps from 20 to 80 %
set t0 2e-9
set preconditionBits 127
set countedBits 127
set tailBits 8
set bits [prbs::prbs7 [expr {$preconditionBits + $countedBits + $tailBits}]]
set countFrom [expr {$t0 + $preconditionBits * $ui}]
set stop [expr {$t0 + [llength $bits] * $ui}]
lassign [prbs::sources $bits $ui $rise $t0 [expr {$vdd / 2}] 0.3] positive negative
set deck "* model bench, model eye\n[includes benches/channel.spice]\n.include $fresh\n"
append deck "vdd vdd 0 $vdd\nvhi hi 0 $vdd\n[modelchain::source $positive $negative]"
for {set k 0} {$k <= 7} {incr k} {
    append deck [modelchain::chain $k $k 1.0]
}
append deck ".options klu\n.control\npre_osdi $osdi\nset num_threads=1\nset filetype=binary\n"
set saved {}
set probes {}
for {set k 0} {$k <= 7} {incr k} {
    lappend probes v(outp$k) v(outn$k)
    lappend saved eye$k
}
append deck "save [join $probes]\ntran 2p $stop 0 5p\n"
for {set k 0} {$k <= 7} {incr k} {
    append deck "let eye$k = v(outp$k) - v(outn$k)\n"
}
append deck "write model_eye.raw [join $saved]\n.endc\n.end\n"
if {[catch {simulate model_eye $deck} message]} {
    fail $message
}
if {[catch {
    set names [concat time $saved]
    set tran [fit::load [file join $dir model_eye.raw] $names]
    set time [dict get $tran time]
    for {set k 0} {$k <= 7} {incr k} {
        set eye [eye::measure $time [dict get $tran eye$k] $bits $ui $t0 \
            -from $countFrom -to [lindex $time end] -maxlag 4]
        dict set eyes $k [dict get $eye height]
    }
    set bestCode [lindex [fit::best [dict values $eyes]] 0]
} message]} {
    fail "model eye: $message"
}

# FIGURES
puts "boost_error_db = [format %.4f $boostError]"
puts "boost_error_code = $worstCode"
puts "model_boost_db = [format %.4f [dict get $modelBoost 7]]"
puts "model_phase_error_deg = [format %.3f $phaseError]"
puts "model_phase_error_code = $phaseCode"
puts "model_phase_error_mhz = [format %.0f [expr {$phaseFrequency / 1e6}]]"
foreach f $phaseFrequencies {
    lassign [dict get $phaseWorst $f] code value
    set mhz [format %.0f [expr {$f / 1e6}]]
    puts "phase_error_${mhz}mhz_deg = [format %.3f $value]"
    puts "phase_error_${mhz}mhz_code = $code"
}
puts "model_eye_mv = [format %.2f [expr {1000 * [dict get $eyes $bestCode]}]]"
puts "model_best_code = $bestCode"
for {set k 0} {$k <= 7} {incr k} {
    set params [dict get $table codes $k]
    puts "transistor_boost${k}_db = [format %.4f [dict get $transistorBoost $k]]"
    puts "model_boost${k}_db = [format %.4f [dict get $modelBoost $k]]"
    puts "fit_rms${k}_db = [format %.4f [dict get $params rms_db]]"
    puts "model_eye${k}_mv = [format %.2f [expr {1000 * [dict get $eyes $k]}]]"
    foreach f $phaseFrequencies {
        puts "phase_error${k}_[format %.0f [expr {$f / 1e6}]]mhz_deg = [format %.3f [lindex [dict get $phaseErrors $f] $k]]"
    }
}
puts "vlim_v = [format %.4f $vlim]"
puts "cin_ff = [format %.2f [expr {1e15 * $cin}]]"

# DRIFT
# A committed table that is missing or unreadable leaves the drift row without a figure,
# which fails it. It is no simulation failure, so the bench still exits zero.
set committed [file join $root model params $corner.spice]
if {[catch {fit::read_table $committed} old]} {
    puts stderr "model: no drift figure: $old"
} else {
    lassign [fit::drift_db $old $table] drift driftCode driftFrequency
    puts "drift_db = [format %.4f $drift]"
    puts "drift_code = $driftCode"
    puts "drift_mhz = [format %.0f [expr {$driftFrequency / 1e6}]]"
}
puts "cpu_s = [ngspice::cpu]"
