namespace eval pa {
    # INPUT PAIR
    variable pair_w 5.0             ;# um a finger
    variable pair_l 0.15
    variable pair_nf 12             ;# fingers a side, a multiple of 4

    # TAIL MIRROR
    variable tail_w 10.0
    variable tail_l 0.5
    variable tail_nf 40             ;# a multiple of 4
    variable ref_nf 2               ;# even

    # LOADS
    variable load_l 9.0            ;# w is fixed at 5.73 by the generator

    # FOLLOWERS AND SINKS
    variable fol_w 5.0
    variable fol_l 0.15
    variable fol_nf 20              ;# even
    variable sink_w 10.0            ;# also the monitor reference finger
    variable sink_l 0.5
    variable sink_nf 30             ;# even

    # STRAPS
    variable strap 6.0              ;# height of the vdd and vss straps
}

# GEOMETRY

proc pa::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc pa::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc pa::patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# RAIL TO METAL3
proc pa::hop {x y w h} {
    patch metal2 $x $y [expr {$w + 0.1}] [expr {$h + 0.1}]
    patch metal3 $x $y [expr {$w + 0.1}] [expr {$h + 0.1}]
    patch via2 $x $y $w $h
}

# METAL1 TO METAL3
proc pa::stack {x y} {
    patch metal1 $x $y 0.4 0.4
    patch metal2 $x $y 0.5 0.5
    patch metal3 $x $y 0.5 0.5
    patch via1 $x $y 0.26 0.26
    patch via2 $x $y 0.3 0.3
}

# The generator leaves its guard rings on local interconnect, so each ring gets contacts of its own.
proc pa::tap {x y} {
    patch mcon $x $y 0.17 0.17
    patch metal1 $x $y 0.29 0.29
}

# Finger pitch as the MOS generator draws it: it spaces gates shorter than 0.185 um as if they were 0.185 um.
proc pa::pitch {l} {
    set half [expr {max($l, 0.185) / 2.0}]
    return [expr {2 * (round($half * 200) + 29) / 200.0}]
}

# DEVICES

# Each new device is parked apart before it is moved into place. The generator reuses the cell of an
# equal device, and Magic refuses to place a copy exactly on top of another.
proc pa::park {} {
    variable parked
    incr parked
    box values [expr {$parked * 200000}] 0 [expr {$parked * 200000}] 0
}

proc pa::device {name cell w l nf} {
    park
    magic::gencell sky130::$cell $name w $w l $l nf $nf guard 1
    select cell $name
    set b [box values]
    select clear
    return [dict create name $name w $w l $l nf $nf pitch [pitch $l] x 0.0 y 0.0 \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]]
}

proc pa::resistor {name l nx} {
    park
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name l $l nx $nx guard 1
    select cell $name
    set b [box values]
    select clear
    return [dict create name $name nx $nx pitch 6.21 x 0.0 y 0.0 \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]]
}

proc pa::put {device x y} {
    select cell [dict get $device name]
    set b [box values]
    move to [expr {[internal $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[internal $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
    dict set device x $x
    dict set device y $y
    return $device
}

proc pa::diff_x {device j} {
    expr {[dict get $device x] + ($j - [dict get $device nf] / 2.0) * [dict get $device pitch]}
}

proc pa::gate_x {device f} {
    expr {[dict get $device x] + ($f - ([dict get $device nf] - 1) / 2.0) * [dict get $device pitch]}
}

# side 1 is the top, -1 the bottom
proc pa::edge_y {device side offset} {
    expr {[dict get $device y] + $side * ([dict get $device w] / 2.0 + $offset)}
}

proc pa::ring_y {device side} {
    expr {[dict get $device y] + $side * ([dict get $device hh] - 0.265)}
}

proc pa::ring_x {device side} {
    expr {[dict get $device x] + $side * ([dict get $device hw] - 0.265)}
}

# A gate shorter than 0.26 um has one contact, at the top for odd fingers and at the bottom for even ones.
proc pa::has_pad {device f side} {
    if {[dict get $device l] >= 0.26} {return 1}
    expr {($f % 2 == 1) == ($side > 0)}
}

# ROUTING IN A STRIP

# DIFFUSION TO RAIL
proc pa::drop {device j y1 y2} {
    set x [diff_x $device $j]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    rect via1 [expr {$x - 0.13}] [expr {$low + 0.03}] [expr {$x + 0.13}] [expr {$high - 0.03}]
}

# GATE BAR AND DIODES
proc pa::bar {device side fingers {diodes {}}} {
    set half [expr {max([dict get $device l] / 2.0, 0.145) + 0.05}]
    set left 1e9
    set right -1e9
    foreach f $fingers {
        set left [expr {min($left, [gate_x $device $f] - $half)}]
        set right [expr {max($right, [gate_x $device $f] + $half)}]
    }
    foreach j $diodes {
        set x [diff_x $device $j]
        set left [expr {min($left, $x - 0.115)}]
        set right [expr {max($right, $x + 0.115)}]
        rect metal1 [expr {$x - 0.115}] [edge_y $device $side -0.1] \
            [expr {$x + 0.115}] [edge_y $device $side 0.2]
    }
    rect metal1 $left [edge_y $device $side 0.16] $right [edge_y $device $side 0.46]
}

# DUMMY GATE TO RING
proc pa::tie {device f side} {
    set x [gate_x $device $f]
    rect locali [expr {$x - 0.085}] [edge_y $device $side 0.2] \
        [expr {$x + 0.085}] [ring_y $device $side]
}

# A pair dummy gets its gate on the tail diffusion beside it (dir -1 left, 1 right), not on vss,
# because LVS drops a dummy only when its drain, gate and source are one net.
proc pa::short {device f side dir} {
    set x [gate_x $device $f]
    set xd [diff_x $device [expr {$dir < 0 ? $f : $f + 1}]]
    rect metal1 [expr {$xd + $dir * 0.115}] [edge_y $device $side 0.16] \
        [expr {$x - $dir * 0.145}] [edge_y $device $side 0.39]
    rect metal1 [expr {$xd - 0.115}] [edge_y $device $side -0.1] \
        [expr {$xd + 0.115}] [edge_y $device $side 0.2]
}

# GATE TO RAIL
proc pa::stub {device f side y1 y2} {
    set x [gate_x $device $f]
    set far [expr {$side > 0 ? max($y1, $y2) : min($y1, $y2)}]
    set centre [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x - 0.13}] [edge_y $device $side 0.275] [expr {$x + 0.13}] $far
    patch via1 $x $centre 0.26 0.26
}

proc pa::pin {port layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {lappend corners [expr {[internal $value] / 200.0}]}
    set ::pins(pa,$port) [list $layer {*}$corners]
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $port center $layer
}

# DRAWING

proc pa::draw {} {
    variable pair_w
    variable pair_l
    variable pair_nf
    variable tail_w
    variable tail_l
    variable tail_nf
    variable ref_nf
    variable load_l
    variable fol_w
    variable fol_l
    variable fol_nf
    variable sink_w
    variable sink_l
    variable sink_nf
    variable strap

    if {$pair_nf % 4 || $tail_nf % 4 || $ref_nf % 2 || $fol_nf % 2 || $sink_nf % 2} {
        error "pa: a finger count does not suit the interleaving"
    }
    if {$pair_w < 4.0 || $fol_w < 3.2 || $tail_w < 4.0 || $sink_w < 4.0} {
        error "pa: fingers too narrow for the rails drawn over them"
    }

    variable parked 0
    load pa -silent
    set saved_snap [snap]
    snap internal

    # DEVICES
    set pair_fingers [expr {2 * $pair_nf + 2}]
    set tail_fingers [expr {$tail_nf + $ref_nf + 2}]
    set sink_fingers [expr {$sink_nf + 1}]
    set pair [device pair sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l $pair_fingers]
    set tail [device tail sky130_fd_pr__nfet_01v8 $tail_w $tail_l $tail_fingers]
    set rep [device rep sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l 4]
    set load [resistor load $load_l 4]
    set fol(1) [device fol_p sky130_fd_pr__nfet_01v8_lvt $fol_w $fol_l $fol_nf]
    set fol(-1) [device fol_n sky130_fd_pr__nfet_01v8_lvt $fol_w $fol_l $fol_nf]
    set sink(1) [device sink_p sky130_fd_pr__nfet_01v8 $sink_w $sink_l $sink_fingers]
    set sink(-1) [device sink_n sky130_fd_pr__nfet_01v8 $sink_w $sink_l $sink_fingers]

    # FLOOR PLAN
        set pair_hw [dict get $pair hw]
    set tail_hw [dict get $tail hw]
    set tail_hh [dict get $tail hh]
    set load_hw [dict get $load hw]
    set load_hh [dict get $load hh]
    set fol_hw [dict get $fol(1) hw]
    set fol_hh [dict get $fol(1) hh]
    set sink_hw [dict get $sink(1) hw]
    set sink_hh [dict get $sink(1) hh]

    # LEFT CHANNEL
    set cursor [expr {-$pair_hw - 0.4}]
    set link_left [list [expr {$cursor - 1.0}] $cursor]
    set cursor [expr {$cursor - 1.5}]
    set inn_rel [list [expr {$cursor - 0.8}] $cursor]
    set cursor [expr {$cursor - 1.3}]
    set inp_rel [list [expr {$cursor - 0.8}] $cursor]
    set cursor [expr {min($cursor - 1.3, -$load_hw - 0.4)}]
    set vss_rel [list [expr {$cursor - 1.2}] $cursor]

    set xc [expr {max($tail_hw, -[lindex $vss_rel 0]) + 1.5}]
    set y_tail [expr {$strap + 0.3 + $tail_hh - 0.265}]
    set y_pair [expr {$y_tail + $tail_hh + 0.6 + $pair_w / 2.0 + 1.6}]
    set y_load [expr {$y_pair + $pair_w / 2.0 + 1.6 + 0.6 + $load_hh}]
    set head_bottom [expr {$y_load - $load_hh + 1.9125}]   ;# contact head centres
    set head_top [expr {$y_load + $load_hh - 1.9125}]
    set vdd_bottom [expr {$head_top - 1.0}]
    set height [expr {$vdd_bottom + $strap}]

    set link_x(-1) [list [expr {$xc + [lindex $link_left 0]}] [expr {$xc + [lindex $link_left 1]}]]
    set link_x(1) [list [expr {$xc - [lindex $link_left 1]}] [expr {$xc - [lindex $link_left 0]}]]
    set inn_x [list [expr {$xc + [lindex $inn_rel 0]}] [expr {$xc + [lindex $inn_rel 1]}]]
    set inp_x [list [expr {$xc + [lindex $inp_rel 0]}] [expr {$xc + [lindex $inp_rel 1]}]]
    set vss_x(-1) [list [expr {$xc + [lindex $vss_rel 0]}] [expr {$xc + [lindex $vss_rel 1]}]]
    set vss_x(1) [list [expr {$xc - [lindex $vss_rel 1]}] [expr {$xc - [lindex $vss_rel 0]}]]

    # RIGHT BLOCK
    # P above and N below the pair axis
    set channel [expr {$xc + $tail_hw + 0.6}]
    set out_x(1) [list $channel [expr {$channel + 1.0}]]
    set out_x(-1) [list [expr {$channel + 1.6}] [expr {$channel + 2.6}]]
    set vss_block [list [expr {$channel + 3.2}] [expr {$channel + 4.4}]]
    set vdd_block [list [expr {$channel + 5.0}] [expr {$channel + 6.2}]]
    set x_fol [expr {$channel + 6.8 + $fol_hw}]
    set x_sink [expr {$x_fol + $fol_hw + 1.2 + $sink_hw}]
    set width [expr {$x_sink + $sink_hw + 1.8}]
    set y_axis $y_pair
    set rise [expr {$sink_w / 2.0 + 1.71 - $fol_w / 2.0}]   ;# follower above its sink, monitor rails aligned

    set pair [put $pair $xc $y_pair]

    # replica of the pair between its tail link and the vss column
    set rep_hw [dict get $rep hw]
    set x_rep [expr {[lindex $link_x(1) 1] + 0.4 + $rep_hw}]
    if {$x_rep + $rep_hw > [lindex $vss_x(1) 0] - 0.4} {
        error "pa: no room for the replica beside the pair"
    }
    set rep [put $rep $x_rep $y_pair]
    set tail [put $tail $xc $y_tail]
    set load [put $load $xc $y_load]
    foreach s {1 -1} {
        set y_sink($s) [expr {$y_axis + $s * (0.3 + $sink_hh)}]
        set sink($s) [put $sink($s) $x_sink $y_sink($s)]
        set fol($s) [put $fol($s) $x_fol [expr {$y_sink($s) + $s * $rise}]]
    }
    set reach [expr {$rise + $sink_hh + 0.3 + $fol_w / 2.0 + 0.55}]
    if {$y_axis + $reach > $vdd_bottom - 0.5 || $y_axis - $reach < $strap + 0.5} {
        error "pa: the follower rows run into the straps"
    }

    # INPUT PAIR
    # units of two fingers around a shared tail diffusion, ABBA, a dummy at each end
    set pair_half [expr {$pair_w / 2.0}]
    set rail(outp) [list [expr {$y_pair + $pair_half - 1.1}] [expr {$y_pair + $pair_half - 0.1}]]
    set rail(tail) [list [expr {$y_pair - 0.5}] [expr {$y_pair + 0.5}]]
    set rail(outn) [list [expr {$y_pair - $pair_half + 0.1}] [expr {$y_pair - $pair_half + 1.1}]]
    set gate_rail(1,inp) [list [edge_y $pair 1 0.5] [edge_y $pair 1 0.9]]
    set gate_rail(1,inn) [list [edge_y $pair 1 1.2] [edge_y $pair 1 1.6]]
    set gate_rail(-1,inn) [list [edge_y $pair -1 0.9] [edge_y $pair -1 0.5]]
    set gate_rail(-1,inp) [list [edge_y $pair -1 1.6] [edge_y $pair -1 1.2]]

    set last [expr {$pair_fingers - 1}]
    foreach side {1 -1} {
        for {set f 1} {$f < $last} {incr f} {
            if {![has_pad $pair $f $side]} continue
            set unit [expr {($f - 1) / 2}]
            set net [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "inp" : "inn"}]
            stub $pair $f $side {*}$gate_rail($side,$net)
        }
        if {[has_pad $pair 0 $side]} {short $pair 0 $side -1}
        if {[has_pad $pair $last $side]} {short $pair $last $side 1}
    }
    for {set j 0} {$j <= $pair_fingers} {incr j} {
        if {$j % 2 == 0 && $j >= 2 && $j <= $pair_fingers - 2} {
            set unit [expr {$j / 2 - 1}]
            set net [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "outn" : "outp"}]
        } else {
            set net tail
        }
        drop $pair $j {*}$rail($net)
    }

    set pair_right [expr {[gate_x $pair $last] + 0.3}]
    rect metal2 [lindex $link_x(-1) 0] [lindex $rail(tail) 0] \
        [lindex $link_x(1) 1] [lindex $rail(tail) 1]
    foreach net {outp outn} {
        rect metal2 [expr {[diff_x $pair 0] - 0.2}] [lindex $rail($net) 0] \
            [lindex $out_x(-1) 1] [lindex $rail($net) 1]
    }
    rect metal2 0 [lindex $gate_rail(1,inp) 0] $pair_right [lindex $gate_rail(1,inp) 1]
    rect metal2 0 [lindex $gate_rail(-1,inn) 0] $pair_right [lindex $gate_rail(-1,inn) 1]
    rect metal2 [lindex $inn_x 0] [lindex $gate_rail(1,inn) 0] $pair_right [lindex $gate_rail(1,inn) 1]
    rect metal2 [lindex $inp_x 0] [lindex $gate_rail(-1,inp) 0] $pair_right [lindex $gate_rail(-1,inp) 1]

    # inputs joined top to bottom, pins on the left edge
    set inp_c [expr {([lindex $inp_x 0] + [lindex $inp_x 1]) / 2.0}]
    set inn_c [expr {([lindex $inn_x 0] + [lindex $inn_x 1]) / 2.0}]
    rect metal3 [lindex $inp_x 0] [lindex $gate_rail(-1,inp) 0] [lindex $inp_x 1] [lindex $gate_rail(1,inp) 1]
    rect metal3 [lindex $inn_x 0] [lindex $gate_rail(-1,inn) 0] [lindex $inn_x 1] [lindex $gate_rail(1,inn) 1]
    foreach side {1 -1} {
        foreach net {inp inn} {
            set yc [expr {([lindex $gate_rail($side,$net) 0] + [lindex $gate_rail($side,$net) 1]) / 2.0}]
            hop [set ${net}_c] $yc 0.7 0.28
        }
    }
    foreach {net side} {inp 1 inn -1} {
        set yc [expr {([lindex $gate_rail($side,$net) 0] + [lindex $gate_rail($side,$net) 1]) / 2.0}]
        hop 0.6 $yc 0.8 0.28
        rect metal3 0 [expr {$yc - 0.3}] 1.2 [expr {$yc + 0.3}]
        pin $net metal3 0 [expr {$yc - 0.3}] 1.2 [expr {$yc + 0.3}]
    }

    # TAIL MIRROR
    # tail units on both sides of the reference, a dummy at each end, gates on a bottom bar
    set tail_units [expr {($tail_nf + $ref_nf) / 2}]
    set ref_first [expr {$tail_nf / 4}]
    set ref_last [expr {$ref_first + $ref_nf / 2 - 1}]
    set tail_half [expr {$tail_w / 2.0}]
    set tail_rail(vss) [list [expr {$y_tail - $tail_half + 0.4}] [expr {$y_tail - 0.4}]]
    set tail_rail(tail) [list [expr {$y_tail + 0.4}] [expr {$y_tail + $tail_half - 0.4}]]
    set fingers {}
    for {set f 1} {$f < $tail_fingers - 1} {incr f} {lappend fingers $f}
    set refs {}
    for {set j 0} {$j <= $tail_fingers} {incr j} {
        set unit [expr {$j / 2 - 1}]
        if {$j % 2 == 0 && $j >= 2 && $j <= 2 * $tail_units} {
            if {$unit >= $ref_first && $unit <= $ref_last} {
                lappend refs $j
                continue
            }
            drop $tail $j {*}$tail_rail(tail)
        } else {
            drop $tail $j {*}$tail_rail(vss)
        }
    }
    bar $tail -1 $fingers
    tie $tail 0 1
    tie $tail [expr {$tail_fingers - 1}] 1
    rect metal2 [expr {[diff_x $tail 0] - 0.2}] [lindex $tail_rail(vss) 0] \
        [expr {[diff_x $tail $tail_fingers] + 0.2}] [lindex $tail_rail(vss) 1]

    # The tail rail is split over the reference drains, to leave the wide-metal spacing around their
    # via stack. Each half reaches the pair through its own link below.
    set ref_left [expr {[diff_x $tail [expr {[lindex $refs 0] - 2}]] + 0.2}]
    set ref_right [expr {[diff_x $tail [expr {[lindex $refs end] + 2}]] - 0.2}]
    rect metal2 [expr {[diff_x $tail 0] - 0.2}] [lindex $tail_rail(tail) 0] \
        $ref_left [lindex $tail_rail(tail) 1]
    rect metal2 $ref_right [lindex $tail_rail(tail) 0] \
        [expr {[diff_x $tail $tail_fingers] + 0.2}] [lindex $tail_rail(tail) 1]

    # tail node up to the pair on both sides
    foreach s {1 -1} {
        set x1 [lindex $link_x($s) 0]
        set x2 [lindex $link_x($s) 1]
        set xm [expr {($x1 + $x2) / 2.0}]
        rect metal3 $x1 [expr {$y_tail + 1.0}] $x2 [expr {$y_pair + 0.45}]
        hop $xm [expr {$y_tail + 2.0}] 0.9 1.0
        hop $xm $y_pair 0.9 0.8
    }

    # bias input down through the vss strap
    set ibias_x [list [expr {$xc - 0.4}] [expr {$xc + 0.4}]]
    set bar_y [edge_y $tail -1 0.36]
    stack $xc $bar_y
    rect metal3 [lindex $ibias_x 0] 0 [lindex $ibias_x 1] [expr {$bar_y + 0.25}]
    pin ibias metal3 [lindex $ibias_x 0] 0 [lindex $ibias_x 1] 1.0

    # REPLICA
    # dummy, xrepp (inp), xrepn (inn), dummy, drains on ibias and the shared source on refx
    set rep_rail(ibias) [list [expr {$y_pair + 0.3}] [expr {$y_pair + 1.1}]]
    set rep_rail(refx) [list [expr {$y_pair - 1.1}] [expr {$y_pair - 0.3}]]
    foreach {f side net} {1 1 inp 2 -1 inn} {
        stub $rep $f $side {*}$gate_rail($side,$net)
        rect metal2 $pair_right [lindex $gate_rail($side,$net) 0] \
            [expr {[gate_x $rep $f] + 0.3}] [lindex $gate_rail($side,$net) 1]
    }
    foreach side {1 -1} {
        if {[has_pad $rep 0 $side]} {short $rep 0 $side -1}
        if {[has_pad $rep 3 $side]} {short $rep 3 $side 1}
    }
    for {set j 0} {$j <= 4} {incr j} {
        drop $rep $j {*}$rep_rail([expr {$j == 2 ? "refx" : "ibias"}])
    }
    foreach net {ibias refx} {
        rect metal2 [expr {[diff_x $rep 0] - 0.2}] [lindex $rep_rail($net) 0] \
            [expr {[diff_x $rep 4] + 0.2}] [lindex $rep_rail($net) 1]
    }

    # reference drain in the tail rail's gap, across under the link and up to refx
    set x_refx [diff_x $rep 0]
    set y_ref [expr {$y_tail + 0.2}]
    foreach j $refs {
        stack [diff_x $tail $j] $y_ref
    }
    rect metal3 [expr {[diff_x $tail [lindex $refs 0]] - 0.25}] [expr {$y_ref - 0.3}] \
        [expr {$x_refx + 0.4}] [expr {$y_ref + 0.3}]
    rect metal3 [expr {$x_refx - 0.4}] [expr {$y_ref - 0.3}] \
        [expr {$x_refx + 0.4}] [lindex $rep_rail(refx) 1]
    hop $x_refx [expr {$y_pair - 0.7}] 0.6 0.5

    # replica drains down to the gate bar
    set x_drain [diff_x $rep 4]
    hop $x_drain [expr {$y_pair + 0.7}] 0.6 0.5
    rect metal3 [expr {$x_drain - 0.4}] [expr {$bar_y - 0.25}] \
        [expr {$x_drain + 0.4}] [lindex $rep_rail(ibias) 1]
    stack $x_drain $bar_y

    # tail ring onto the vss strap
    foreach s {1 -1} {
        set x [expr {$xc + $s * ($tail_hw - 2.5)}]
        set y [ring_y $tail -1]
        tap $x $y
        rect metal1 [expr {$x - 0.145}] [expr {$strap - 0.5}] [expr {$x + 0.145}] $y
        patch via1 $x [expr {$strap - 0.32}] 0.26 0.26
    }

    # LOADS
    # dummy, rlp (outp), rln (outn), dummy
    foreach {index net} {1 outp 2 outn} {
        set x [expr {$xc + ($index - 1.5) * [dict get $load pitch]}]
        rect metal3 [expr {$x - 0.5}] [lindex $rail(outn) 0] [expr {$x + 0.5}] [expr {$head_bottom + 0.5}]
        hop $x [expr {([lindex $rail($net) 0] + [lindex $rail($net) 1]) / 2.0}] 0.9 0.7
        patch metal1 $x $head_bottom 0.9 0.9
        patch metal2 $x $head_bottom 1.0 1.0
        patch via1 $x $head_bottom 0.8 0.8
        patch via2 $x $head_bottom 0.8 0.8
    }
    foreach index {0 3} {
        set x [expr {$xc + ($index - 1.5) * [dict get $load pitch]}]
        rect metal1 [expr {$x - 1.0}] $head_bottom [expr {$x + 1.0}] $head_top
    }
    for {set index 0} {$index < 4} {incr index} {
        set x [expr {$xc + ($index - 1.5) * [dict get $load pitch]}]
        patch via1 $x $head_top 4.8 1.5
        patch metal2 $x $head_top 5.0 1.7
        patch via2 $x [expr {$head_top + 0.1}] 4.6 1.2
    }

    # vss up the left block, taps on the pair and load rings
    # On the right the pair's ring reaches the column through the replica's ring, which stands between.
    foreach s {1 -1} {
        set x1 [lindex $vss_x($s) 0]
        set x2 [lindex $vss_x($s) 1]
        set xm [expr {($x1 + $x2) / 2.0}]
        rect metal3 $x1 0 $x2 [expr {$y_load + 0.4}]
        hop $xm [expr {$y_tail - $tail_half / 2.0}] 1.0 1.0
        foreach device [list $pair $load] y [list [expr {$y_pair + ($pair_half - 0.6) / 2.0}] $y_load] {
            set x [ring_x $device $s]
            tap $x $y
            if {$s > 0 && [dict get $device name] eq "pair"} {
                set x_ring [ring_x $rep -1]
                tap $x_ring $y
                rect metal1 $x [expr {$y - 0.15}] $x_ring [expr {$y + 0.15}]
                set x [ring_x $rep 1]
                tap $x $y
            }
            rect metal1 $x [expr {$y - 0.15}] $xm [expr {$y + 0.15}]
            stack $xm $y
        }
    }

    # FOLLOWERS AND SINKS
    set sink_half [expr {$sink_w / 2.0}]
    foreach s {1 -1} {
        set out [expr {$s > 0 ? "outp" : "outn"}]
        set mon [expr {$s > 0 ? "monp" : "monn"}]
        set yf [dict get $fol($s) y]
        set ys [dict get $sink($s) y]
        set fol_half [expr {$fol_w / 2.0}]

        set mon_rail [list [expr {$yf - $s * ($fol_half - 0.2)}] [expr {$yf - $s * 0.3}]]
        set vdd_rail [list [expr {$yf + $s * 0.3}] [expr {$yf + $s * ($fol_half - 0.2)}]]
        set vss_rail [list [expr {$ys - $s * ($sink_half - 0.4)}] \
            [expr {$ys + $s * ($rise - $fol_hh - 0.35)}]]
        set outer_rail [list [edge_y $fol($s) $s 0.15] [edge_y $fol($s) $s 0.55]]
        set inner_rail [list [edge_y $fol($s) [expr {-$s}] 0.15] [edge_y $fol($s) [expr {-$s}] 0.55]]

        # follower diffusions, monitor at even and vdd at odd positions
        for {set j 0} {$j <= $fol_nf} {incr j} {
            if {$j % 2} {drop $fol($s) $j {*}$vdd_rail} else {drop $fol($s) $j {*}$mon_rail}
        }
        foreach side {1 -1} {
            set fingers {}
            for {set f 0} {$f < $fol_nf} {incr f} {
                if {[has_pad $fol($s) $f $side]} {lappend fingers $f}
            }
            bar $fol($s) $side $fingers
            foreach f $fingers {patch via1 [gate_x $fol($s) $f] [edge_y $fol($s) $side 0.31] 0.26 0.26}
        }

        # sink with the monitor reference (P) or a dummy (N) as its first finger
        set fingers {}
        for {set f 1} {$f < $sink_fingers} {incr f} {lappend fingers $f}
        if {$s > 0} {
            bar $sink($s) [expr {-$s}] [concat 0 $fingers] 0
        } else {
            bar $sink($s) [expr {-$s}] $fingers
            tie $sink($s) 0 $s
            drop $sink($s) 0 {*}$vss_rail
        }
        for {set j 1} {$j <= $sink_fingers} {incr j} {
            if {$j % 2} {drop $sink($s) $j {*}$vss_rail} else {drop $sink($s) $j {*}$mon_rail}
        }

        # rails
        rect metal2 [lindex $vss_block 0] [lindex $vss_rail 0] \
            [expr {[diff_x $sink($s) $sink_fingers] + 0.2}] [lindex $vss_rail 1]
        rect metal2 [expr {[diff_x $fol($s) 0] - 0.2}] [lindex $mon_rail 0] $width [lindex $mon_rail 1]
        rect metal2 [lindex $vdd_block 0] [lindex $vdd_rail 0] \
            [expr {[diff_x $fol($s) $fol_nf] + 0.2}] [lindex $vdd_rail 1]
        rect metal2 [lindex $out_x(1) 0] [lindex $outer_rail 0] $width [lindex $outer_rail 1]
        rect metal2 [lindex $out_x(1) 0] [lindex $inner_rail 0] \
            [expr {[gate_x $fol($s) [expr {$fol_nf - 1}]] + 0.3}] [lindex $inner_rail 1]

        # output from the pair to the follower gates
        set x1 [lindex $out_x($s) 0]
        set x2 [lindex $out_x($s) 1]
        set xm [expr {($x1 + $x2) / 2.0}]
        set y_from [expr {([lindex $rail($out) 0] + [lindex $rail($out) 1]) / 2.0}]
        rect metal3 $x1 [expr {$y_from - $s * 0.4}] $x2 [lindex $outer_rail 1]
        hop $xm $y_from 0.9 0.7
        foreach r [list $inner_rail $outer_rail] {
            hop $xm [expr {([lindex $r 0] + [lindex $r 1]) / 2.0}] 0.9 0.28
        }

        # vdd and vss joins
        set xv [expr {([lindex $vdd_block 0] + [lindex $vdd_block 1]) / 2.0}]
        hop $xv [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] 1.1 1.0
        set xs [expr {([lindex $vss_block 0] + [lindex $vss_block 1]) / 2.0}]
        hop $xs [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] 1.1 1.0

        # rings
        set y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
        set x [ring_x $sink($s) -1]
        tap $x $y
        rect metal1 [expr {$x - 0.8}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        patch via1 [expr {$x - 0.6}] $y 0.26 0.26
        set x [dict get $fol($s) x]
        set y [ring_y $fol($s) [expr {-$s}]]
        set edge [lindex $vss_rail 1]
        tap $x $y
        rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$edge - $s * 0.33}]
        patch via1 $x [expr {$edge - $s * 0.17}] 0.26 0.26

        # pins on the right edge
        foreach net [list $out $mon] r [list $outer_rail $mon_rail] {
            set yc [expr {([lindex $r 0] + [lindex $r 1]) / 2.0}]
            hop [expr {$width - 0.6}] $yc 0.8 0.28
            rect metal3 [expr {$width - 1.2}] [expr {$yc - 0.3}] $width [expr {$yc + 0.3}]
            pin $net metal3 [expr {$width - 1.2}] [expr {$yc - 0.3}] $width [expr {$yc + 0.3}]
        }
    }

    # monitor bias across the axis and down to its pin
    set slab_left [expr {[gate_x $sink(1) 1] - 0.25}]
    set slab_right [expr {[gate_x $sink(1) $sink_nf] + 0.25}]
    rect metal1 $slab_left [edge_y $sink(-1) 1 0.16] $slab_right [edge_y $sink(1) -1 0.16]
    set ibm_c [expr {$slab_left + 0.65}]
    set ibm_x [list [expr {$ibm_c - 0.4}] [expr {$ibm_c + 0.4}]]
    stack $ibm_c $y_axis
    rect metal3 [lindex $ibm_x 0] 0 [lindex $ibm_x 1] [expr {$y_axis + 0.25}]
    pin ibias_mon metal3 [lindex $ibm_x 0] 0 [lindex $ibm_x 1] 1.0

    # channel verticals for vdd and vss
    rect metal3 [lindex $vdd_block 0] [expr {[dict get $fol(-1) y] - $fol_w / 2.0}] \
        [lindex $vdd_block 1] $height
    rect metal3 [lindex $vss_block 0] 0 [lindex $vss_block 1] \
        [expr {$y_sink(1) + 0.1}]

    # STRAPS
    rect metal2 0 0 $width $strap
    set pieces [list 0 [expr {[lindex $ibias_x 0] - 1.0}] \
        [expr {[lindex $ibias_x 1] + 1.0}] [expr {[lindex $ibm_x 0] - 1.0}] \
        [expr {[lindex $ibm_x 1] + 1.0}] $width]
    set widest {}
    set widest_span 0
    foreach {x1 x2} $pieces {
        rect metal3 $x1 0 $x2 $strap
        rect via2 [expr {$x1 + 0.3}] 0.3 [expr {$x2 - 0.3}] [expr {$strap - 0.3}]
        if {$x2 - $x1 > $widest_span} {
            set widest_span [expr {$x2 - $x1}]
            set widest [list $x1 0 $x2 $strap]
        }
    }
    pin vss metal3 {*}$widest

    rect metal2 0 $vdd_bottom $width $height
    rect metal3 0 $vdd_bottom $width $height
    rect via2 0.3 [expr {$vdd_bottom + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]
    pin vdd metal3 0 $vdd_bottom $width $height

    select clear
    box values 0 0 0 0
    snap $saved_snap
}
