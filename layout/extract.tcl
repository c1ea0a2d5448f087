# The chain's benches simulate this netlist of the drawn core. Parallel fingers of the same W and
# L between the same nets become one device with m and mult and the mean of their junction areas
# and perimeters, which keeps every net's total, so the circuit is the same with about a fifth of
# the device instances and a whole-chain transient runs in less than half the time. Magic's own
# merge gives the merged device one finger's junction areas, so it is not used. The core is
# flattened first, because a hierarchical extraction misses a few fF between the parts.
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]

drc off
gds read [file join $build eq_core.gds]
load eq_core
flatten eq_core_flat
load eq_core_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o [file join $build eq_core_flat.spice]

proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf]?)$} $text -> value suffix]} {
        error "unreadable number $text"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
        [string tolower $suffix]]
    expr {$value * $scale}
}

# A failure leaves no netlist, which the Makefile refuses.
if {[catch {
    # PORTS AND NAMES
    # The subcircuit takes the schematic's name and port order. Magic's hierarchical net names hold
    # dots and slashes, which ngspice would read as instance paths.
    set handle [open [file join $root cells eq_core.spice]]
    set schematic [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -line {^\.subckt eq_core (.*)$} $schematic -> ports]} {
        error "no eq_core subcircuit in cells/eq_core.spice"
    }
    set handle [open [file join $build eq_core_flat.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -line {^\.subckt eq_core_flat (.*)$} $text -> extracted]} {
        error "Magic wrote no eq_core_flat subcircuit"
    }
    if {[lsort $extracted] ne [lsort $ports]} {
        error "ports $extracted do not match the schematic's $ports"
    }

    # MERGE
    # Each transistor is keyed by its nets with drain and source in name order, its model, W and L.
    # The kit scales a device's mismatch by 1/sqrt(l*w*mult) and ignores m there, so a merged device
    # gets mult as well, and its one draw has the spread of the mean of its fingers' draws.
    set lines {}
    set order {}
    foreach line [split $text \n] {
        if {[string match ".subckt eq_core_flat *" $line]} {
            lappend lines ".subckt eq_core [join [regexp -all -inline {\S+} $ports]]"
            continue
        }
        if {![string match {[XC]*} $line]} {
            lappend lines $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set count [expr {[string index $line 0] eq "X" ? 4 : 2}]
        for {set k 1} {$k <= $count} {incr k} {
            lset fields $k [string map {/ _ . _} [lindex $fields $k]]
        }
        set values {}
        foreach field [lrange $fields 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        if {[string index $line 0] ne "X" || ![dict exists $values ad] || [dict exists $values m]} {
            lappend lines [join $fields " "]
            continue
        }
        lassign [lrange $fields 1 5] drain gate source body model
        set ad [number [dict get $values ad]]
        set as [number [dict get $values as]]
        set pd [number [dict get $values pd]]
        set ps [number [dict get $values ps]]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
        if {![info exists merged($key)]} {
            lappend order $key
            set merged($key) {0 0 0 0 0}
        }
        lassign $merged($key) fingers sumAd sumAs sumPd sumPs
        set merged($key) [list [incr fingers] [expr {$sumAd + $ad}] [expr {$sumAs + $as}] \
            [expr {$sumPd + $pd}] [expr {$sumPs + $ps}]]
    }
    set index 0
    set devices {}
    foreach key $order {
        lassign $key drain gate source body model w l
        lassign $merged($key) fingers sumAd sumAs sumPd sumPs
        set mean [lmap sum [list $sumAd $sumAs $sumPd $sumPs] {format %.6g [expr {$sum / $fingers}]}]
        lassign $mean ad as pd ps
        lappend devices "XM[incr index] $drain $gate $source $body $model ad=$ad as=$as pd=$pd ps=$ps w=$w l=$l mult=$fingers m=$fingers"
    }
    set lines [linsert $lines [expr {[lsearch -glob $lines ".subckt eq_core *"] + 1}] {*}$devices]
    set handle [open [file join $build eq_core_merged.spice] w]
    puts $handle "* eq_core, extracted by Magic from eq_core.gds with parallel fingers merged (layout/extract.tcl)"
    puts $handle [join $lines \n]
    close $handle
} problem]} {
    puts stderr "extract: $problem"
}
quit -noprompt
