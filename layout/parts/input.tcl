namespace eval input {
    # DEVICE SIZES
    variable pair_w 5.0          ;# input pair finger width
    variable pair_l 0.15
    variable pair_nf 16          ;# fingers a side, two to a device
    variable tail_w 10.0         ;# tail and reference finger width
    variable tail_l 0.5
    variable tail_nf 40          ;# fingers a tail
    variable tail_group 4        ;# fingers to a tail device
    variable ref_nf 2
    variable res_l 1.0           ;# degeneration resistor, w = 5.73

    # SPACING
    variable gap 0.35            ;# diffusion to diffusion between devices
    variable pair_gap 2.6        ;# center gap of the pair row, holds the crossovers
    variable tap_space 0.8       ;# device diffusion to guard ring
    variable vss_w 4.0           ;# vss bus along the bottom
    variable strap 2.0           ;# metal3 verticals of sp, sn, outp and outn
    variable out_x 3.5           ;# outp and outn verticals from the axis
    variable source_x 4.5        ;# inner sp and sn verticals
    variable source_x2 7.5       ;# outer sp and sn verticals

    # SET BY THE GENERATORS
    variable edge 0.145          ;# diffusion edge to contact center
    variable column 0.115        ;# half width of a metal1 contact column
    variable pad_y 0.16          ;# diffusion edge to metal1 gate pad
    variable pad_h 0.23
    variable poly_top 0.44       ;# diffusion edge to end of a contacted gate
    variable poly_bottom 0.13    ;# diffusion edge to end of a bare gate
    variable head 2.16           ;# contact head of a res_high_po

    variable axis 0.0
    variable at
}

proc input::sizes {} {
    foreach name [info vars [namespace current]::*] {
        uplevel 1 [list variable [namespace tail $name]]
    }
}

# GEOMETRY

proc input::i {um} {
    return "[expr {round($um * 200.0)}]i"
}

proc input::round3 {um} {
    return [expr {round($um * 1000.0) / 1000.0}]
}

# Coordinates are in um from the axis of symmetry
proc input::rect {layer x0 y0 x1 y1} {
    variable axis
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [i [expr {$x0 + $axis}]] [i $y0] [i [expr {$x1 + $axis}]] [i $y1]
    paint $layer
}

# Each via is painted as one area, which Magic cuts into an array. Metal1 is
# extended along y and metal2 along x to give the wider enclosure on one side,
# which suits the vertical metal1 and horizontal metal2 used throughout.
proc input::via1 {x0 y0 x1 y1} {
    rect m1 $x0 [expr {min($y0, $y1) - 0.04}] $x1 [expr {max($y0, $y1) + 0.04}]
    rect m2 [expr {min($x0, $x1) - 0.04}] $y0 [expr {max($x0, $x1) + 0.04}] $y1
    rect via1 $x0 $y0 $x1 $y1
}

proc input::via2 {x0 y0 x1 y1} {
    rect m2 [expr {min($x0, $x1) - 0.05}] $y0 [expr {max($x0, $x1) + 0.05}] $y1
    rect m3 [expr {min($x0, $x1) - 0.05}] [expr {min($y0, $y1) - 0.05}] \
        [expr {max($x0, $x1) + 0.05}] [expr {max($y0, $y1) + 0.05}]
    rect via2 $x0 $y0 $x1 $y1
}

proc input::shift {dx dy} {
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
}

# Width of a generated MOS, so that a row can be planned before it is drawn.
# A contact sits half a gate plus 0.145 um from each finger, on the 5 nm grid,
# and short multi-finger gates count as 0.185 um.
proc input::mos_width {l nf} {
    variable edge
    set half [expr {$nf > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
    set offset [expr {round(($half + $edge) * 200.0 + 1e-6) / 200.0}]
    return [expr {2 * $offset * $nf + 2 * $edge}]
}

# DEVICES

# Place a generated MOS with its diffusion centered on (x, y) and return the
# x of its contact columns, left to right. Every device here has a gate pad on
# top, which fixes the diffusion center against the bounding box.
proc input::device {name type x y w l nf args} {
    variable axis
    variable edge
    variable poly_top
    variable poly_bottom

    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 {*}$args
    set saved [units]
    units internal
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) / 200.0}]
    set height [expr {($ury - $lly) / 200.0}]
    set bottom [expr {[dict exists $args botc] && [dict get $args botc] == 0 ? $poly_bottom : $poly_top}]
    if {abs($width - [mos_width $l $nf]) > 0.003 || abs($height - $w - $poly_top - $bottom) > 0.003} {
        units {*}$saved
        error "input: $name came out [format {%.3f x %.3f} $width $height] um, not as planned"
    }
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {$ury - ($w / 2.0 + $poly_top) * 200.0}]
    shift [expr {round(($x + $axis) * 200.0 - $cx)}] [expr {round($y * 200.0 - $cy)}]
    units {*}$saved
    select clear

    set pitch [expr {($width - 2 * $edge) / $nf}]
    set left [expr {$x - $width / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$left + $edge + $k * $pitch}]
    }
    return $columns
}

# Ptap ring with its metal1, on vss
proc input::ring {x0 y0 x1 y1} {
    set t 0.41
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $t}] \
                           $x0 [expr {$y1 - $t}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $t}] $y1 \
                           [expr {$x1 - $t}] $y0 $x1 $y1] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
        set a [expr {$a + 0.12}]
        set b [expr {$b + 0.12}]
        set c [expr {$c - 0.12}]
        set d [expr {$d - 0.12}]
        rect psc $a $b $c $d
        rect mcon $a $b $c $d
    }
}

# Two metal2 tracks that change sides at the axis. The upper left track meets
# the lower right one over a metal3 jumper and the lower left track meets the
# upper right one through a metal2 jog, so the two nets are mirror images.
# The caller runs the upper left track to -reach, the lower left and upper
# right tracks to the axis, and the lower right track from +reach.
proc input::crossover {upper lower jog} {
    lassign $upper u0 u1
    lassign $lower l0 l1
    set half [expr {$jog / 2.0}]
    set reach [expr {$half + 0.3}]
    set land 0.7
    rect m2 -$half $l0 $half $u1
    via2 [expr {-$reach - $land + 0.06}] [expr {$u0 + 0.06}] [expr {-$reach - 0.06}] [expr {$u1 - 0.06}]
    via2 [expr {$reach + 0.06}] [expr {$l0 + 0.06}] [expr {$reach + $land - 0.06}] [expr {$l1 - 0.06}]
    rect m3 [expr {-$reach - $land}] $u0 $half $u1
    rect m3 -$half $l0 $half $u1
    rect m3 -$half $l0 [expr {$reach + $land}] $l1
    return $reach
}

proc input::swap {kind} {
    return [expr {$kind eq "A" ? "B" : "A"}]
}

# FLOORPLAN
# The axis of symmetry is vertical, with the tails along the bottom, the
# degeneration resistor on the axis above them and the pair on top.

proc input::plan {} {
    sizes

    # Row widths
    set at(group_w) [mos_width $tail_l $tail_group]
    set at(ref_w) [mos_width $tail_l $ref_nf]
    set at(tail_dummy_w) [mos_width $tail_l 1]
    set at(groups) [expr {$tail_nf / $tail_group}]
    set at(tail_half) [expr {$at(ref_w) / 2.0 + $at(groups) * ($gap + $at(group_w)) + $gap + $at(tail_dummy_w)}]
    set at(tail_real) [expr {$at(tail_half) - $at(tail_dummy_w) - $gap}]
    set at(tail_ring) [expr {$at(tail_half) + $tap_space + 0.41}]
    set at(half_width) [expr {$at(tail_ring) + 0.3}]

    set at(pair_dev_w) [mos_width $pair_l 2]
    set at(pair_dummy_w) [mos_width $pair_l 1]
    set at(pair_devices) [expr {$pair_nf / 2}]
    set at(pair_real) [expr {$pair_gap / 2.0 + $at(pair_devices) * ($at(pair_dev_w) + $gap) - $gap}]
    set at(pair_half) [expr {$at(pair_real) + $gap + $at(pair_dummy_w)}]
    set at(inner_loop) [expr {$at(pair_half) + 0.5}]
    set at(outer_loop) [expr {$at(pair_half) + 1.3}]
    set at(pair_ring) [expr {$at(pair_half) + 2.71}]

    # Heights
    set at(tail_bottom) [expr {$vss_w + 0.8}]
    set at(tail_top) [expr {$at(tail_bottom) + $tail_w}]
    set at(tail_y) [expr {$at(tail_bottom) + $tail_w / 2.0}]
    set at(strip) [list [expr {$at(tail_top) + $pad_y}] [expr {$at(tail_top) + 0.62}]]
    set at(tail_ring_top) [expr {$at(tail_top) + $poly_top + 0.66 + 0.41}]
    set at(res_y) [expr {$at(tail_ring_top) + 1.2 + 5.73 / 2.0}]
    set at(pair_ring_bottom) [expr {$at(res_y) + 5.73 / 2.0 + 1.2}]
    set at(pair_bottom) [expr {$at(pair_ring_bottom) + 2.61}]
    set at(pair_top) [expr {$at(pair_bottom) + $pair_w}]
    set at(pair_y) [expr {$at(pair_bottom) + $pair_w / 2.0}]
    set at(pair_ring_top) [expr {$at(pair_top) + 2.61}]
    set at(top) [expr {$at(pair_ring_top) + 0.3}]

    # Gate tracks above and below the pair, t1 and b1 nearest the devices
    set top $at(pair_top)
    set bottom $at(pair_bottom)
    set at(t1) [list [expr {$top + 0.7}] [expr {$top + 1.1}]]
    set at(t2) [list [expr {$top + 1.4}] [expr {$top + 1.8}]]
    set at(b1) [list [expr {$bottom - 1.1}] [expr {$bottom - 0.7}]]
    set at(b2) [list [expr {$bottom - 1.8}] [expr {$bottom - 1.4}]]

    # Drain and source tracks across the pair, drains on top
    set track [expr {($pair_w - 0.2 - 3 * 0.3) / 4.0}]
    set y [expr {$top - 0.1}]
    foreach name {d1 d2 s1 s2} {
        set at($name) [list [expr {$y - $track}] $y]
        set y [expr {$y - $track - 0.3}]
    }

    # Drain tracks across the tails, in the upper part of the diffusion
    set y [expr {$at(tail_top) - 0.1}]
    set at(y1) [list [expr {$y - $strap}] $y]
    set at(y2) [list [expr {$y - 2 * $strap - 0.5}] [expr {$y - $strap - 0.5}]]
}

# TAILS AND REFERENCE
# From the left end in: dummy, P N P N ..., the reference on the axis, then
# ... N P N P and a dummy. Even columns are sources and drop to the vss bus,
# odd columns are drains on the tracks. Gates have pads on top only, so the
# sources are free to leave downwards.
proc input::draw_tails {} {
    sizes

    set track_of {left,P y1 left,N y2 right,P y2 right,N y1}
    set pad_half [expr {max(0.145, ($tail_l - 0.04) / 2.0)}]
    set drop [expr {$at(tail_bottom) + 0.2}]
    foreach side {left right} sign {-1 1} {
        set cursor [expr {$at(ref_w) / 2.0 + $gap}]
        for {set g 0} {$g < $at(groups)} {incr g} {
            set kind [expr {$g % 2 == 0 ? "N" : "P"}]
            set x [expr {$sign * ($cursor + $at(group_w) / 2.0)}]
            set columns [device tail_${side}_$g sky130_fd_pr__nfet_01v8 $x $at(tail_y) \
                             $tail_w $tail_l $tail_group botc 0]
            lassign $at([dict get $track_of $side,$kind]) y0 y1
            set k 0
            foreach c $columns {
                if {$k % 2 == 0} {
                    rect m1 [expr {$c - $column}] $vss_w [expr {$c + $column}] $drop
                } else {
                    via1 [expr {$c - 0.13}] [expr {$y0 + 0.06}] [expr {$c + 0.13}] [expr {$y1 - 0.06}]
                }
                incr k
            }
            set cursor [expr {$cursor + $at(group_w) + $gap}]
        }
        set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
        set end [expr {$sign < 0 ? [lindex $columns 0] : [lindex $columns end]}]
        set at(strip_$side) [expr {$end - $sign * ($pitch / 2.0 - $pad_half)}]

        # Dummy with its gate tied down to one of its own columns
        set x [expr {$sign * ($cursor + $at(tail_dummy_w) / 2.0)}]
        set columns [device tail_dummy_$side sky130_fd_pr__nfet_01v8 $x $at(tail_y) \
                         $tail_w $tail_l 1 botc 0]
        foreach c $columns {
            rect m1 [expr {$c - $column}] $vss_w [expr {$c + $column}] $drop
        }
        rect m1 [expr {[lindex $columns 0] - $column}] [expr {$at(tail_top) - 0.3}] \
            [expr {[lindex $columns 1] + $column}] [expr {$at(tail_top) + $pad_y + $pad_h}]
    }

    set columns [device reference sky130_fd_pr__nfet_01v8 0 $at(tail_y) $tail_w $tail_l $ref_nf botc 0]
    set k 0
    foreach c $columns {
        if {$k % 2 == 0} {
            rect m1 [expr {$c - $column}] $vss_w [expr {$c + $column}] $drop
        } else {
            rect m1 [expr {$c - $column}] [expr {$at(tail_top) - 0.2}] [expr {$c + $column}] [lindex $at(strip) 0]
        }
        incr k
    }

    # Gate strip on ibias, out to the left edge on metal2
    lassign $at(strip) s0 s1
    rect m1 $at(strip_left) $s0 $at(strip_right) $s1
    set at(ibias) [list [expr {$s0 + 0.06}] [expr {$s1 - 0.06}]]
    lassign $at(ibias) g0 g1
    via1 $at(strip_left) $g0 [expr {$at(strip_left) + 0.5}] $g1
    rect m2 -$at(half_width) $g0 [expr {$at(strip_left) + 0.54}] $g1
    rect m2 -$at(half_width) [expr {$g0 - 0.3}] [expr {-$at(half_width) + 1.0}] [expr {$g0 + 0.7}]

    # Drain tracks, sides swapped at the axis
    set reach [crossover $at(y1) $at(y2) 1.0]
    foreach sign {-1 1} {
        set outer [expr {$sign * $at(tail_real)}]
        rect m2 [expr {$sign > 0 ? 0 : -$reach}] [lindex $at(y1) 0] $outer [lindex $at(y1) 1]
        rect m2 [expr {$sign > 0 ? $reach : 0}] [lindex $at(y2) 0] $outer [lindex $at(y2) 1]
    }
}

# INPUT PAIR
# Right half from the axis out: A B B A B A A B ..., and the left half is its
# mirror image with A and B exchanged. A is xinp (outn, inp, sp), B is xinn.
# Each device has two fingers, drain in the middle and sources at the edges.
proc input::draw_pair {} {
    sizes

    set pattern {A B B A B A A B}
    set tracks {
        left,A  {d1 s1 t2 b2}
        left,B  {d2 s2 t1 b1}
        right,A {d2 s2 t1 b1}
        right,B {d1 s1 t2 b2}
    }
    set pad_half [expr {max(0.145, ($pair_l - 0.04) / 2.0)}]
    set top $at(pair_top)
    set bottom $at(pair_bottom)
    foreach side {left right} sign {-1 1} {
        set cursor [expr {$pair_gap / 2.0}]
        for {set p 0} {$p < $at(pair_devices)} {incr p} {
            set kind [lindex $pattern [expr {$p % 8}]]
            if {$side eq "left"} {set kind [swap $kind]}
            lassign [dict get $tracks $side,$kind] drain source gate_top gate_bottom
            set x [expr {$sign * ($cursor + $at(pair_dev_w) / 2.0)}]
            lassign [device pair_${side}_$p sky130_fd_pr__nfet_01v8_lvt $x $at(pair_y) \
                         $pair_w $pair_l 2] c0 c1 c2
            lassign $at($source) y0 y1
            foreach c [list $c0 $c2] {
                via1 [expr {$c - 0.13}] $y0 [expr {$c + 0.13}] $y1
            }
            lassign $at($drain) y0 y1
            via1 [expr {$c1 - 0.13}] $y0 [expr {$c1 + 0.13}] $y1

            # The generator contacts the right finger on top and the left one below
            set f [expr {($c1 + $c2) / 2.0}]
            lassign $at($gate_top) y0 y1
            rect m1 [expr {$f - $pad_half}] [expr {$top + $pad_y}] [expr {$f + $pad_half}] $y1
            via1 [expr {$f - 0.13}] [expr {$y0 + 0.04}] [expr {$f + 0.13}] [expr {$y1 - 0.04}]
            set f [expr {($c0 + $c1) / 2.0}]
            lassign $at($gate_bottom) y0 y1
            rect m1 [expr {$f - $pad_half}] $y0 [expr {$f + $pad_half}] [expr {$bottom - $pad_y}]
            via1 [expr {$f - 0.13}] [expr {$y0 + 0.04}] [expr {$f + 0.13}] [expr {$y1 - 0.04}]

            set cursor [expr {$cursor + $at(pair_dev_w) + $gap}]
        }

        # Dummy with gate pads and columns capped together and tied to the ring
        set x [expr {$sign * ($cursor + $at(pair_dummy_w) / 2.0)}]
        lassign [device pair_dummy_$side sky130_fd_pr__nfet_01v8_lvt $x $at(pair_y) \
                     $pair_w $pair_l 1] c0 c1
        set x0 [expr {$c0 - $column}]
        set x1 [expr {$c1 + $column}]
        rect m1 $x0 [expr {$top - 0.3}] $x1 [expr {$top + $pad_y + $pad_h}]
        rect m1 $x0 [expr {$bottom - $pad_y - $pad_h}] $x1 [expr {$bottom + 0.3}]
        rect m1 [expr {$sign > 0 ? $x0 : $x1}] [expr {$at(pair_y) - 0.5}] \
            [expr {$sign * $at(pair_ring)}] [expr {$at(pair_y) + 0.5}]
    }

    # Drain and top gate tracks swap sides at the axis, the others stop short
    set drain_reach [crossover $at(d1) $at(d2) 1.0]
    set gate_reach [crossover $at(t2) $at(t1) 0.6]
    foreach sign {-1 1} {
        set outer [expr {$sign * ($at(pair_real) + 0.1)}]
        rect m2 [expr {$sign > 0 ? 0 : -$drain_reach}] [lindex $at(d1) 0] $outer [lindex $at(d1) 1]
        rect m2 [expr {$sign > 0 ? $drain_reach : 0}] [lindex $at(d2) 0] $outer [lindex $at(d2) 1]
        foreach name {s1 s2} {
            rect m2 [expr {$sign * 0.3}] [lindex $at($name) 0] $outer [lindex $at($name) 1]
        }

        # Gate tracks looped round each end, inp and inn out on the outer loops
        set inner [expr {$sign * $at(inner_loop)}]
        set outer [expr {$sign * $at(outer_loop)}]
        set inner_end [expr {$inner + $sign * 0.4}]
        set outer_end [expr {$outer + $sign * 0.4}]
        rect m2 [expr {$sign > 0 ? 0 : -$gate_reach}] [lindex $at(t2) 0] $outer_end [lindex $at(t2) 1]
        rect m2 [expr {$sign > 0 ? $gate_reach : 0}] [lindex $at(t1) 0] $inner_end [lindex $at(t1) 1]
        rect m2 [expr {$sign * 0.3}] [lindex $at(b1) 0] $inner_end [lindex $at(b1) 1]
        rect m2 [expr {$sign * 0.3}] [lindex $at(b2) 0] $outer_end [lindex $at(b2) 1]
        rect m2 $inner [lindex $at(b1) 0] $inner_end [lindex $at(t1) 1]
        rect m2 $outer [lindex $at(b2) 0] $outer_end [lindex $at(t2) 1]
        set edge_x [expr {$sign * $at(half_width)}]
        rect m2 [expr {$outer + $sign * 0.2}] [expr {$at(pair_y) - 0.2}] $edge_x [expr {$at(pair_y) + 0.2}]
        rect m2 [expr {$edge_x - $sign * 1.0}] [expr {$at(pair_y) - 0.5}] $edge_x [expr {$at(pair_y) + 0.5}]
    }
}

# VERTICALS
# outn leaves the upper left drain track and outp the upper right one. sp
# comes down on the inner left and outer right verticals, sn on the inner
# right and outer left, each landing on its own tracks in both rows.
proc input::draw_verticals {} {
    sizes

    set half [expr {$strap / 2.0}]
    lassign $at(d1) y0 y1
    foreach sign {-1 1} {
        set x [expr {$sign * $out_x}]
        via2 [expr {$x - $half + 0.05}] [expr {$y0 + 0.06}] [expr {$x + $half - 0.05}] [expr {$y1 - 0.06}]
        rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $at(top)
    }

    foreach {x upper lower} [list -$source_x s1 y1 $source_x s1 y1 -$source_x2 s2 y2 $source_x2 s2 y2] {
        foreach name [list $upper $lower] {
            lassign $at($name) y0 y1
            via2 [expr {$x - $half + 0.05}] [expr {$y0 + 0.06}] [expr {$x + $half - 0.05}] [expr {$y1 - 0.06}]
        }
        rect m3 [expr {$x - $half}] [lindex $at($lower) 0] [expr {$x + $half}] [lindex $at($upper) 1]
    }
}

# DEGENERATION RESISTOR
# Turned to lie along x, so that its left head meets sp and its right head sn
proc input::draw_resistor {} {
    sizes

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 degeneration l $res_l guard 0
    select cell degeneration
    rotate 90
    set saved [units]
    units internal
    select cell degeneration
    lassign [box values] llx lly urx ury
    shift [expr {round($axis * 200.0 - ($llx + $urx) / 2.0)}] \
        [expr {round($at(res_y) * 200.0 - ($lly + $ury) / 2.0)}]
    units {*}$saved
    select clear

    set end [expr {($urx - $llx) / 400.0}]
    set half [expr {$strap / 2.0}]
    set y0 [expr {$at(res_y) - 0.5}]
    set y1 [expr {$at(res_y) + 0.5}]
    foreach sign {-1 1} {
        set x0 [expr {$sign * ($end - $head + 0.26)}]
        set x1 [expr {$sign * ($end - 0.3)}]
        via1 $x0 $y0 $x1 $y1
        rect m2 $x1 $y0 [expr {$sign * ($source_x + $half)}] $y1
        via2 [expr {$sign * ($source_x - $half + 0.05)}] [expr {$y0 + 0.06}] \
            [expr {$sign * ($source_x + $half - 0.05)}] [expr {$y1 - 0.06}]
    }
}

# PORTS

proc input::pin {name layer x0 y0 x1 y1} {
    variable axis
    box values [i [expr {$x0 + $axis}]] [i $y0] [i [expr {$x1 + $axis}]] [i $y1]
    label $name c $layer
    port make
    set ::pins(input,$name) [list $layer [round3 [expr {$x0 + $axis}]] [round3 $y0] \
                                 [round3 [expr {$x1 + $axis}]] [round3 $y1]]
}

proc input::draw {} {
    sizes

    load input -silent
    plan
    set axis $at(half_width)

    # Guard rings and the vss bus
    set width $at(half_width)
    ring -$at(tail_ring) [expr {$vss_w / 2.0 - 0.205}] $at(tail_ring) $at(tail_ring_top)
    ring -$at(pair_ring) $at(pair_ring_bottom) $at(pair_ring) $at(pair_ring_top)
    foreach sign {-1 1} {
        set x [expr {$sign * $at(pair_ring)}]
        rect m1 $x [expr {$at(tail_ring_top) - 0.41}] [expr {$x - $sign * 0.41}] $at(pair_ring_bottom)
    }
    rect m1 -$width 0 $width $vss_w
    rect m2 -$width 0 $width $vss_w
    foreach {y0 y1} [list 0.3 [expr {$vss_w / 2.0 - 0.5}] [expr {$vss_w / 2.0 + 0.5}] [expr {$vss_w - 0.3}]] {
        rect via1 [expr {0.3 - $width}] $y0 [expr {$width - 0.3}] $y1
    }

    draw_tails
    draw_pair
    draw_verticals
    draw_resistor

    set half [expr {$strap / 2.0}]
    set top $at(top)
    set y $at(pair_y)
    lassign $at(ibias) g0 g1
    pin outn metal3 [expr {-$out_x - $half}] [expr {$top - 1.5}] [expr {-$out_x + $half}] $top
    pin outp metal3 [expr {$out_x - $half}] [expr {$top - 1.5}] [expr {$out_x + $half}] $top
    pin inp metal2 -$width [expr {$y - 0.5}] [expr {1.0 - $width}] [expr {$y + 0.5}]
    pin inn metal2 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    pin ibias metal2 -$width [expr {$g0 - 0.3}] [expr {1.0 - $width}] [expr {$g0 + 0.7}]
    pin vss metal2 -$width 0 $width $vss_w
    box values 0 0 0 0
}
