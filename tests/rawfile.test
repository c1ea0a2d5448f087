package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools rawfile.tcl]

# RAW FILES
# ngspice writes the reader's inputs afresh from tests/cases/make_raw.sp into build/, so no
# simulator output is kept in the repository. A failed run stops the file, which counts as failed.
set cases [file join $root build tests raw]
file delete -force $cases
file mkdir $cases
file copy [file join $root tests cases make_raw.sp] $cases
exec sh -c {cd "$1" && ngspice -b make_raw.sp > make_raw.log 2>&1} rawfile $cases
foreach name {rc_ac_ascii.raw rc_tran_ascii.raw rc_tran_binary.raw rc_two_plots.raw} {
    if {![file exists [file join $cases $name]]} {
        error "make_raw.sp wrote no $name, see [file join $cases make_raw.log]"
    }
}

proc caseText {name} {
    set channel [open [file join $::cases $name] rb]
    set text [read $channel]
    close $channel
    return $text
}

# Write a damaged copy to a scratch file, read it, and always remove it
proc readDamaged {text} {
    set channel [file tempfile path]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    try {
        rawfile::read $path
    } finally {
        file delete $path
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# RC STEP FROM NGSPICE
test rawfile-ascii-header {ascii transient header} -body {
    set raw [rawfile::read [file join $cases rc_tran_ascii.raw]]
    list [dict get $raw plotname] [dict get $raw flags] [dict get $raw names] [dict get $raw points] \
        [string match "* writes the raw files*" [dict get $raw title]]
} -result {{Transient Analysis} real {time v(in) v(out) i(v1)} 67 1}

test rawfile-ascii-values {RC response and resistor current} -body {
    set raw [rawfile::read [file join $cases rc_tran_ascii.raw]]
    set in [rawfile::vector $raw v(in)]
    set out [rawfile::vector $raw v(out)]
    set current [rawfile::vector $raw i(v1)]
    set worst 0.0
    foreach vin $in vout $out i $current {
        set worst [expr {max($worst, abs($i + ($vin - $vout) / 1e3))}]
    }
    # 1 V ramp over 1-1.1 ns into 1 ns, seen at 4 ns
    set final [expr {1 - 10 * (exp(0.1) - 1) * exp(-3.0)}]
    list [near [lindex [rawfile::vector $raw time] end] 4e-9 1e-21] [near [lindex $out end] $final 1e-3] \
        [expr {$worst < 1e-12}] [expr {[lindex $current end] < -4e-5}]
} -result {1 1 1 1}

test rawfile-binary-matches-ascii {binary and ascii hold the same run} -body {
    set ascii [rawfile::read [file join $cases rc_tran_ascii.raw]]
    set binary [rawfile::read [file join $cases rc_tran_binary.raw]]
    set worst 0.0
    foreach name [dict get $ascii names] {
        foreach a [rawfile::vector $ascii $name] b [rawfile::vector $binary $name] {
            set worst [expr {max($worst, abs($a - $b) / max(1e-15, abs($a)))}]
        }
    }
    list [dict get $binary names] [dict get $binary points] [expr {$worst < 1e-12}]
} -result {{time v(in) v(out) i(v1)} 67 1}

test rawfile-complex-ascii {AC response of the RC} -body {
    set raw [rawfile::read [file join $cases rc_ac_ascii.raw]]
    set worst 0.0
    foreach frequency [rawfile::vector $raw frequency] value [rawfile::vector $raw v(out)] {
        set x [expr {2 * acos(-1) * [lindex $frequency 0] * 1e-9}]
        lassign $value re im
        set worst [expr {max($worst, abs($re - 1 / (1 + $x * $x)), abs($im + $x / (1 + $x * $x)))}]
    }
    list [dict get $raw flags] [dict get $raw points] [llength [lindex [rawfile::vector $raw v(out)] 0]] \
        [expr {$worst < 1e-9}]
} -result {complex 7 2 1}

test rawfile-plot-index {second plot of a binary file is the complex one} -body {
    set first [rawfile::read [file join $cases rc_two_plots.raw]]
    set second [rawfile::read [file join $cases rc_two_plots.raw] -plot 1]
    set ascii [rawfile::read [file join $cases rc_ac_ascii.raw]]
    set worst 0.0
    foreach a [rawfile::vector $ascii v(out)] b [dict get $second data [lindex [dict get $second names] 1]] {
        foreach x $a y $b {
            set worst [expr {max($worst, abs($x - $y))}]
        }
    }
    list [dict get $first flags] [dict get $first points] [dict get $second plotname] \
        [dict get $second flags] [dict get $second points] [expr {$worst < 1e-12}]
} -result {real 67 {AC Analysis} complex 7 1}

test rawfile-plot-absent {plot index past the end} -body {
    rawfile::read [file join $cases rc_two_plots.raw] -plot 2
} -returnCodes error -match glob -result {rawfile: * has no plot 2, only 2}

# VECTOR NAMES
test rawfile-vector-forms {case and v() forms} -body {
    set raw [rawfile::read [file join $cases rc_tran_binary.raw]]
    set out [rawfile::vector $raw v(out)]
    list [expr {[rawfile::vector $raw OUT] eq $out}] [expr {[rawfile::vector $raw V(Out) ] eq $out}] \
        [expr {[rawfile::vector $raw I(V1)] eq [dict get $raw data i(v1)]}] \
        [expr {[rawfile::vector $raw in] ne $out}]
} -result {1 1 1 1}

test rawfile-vector-absent {error lists the names} -body {
    rawfile::vector [rawfile::read [file join $cases rc_tran_ascii.raw]] v(outp)
} -returnCodes error -result {rawfile: no vector 'v(outp)', available: time v(in) v(out) i(v1)}

# DAMAGED FILES
test rawfile-missing-file {file not there} -body {
    rawfile::read [file join $cases no_such.raw]
} -returnCodes error -match glob -result {rawfile: cannot open *no_such.raw*}

test rawfile-truncated-binary {binary data cut short} -body {
    readDamaged [string range [caseText rc_tran_binary.raw] 0 end-12]
} -returnCodes error -match glob -result {rawfile: * binary data truncated, expected 67 points}

test rawfile-no-variables {header without Variables:} -body {
    readDamaged [regsub {\nVariables:\n} [caseText rc_tran_ascii.raw] "\n"]
} -returnCodes error -match glob -result {rawfile: * variable line '0	time	time' outside Variables:}

test rawfile-no-points {header without No. Points:} -body {
    readDamaged [regsub {\nNo. Points: 67\n} [caseText rc_tran_ascii.raw] "\n"]
} -returnCodes error -match glob -result {rawfile: * header has no 'no. points' line}

test rawfile-non-numeric {ascii value is not a number} -body {
    readDamaged [regsub {(\n 5\t\S+\n\t)\S+} [caseText rc_tran_ascii.raw] {\11.0e-0x}]
} -returnCodes error -match glob -result {rawfile: * non-numeric value '1.0e-0x' at point 5}

test rawfile-point-count {header claims more points than the data holds} -body {
    readDamaged [regsub {No. Points: 67} [caseText rc_tran_ascii.raw] {No. Points: 68}]
} -returnCodes error -match glob -result {rawfile: * point count mismatch, header says 68, data holds 67}

test rawfile-complex-as-real {complex pairs under a real flag} -body {
    readDamaged [regsub {Flags: complex} [caseText rc_ac_ascii.raw] {Flags: real}]
} -returnCodes error -match glob -result {rawfile: * does not match flags real}

test rawfile-bad-option {unknown option} -body {
    rawfile::read [file join $cases rc_tran_ascii.raw] -plots 1
} -returnCodes error -result {rawfile: bad option '-plots 1', expected -plot index}

cleanupTests
