namespace eval units {
    # DEVICE SIZES
    variable load_w 8.0             ;# um, one finger
    variable load_l 0.35
    variable load_nf 4
    variable switch_p_w 5.0
    variable switch_p_l 0.35
    variable switch_p_nf 4
    variable switch_n_w 3.0
    variable switch_n_l 0.15
    variable r1_l 20.0
    variable fixed_r1_l 6.0
    variable inv_n_w 0.42
    variable inv_p_w 0.84
    variable inv_l 0.15

    # FLOORPLAN
    # Top row, slots 1 to 8. The bottom row is the top row turned by 180 degrees
    # about the array center with the sides swapped, so unit k of side P and unit k
    # of side N are point-symmetric. The centroids of the two sides are mirror
    # images about the center, and meet there at codes 3 and 7 only.
    variable top_row {P6 N4 N3 PF P1 N2 N5 P7}
    variable strap_w 4.0            ;# vdd metal3 strap of each row
    variable center_gap 4.0         ;# room for the outp and outn exits
    variable exit_offset 1.0        ;# exits from the center line
    variable bus_offset 3.2         ;# out buses from the channel center
    variable bus_w 0.6
    variable track 0.6              ;# channel and fan pitch
    variable margin 0.1

    variable frame {0 0 0}
    variable geo
    variable plan
}

# UNITS AND FRAMES

proc units::i {value} {
    return "[expr {round($value * 200.0)}]i"
}

proc units::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Unit frames are either upright at (ox, oy) or turned by 180 degrees about (ox, oy).
proc units::at {x y} {
    variable frame
    lassign $frame ox oy turned
    if {$turned} {
        return [list [expr {$ox - $x}] [expr {$oy - $y}]]
    }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc units::local_y {y} {
    variable frame
    lassign $frame ox oy turned
    if {$turned} {
        return [expr {$oy - $y}]
    }
    return [expr {$y - $oy}]
}

proc units::rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box [i [expr {min($ax, $bx)}]] [i [expr {min($ay, $by)}]] \
        [i [expr {max($ax, $bx)}]] [i [expr {max($ay, $by)}]]
    paint $layer
}

proc units::mcon {x y {w 0.17} {h 0.17}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect locali [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    rect metal1 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] \
        [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    rect mcon [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc units::via1 {x y {w 0.26} {h 0.26}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $hw - 0.03}] [expr {$y - $hh - 0.03}] \
            [expr {$x + $hw + 0.03}] [expr {$y + $hh + 0.03}]
    }
    rect via1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc units::via2 {x y {w 0.28} {h 0.28}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect metal2 [expr {$x - $hw - 0.045}] [expr {$y - $hh - 0.045}] \
        [expr {$x + $hw + 0.045}] [expr {$y + $hh + 0.045}]
    rect metal3 [expr {$x - $hw - 0.03}] [expr {$y - $hh - 0.03}] \
        [expr {$x + $hw + 0.03}] [expr {$y + $hh + 0.03}]
    rect via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc units::pin {name layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
    label $name c $layer
    set ::pins(units,$name) [list $layer $x1 $y1 $x2 $y2]
}

# DEVICE GEOMETRY
# Each device is measured once on a cell of its own, so the wiring follows the
# generator when a size changes.

proc units::measure {cell layer x1 y1 x2 y2} {
    load $cell -silent
    select clear
    box [i $x1] [i $y1] [i $x2] [i $y2]
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

proc units::outline {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    set fx [expr {$x2 / 200.0}]
    set fy [expr {$y2 / 200.0}]
    # ring centerline from the fixed box, well or pwell 0.265 um beyond it
    return [list fx $fx fy $fy hx [expr {$fx + 0.265}] hy [expr {$fy + 0.265}]]
}

proc units::mos {gen w l nf contacts} {
    set params [list w $w l $l nf $nf guard 1]
    if {$contacts eq "bottom"} {
        lappend params topc 0 botc 1
    } else {
        lappend params topc 1 botc 0
    }
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    set geometry [outline $cell]
    set pitch [expr {$l + 2.0 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set fy [dict get $geometry fy]
    lassign [measure $cell metal1 [expr {$x0 - 0.01}] -$fy [expr {$x0 + 0.01}] $fy] \
        - c1 - c2
    set xg [expr {$x0 + $pitch / 2.0}]
    lassign [measure $cell metal1 [expr {$xg - 0.01}] -$fy [expr {$xg + 0.01}] $fy] \
        - g1 - g2
    dict set geometry gen $gen
    dict set geometry params $params
    dict set geometry pitch $pitch
    dict set geometry nf $nf
    foreach key {c1 c2 g1 g2} {
        dict set geometry $key [set $key]
    }
    return $geometry
}

proc units::resistor {l} {
    set gen sky130_fd_pr__res_high_po_0p35
    set params [list l $l guard 1]
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    set geometry [outline $cell]
    set fy [dict get $geometry fy]
    lassign [measure $cell metal1 -0.01 0 0.01 $fy] - t1 - t2
    lassign [measure $cell metal1 -0.01 -$fy 0.01 0] - b1 - b2
    dict set geometry gen $gen
    dict set geometry params $params
    foreach key {t1 t2 b1 b2} {
        dict set geometry $key [set $key]
    }
    return $geometry
}

# Column i of a device centered at xc.
proc units::col {device xc index} {
    variable geo
    set g [dict get $geo $device]
    return [expr {$xc + ($index - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc units::g {device key} {
    variable geo
    return [dict get $geo $device $key]
}

# The box is set to the fixed box's corner, so the device origin lands on (x, y).
# Turning by 180 degrees keeps the bounding box, which is centered on the origin.
proc units::place {name device x y} {
    variable frame
    variable geo
    set g [dict get $geo $device]
    lassign [at $x $y] gx gy
    set px [expr {$gx - [dict get $g fx]}]
    set py [expr {$gy - [dict get $g fy]}]
    box [i $px] [i $py] [i $px] [i $py]
    magic::gencell sky130::[dict get $g gen] $name {*}[dict get $g params]
    if {[lindex $frame 2]} {
        select cell $name
        clockwise 180
    }
    select clear
}

# PLAN

proc units::prepare {} {
    variable geo
    variable plan
    variable margin
    variable strap_w
    variable center_gap
    variable track
    foreach name {load_w load_l load_nf switch_p_w switch_p_l switch_p_nf
                  switch_n_w switch_n_l r1_l fixed_r1_l inv_n_w inv_p_w inv_l} {
        variable $name
    }

    set geo [dict create]
    dict set geo load [mos sky130_fd_pr__pfet_01v8_lvt $load_w $load_l $load_nf bottom]
    dict set geo swp [mos sky130_fd_pr__pfet_01v8_lvt $switch_p_w $switch_p_l $switch_p_nf bottom]
    dict set geo swn [mos sky130_fd_pr__nfet_01v8_lvt $switch_n_w $switch_n_l 1 bottom]
    dict set geo r1 [resistor $r1_l]
    dict set geo r1fixed [resistor $fixed_r1_l]
    dict set geo invn [mos sky130_fd_pr__nfet_01v8 $inv_n_w $inv_l 1 top]
    dict set geo invp [mos sky130_fd_pr__pfet_01v8 $inv_p_w $inv_l 1 top]

    # unit columns: R1 on the left, load, switch pfet and switch nfet stacked on the right
    set nf [g swp nf]
    set xr [expr {$margin + [g r1 hx]}]
    set device_hx [expr {max([g load hx], [g swp hx])}]
    set xd [expr {$xr + [g r1 hx] + 0.2 + $device_hx}]
    set xn [expr {[col swp $xd [expr {$nf - 1}]] - [g swn pitch] / 2.0}]
    set width [expr {ceil(($xd + $device_hx + 0.3) * 20.0) / 20.0}]

    # 1.3 um between the two n-wells of a unit
    set yn [expr {$margin + [g swn hy]}]
    set ys [expr {$yn + [g swn hy] + 0.1 + [g swp hy]}]
    set yl [expr {$ys + [g swp hy] + 1.3 + [g load hy]}]
    set stack_top [expr {$yl + [g load hy]}]
    set head [expr {$margin + [g r1 hy] + ([g r1 t1] + [g r1 t2]) / 2.0}]
    set height [expr {max($stack_top + 0.6, $margin + 2.0 * [g r1 hy] + 0.1, $head + 0.8)}]
    set height [expr {max(ceil($height * 20.0) / 20.0, $strap_w + 0.5)}]

    # gate line of a unit, where the bottom head of R1 and the nfet's left column overlap
    set head_low [expr {$margin + [g r1 hy] + [g r1 b1]}]
    set head_high [expr {$margin + [g r1 hy] + [g r1 b2]}]
    set low [expr {max($head_low, $yn + [g swn c1])}]
    set high [expr {min($head_high, $yn + [g swn c2])}]
    if {$high - $low < 0.3} {
        error "units: R1 head and switch nfet column do not overlap"
    }
    set y_gate [snap [expr {($low + $high) / 2.0}]]

    # channel: vss line, 14 code lines, vss line
    set channel [expr {0.9 + 13 * $track + 0.15 + 0.3 + 0.45}]

    # inverter column, fan and array, from the left edge
    set xa [expr {1.15 + [g invn fx]}]
    set xb [expr {$xa + [g invn hx] + 0.1 + [g invp hx]}]
    set fan0 [expr {$xb + [g invp hx] + 0.45}]
    set x0 [snap [expr {$fan0 + 13 * $track + 0.65}]]

    set yb [expr {1.6 + $height}]
    set yt [expr {$yb + $channel}]
    set xc [expr {$x0 + (10 * $width + $center_gap) / 2.0}]
    set yc [expr {($yt + $yb) / 2.0}]

    set plan [dict create xr $xr xd [snap $xd] xn [snap $xn] yn $yn ys $ys yl $yl \
        width $width height $height y_gate $y_gate channel $channel \
        xa $xa xb $xb fan0 $fan0 x0 $x0 yb $yb yt $yt xc $xc yc $yc]
}

proc units::p {key} {
    variable plan
    return [dict get $plan $key]
}

proc units::slot_x {slot} {
    variable center_gap
    set x [expr {[p x0] + $slot * [p width]}]
    if {$slot >= 5} {
        set x [expr {$x + $center_gap}]
    }
    return $x
}

# Channel tracks from the top: code1 codeb1 code2 codeb2 ... code7 codeb7.
proc units::line_y {net} {
    variable track
    if {[regexp {^codeb([1-7])$} $net - k]} {
        set index [expr {2 * ($k - 1) + 1}]
    } elseif {[regexp {^code([1-7])$} $net - k]} {
        set index [expr {2 * ($k - 1)}]
    } else {
        error "units: no channel track for $net"
    }
    return [expr {[p yt] - 0.9 - $index * $track}]
}

proc units::bus_y {side} {
    variable bus_offset
    if {$side eq "P"} {
        return [expr {[p yc] + $bus_offset}]
    }
    return [expr {[p yc] - $bus_offset}]
}

# UNIT
# kind is switched, fixed or dummy. Coordinates are those of an upright unit in
# the top row, with the channel below y = 0.

proc units::unit {slot turned kind side code} {
    variable frame
    variable strap_w
    if {$turned} {
        set frame [list [expr {2.0 * [p xc] - [slot_x $slot]}] [expr {2.0 * [p yc] - [p yt]}] 1]
        set name b$slot
    } else {
        set frame [list [slot_x $slot] [p yt] 0]
        set name t$slot
    }
    set resistor [expr {$kind eq "fixed" ? "r1fixed" : "r1"}]
    set xr [p xr]
    set xd [p xd]
    set xn [p xn]
    set yn [p yn]
    set ys [p ys]
    set yl [p yl]
    set y_gate [p y_gate]
    set nl [g load nf]
    set ns [g swp nf]
    set yr [expr {[margin] + [g $resistor hy]}]

    place ${name}_r1 $resistor $xr $yr
    place ${name}_load load $xd $yl
    place ${name}_swp swp $xd $ys
    place ${name}_swn swn $xn $yn

    # LOAD GATE BAR
    rect metal1 [expr {[col load $xd 0] - 0.115}] [expr {$yl + [g load g1]}] \
        [expr {[col load $xd $nl] + 0.115}] [expr {$yl + [g load g2]}]

    # LOAD SOURCES AND WELL TO VDD
    set ring [expr {$yl + [g load fy]}]
    set vdd_low [expr {$yl + [g load c2] + 0.15}]
    set vdd_high [expr {$ring + 0.145}]
    set bar_x1 [expr {$xd - [g load fx] - 0.085}]
    set bar_x2 [expr {$xd + [g load fx] + 0.085}]
    set cut_x1 [expr {$xd - [g load fx] + 0.2}]
    set cut_x2 [expr {$xd + [g load fx] - 0.2}]
    rect metal1 $bar_x1 $vdd_low $bar_x2 $vdd_high
    rect metal2 $bar_x1 $vdd_low $bar_x2 $vdd_high
    rect locali $cut_x1 [expr {$ring - 0.085}] $cut_x2 [expr {$ring + 0.085}]
    rect mcon $cut_x1 [expr {$ring - 0.085}] $cut_x2 [expr {$ring + 0.085}]
    rect via1 $cut_x1 [expr {$vdd_low + 0.105}] $cut_x2 [expr {$vdd_low + 0.365}]

    # When R1 sets the row height, the strap no longer covers the vdd bar, so a riser at
    # the unit edge reaches it. Hanging the load under the strap would put out below vdd.
    set strap_low [expr {[p height] - $strap_w}]
    if {$vdd_low - 0.1 >= $strap_low} {
        rect via2 $cut_x1 [expr {$vdd_low + 0.095}] $cut_x2 [expr {$vdd_low + 0.375}]
    } else {
        set riser [expr {$xd + [g load fx] + 0.15}]
        rect metal2 [expr {$riser - 0.2}] $vdd_low [expr {$riser + 0.2}] [expr {$strap_low + 1.2}]
        via2 $riser [expr {$strap_low + 0.5}]
        via2 $riser [expr {$strap_low + 0.95}]
    }
    for {set index 0} {$index <= $nl} {incr index 2} {
        set x [col load $xd $index]
        rect metal1 [expr {$x - 0.115}] [expr {$yl + [g load c2] - 0.01}] \
            [expr {$x + 0.115}] [expr {$vdd_low + 0.01}]
    }

    # OUT STRIPES
    # load drains and switch pfet drains on metal2, joined in the gap between the wells
    set out_top [expr {$yl + [g load c2] - 0.07}]
    set link [expr {($ys + [g swp hy] + $yl - [g load hy]) / 2.0}]
    set link_x1 [expr {min([col load $xd 1], [col swp $xd 1]) - 0.15}]
    set link_x2 [expr {max([col load $xd [expr {$nl - 1}]], [col swp $xd [expr {$ns - 1}]]) + 0.15}]
    rect metal2 $link_x1 [expr {$link - 0.15}] $link_x2 [expr {$link + 0.15}]
    for {set index 1} {$index < $nl} {incr index 2} {
        set x [col load $xd $index]
        via1 $x [expr {$yl + ([g load c1] + [g load c2]) / 2.0}] \
            0.26 [expr {[g load c2] - [g load c1] - 0.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$link - 0.15}] [expr {$x + 0.15}] $out_top
    }
    set switch_low [expr {$ys + [g swp c1] + 0.07}]
    for {set index 1} {$index < $ns} {incr index 2} {
        set x [col swp $xd $index]
        via1 $x [expr {$ys + ([g swp c1] + [g swp c2]) / 2.0}] \
            0.26 [expr {[g swp c2] - [g swp c1] - 0.2}]
        rect metal2 [expr {$x - 0.15}] $switch_low [expr {$x + 0.15}] [expr {$link + 0.15}]
    }

    # OUT TO R1
    # The bridge runs 1 um below the vdd bar to keep the out lines off vdd.
    set head [expr {$yr + ([g $resistor t1] + [g $resistor t2]) / 2.0}]
    set bridge_x2 [expr {[col load $xd [expr {$nl - 1}]] + 0.15}]
    set bridge_low [expr {$out_top - 1.3}]
    set bridge_high [expr {$out_top - 1.0}]
    rect metal2 [expr {$xr - 0.15}] $bridge_low $bridge_x2 $bridge_high
    rect metal2 [expr {$xr - 0.15}] [expr {min($bridge_low, $head - 0.16)}] \
        [expr {$xr + 0.15}] [expr {max($bridge_high, $head + 0.16)}]
    via1 $xr $head

    # SWITCH PFET
    # sources and its own well tie to the gate node, which climbs to the load gate bar
    set well [expr {$ys + [g swp fy]}]
    for {set index 0} {$index <= $ns} {incr index 2} {
        set x [col swp $xd $index]
        rect metal1 [expr {$x - 0.115}] [expr {$ys + [g swp c2] - 0.01}] \
            [expr {$x + 0.115}] [expr {$yl + [g load g1] + 0.01}]
        mcon $x $well
    }
    set code_y [expr {$ys + ([g swp g1] + [g swp g2]) / 2.0}]
    set code_x [col swp $xd $ns]
    set code_jog [expr {$xd + [g swp fx] + 0.05}]
    rect metal1 [expr {[col swp $xd 0] - 0.115}] [expr {$ys + [g swp g1]}] \
        [expr {$code_x + 0.115}] [expr {$ys + [g swp g2]}]
    via1 $code_x $code_y

    # GATE NODE
    set gate_x [col swp $xd 0]
    set gate_top [expr {$ys + [g swp c1] + 0.46}]
    via1 $gate_x [expr {$ys + [g swp c1] + 0.3}]
    via1 $gate_x $y_gate
    if {$kind eq "dummy"} {
        set gate_end [expr {$gate_x + 0.16}]
        set gate_top [expr {$vdd_low + 0.1}]
    } else {
        set gate_end [expr {$xn - [g swn pitch] / 2.0 + 0.115}]
    }
    rect metal2 [expr {$gate_x - 0.15}] [expr {$y_gate - 0.16}] [expr {$gate_x + 0.15}] $gate_top
    rect metal1 [expr {$xr - 0.125}] [expr {$y_gate - 0.15}] $gate_end [expr {$y_gate + 0.15}]

    # SUBSTRATE TIES
    set nring [expr {$yn - [g swn fy]}]
    set rring [expr {$yr - [g $resistor fy]}]
    rect metal1 [expr {$xn - 0.36}] -0.4 [expr {$xn + 0.36}] [expr {$nring + 0.145}]
    mcon $xn $nring 0.6 0.17
    rect metal1 [expr {$xr - 0.26}] -0.4 [expr {$xr + 0.26}] [expr {$rring + 0.145}]
    mcon $xr $rring 0.4 0.17

    # SWITCH NFET
    set out_x [col swp $xd [expr {$ns - 1}]]
    set codeb_x [col swp $xd 1]
    set codeb_y [expr {$yn + ([g swn g1] + [g swn g2]) / 2.0}]
    switch $kind {
        dummy {
            # every terminal on vss
            rect metal1 [expr {$xn - [g swn pitch] / 2.0 - 0.115}] [expr {$nring - 0.145}] \
                [expr {$xn + [g swn pitch] / 2.0 + 0.115}] [expr {$yn + [g swn c1] + 0.2}]
        }
        fixed {
            # held open, gate on vss
            rect metal1 [expr {$xn - 0.145}] [expr {$nring - 0.145}] \
                [expr {$xn + 0.145}] [expr {$yn + [g swn g2]}]
        }
        default {
            rect metal1 [expr {$codeb_x - 0.16}] [expr {$yn + [g swn g1]}] \
                [expr {$xn + 0.145}] [expr {$yn + [g swn g2]}]
            via1 $codeb_x $codeb_y
        }
    }
    if {$kind ne "dummy"} {
        set x [expr {$xn + [g swn pitch] / 2.0}]
        via1 $x [expr {$yn + ([g swn c1] + [g swn c2]) / 2.0}] \
            0.26 [expr {[g swn c2] - [g swn c1] - 0.2}]
    }

    # DROPS AND TIES BY KIND
    if {$kind eq "dummy"} {
        # gate node and out join vdd
        rect metal2 [expr {$xr - 0.15}] $bridge_low $bridge_x2 [expr {$vdd_low + 0.1}]
    } else {
        set bus [local_y [bus_y $side]]
        rect metal2 [expr {$out_x - 0.15}] [expr {$bus - 0.185}] [expr {$out_x + 0.15}] $switch_low
        via2 $out_x $bus
    }
    # The code column steps out to the unit edge, clear of the out drop.
    if {$kind ne "dummy"} {
        rect metal2 [expr {$code_x - 0.15}] [expr {$code_y - 0.15}] \
            [expr {$code_jog + 0.15}] [expr {$code_y + 0.15}]
    }
    if {$kind eq "switched"} {
        set line [local_y [line_y code$code]]
        rect metal2 [expr {$code_jog - 0.15}] [expr {$line - 0.16}] \
            [expr {$code_jog + 0.15}] [expr {$code_y + 0.15}]
        via1 $code_jog $line
        set line [local_y [line_y codeb$code]]
        rect metal2 [expr {$codeb_x - 0.15}] [expr {$line - 0.16}] \
            [expr {$codeb_x + 0.15}] [expr {$codeb_y + 0.16}]
        via1 $codeb_x $line
    } elseif {$kind eq "fixed"} {
        # switch pfet gate on vdd
        rect metal2 [expr {$code_jog - 0.15}] [expr {$code_y - 0.15}] \
            [expr {$code_jog + 0.15}] [expr {$vdd_low + 0.1}]
    } else {
        rect metal2 [expr {$code_x - 0.15}] [expr {$code_y - 0.16}] \
            [expr {$code_x + 0.15}] [expr {$vdd_low + 0.1}]
    }
}

proc units::margin {} {
    variable margin
    return $margin
}

# CODE INVERTERS

proc units::inverters {} {
    variable frame
    variable track
    set frame {0 0 0}
    set xa [p xa]
    set xb [p xb]
    set x_mid [snap [expr {($xa + $xb) / 2.0}]]
    set step [expr {2.0 * [g invp hy] + 0.2}]

    # shared heights, relative to the device origins
    set out [snap [expr {(max([g invn c1], [g invp c1]) + min([g invn c2], [g invp c2])) / 2.0}]]
    set gate_low [expr {min([g invn g1], [g invp g1])}]
    set gate_high [expr {max([g invn g2], [g invp g2])}]
    set in [snap [expr {max(($gate_low + $gate_high) / 2.0, $out + 0.46)}]]
    set gate_high [expr {max($gate_high, $in + 0.16)}]
    set pin [expr {([g invn g1] + [g invn g2]) / 2.0}]
    set tie [expr {$out - 0.7}]

    set stubs {}
    for {set k 1} {$k <= 7} {incr k} {
        set y [snap [expr {[p yc] + (4 - $k) * $step}]]
        place inv${k}_n invn $xa $y
        place inv${k}_p invp $xb $y

        # OUTPUT
        rect metal1 [expr {$xa + [g invn pitch] / 2.0 - 0.115}] [expr {$y + $out - 0.15}] \
            [expr {$xb - [g invp pitch] / 2.0 + 0.115}] [expr {$y + $out + 0.15}]
        via1 $x_mid [expr {$y + $out}]

        # INPUT
        rect metal1 [expr {$xa - 0.145}] [expr {$y + [g invn g1]}] \
            [expr {$x_mid + 0.16}] [expr {$y + [g invn g2]}]
        rect metal1 [expr {$x_mid - 0.16}] [expr {$y + [g invp g1]}] \
            [expr {$xb + 0.145}] [expr {$y + [g invp g2]}]
        rect metal1 [expr {$x_mid - 0.16}] [expr {$y + $gate_low}] \
            [expr {$x_mid + 0.16}] [expr {$y + $gate_high}]
        via1 $x_mid [expr {$y + $in}]
        rect metal1 0.14 [expr {$y + [g invn g1]}] $xa [expr {$y + [g invn g2]}]
        via1 0.3 [expr {$y + $pin}]
        pin code$k metal2 0 [expr {$y + $pin - 0.3}] 0.6 [expr {$y + $pin + 0.3}]

        # SOURCES
        set ring_n [expr {$xa - [g invn fx]}]
        rect metal1 [expr {$ring_n - 0.16}] [expr {$y + $out - 0.15}] \
            [expr {$xa - [g invn pitch] / 2.0 + 0.115}] [expr {$y + $out + 0.15}]
        mcon $ring_n [expr {$y + $out}]
        via1 $ring_n [expr {$y + $out}]
        set ring_p [expr {$xb + [g invp fx]}]
        rect metal1 [expr {$xb + [g invp pitch] / 2.0 - 0.115}] [expr {$y + $out - 0.15}] \
            [expr {$ring_p + 0.16}] [expr {$y + $out + 0.15}]
        rect metal1 [expr {$ring_p - 0.16}] [expr {$y + $tie - 0.16}] \
            [expr {$ring_p + 0.16}] [expr {$y + $out + 0.15}]
        mcon $ring_p [expr {$y + $tie}]
        via1 $ring_p [expr {$y + $tie}]
        via2 $ring_p [expr {$y + $tie}]

        lappend stubs code$k [expr {$y + $in}] codeb$k [expr {$y + $out}]
    }
    set top_inverter [snap [expr {[p yc] + 3 * $step}]]
    set bottom_inverter [snap [expr {[p yc] - 3 * $step}]]

    # one n-well for the pfet column, which keeps the tap rings apart
    rect nwell [expr {$xb - [g invp hx]}] [expr {$bottom_inverter - [g invp hy]}] \
        [expr {$xb + [g invp hx]}] [expr {$top_inverter + [g invp hy]}]
    dict set ::units::plan vss_low [expr {$bottom_inverter + $out - 0.16}]
    fan $stubs $x_mid
}

# FAN
# Each stub runs on metal2 to a metal1 column of its own, which meets its channel
# track. A track must never start left of a column whose span it crosses, so the
# columns are ordered by those crossings.

proc units::fan {stubs x_from} {
    variable track
    set nets {}
    dict for {net y} $stubs {
        lappend nets $net
        set stub($net) $y
        set line($net) [line_y $net]
    }
    foreach a $nets {
        set before($a) {}
    }
    foreach a $nets {
        set low [expr {min($stub($a), $line($a)) - 0.45}]
        set high [expr {max($stub($a), $line($a)) + 0.45}]
        foreach b $nets {
            if {$a ne $b && $line($b) > $low && $line($b) < $high} {
                lappend before($b) $a
            }
        }
    }
    set order {}
    set left $nets
    while {[llength $left] > 0} {
        set next ""
        foreach b $left {
            set ready 1
            foreach a $before($b) {
                if {[lsearch -exact $order $a] < 0} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $b
                break
            }
        }
        if {$next eq ""} {
            error "units: the fan has crossing tracks"
        }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }

    set end [slot_x 9]
    set position 0
    foreach net $order {
        set x [snap [expr {[p fan0] + $position * $track}]]
        incr position
        rect metal2 $x_from [expr {$stub($net) - 0.15}] [expr {$x + 0.15}] [expr {$stub($net) + 0.15}]
        via1 $x $stub($net)
        rect metal1 [expr {$x - 0.15}] [expr {min($stub($net), $line($net)) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($stub($net), $line($net)) + 0.15}]
        rect metal1 [expr {$x - 0.15}] [expr {$line($net) - 0.15}] $end [expr {$line($net) + 0.15}]
    }
}

# DRAW

proc units::draw {} {
    variable frame
    variable top_row
    variable strap_w
    variable bus_w
    variable exit_offset
    prepare
    load units -silent

    # UNITS
    for {set slot 0} {$slot <= 9} {incr slot} {
        if {$slot == 0 || $slot == 9} {
            unit $slot 0 dummy - -
            unit $slot 1 dummy - -
            continue
        }
        set entry [lindex $top_row [expr {$slot - 1}]]
        set side [string index $entry 0]
        set other [expr {$side eq "P" ? "N" : "P"}]
        set code [string range $entry 1 end]
        if {$code eq "F"} {
            unit $slot 0 fixed $side -
            unit $slot 1 fixed $other -
        } else {
            unit $slot 0 switched $side $code
            unit $slot 1 switched $other $code
        }
    }

    inverters
    set frame {0 0 0}

    set x0 [p x0]
    set x10 [slot_x 10]
    set xc [p xc]
    set yc [p yc]
    set yb [p yb]
    set yt [p yt]
    set top [expr {$yt + [p height]}]
    set bottom [expr {$yb - [p height]}]
    set x_strap [expr {[p xb] + [g invp fx] - 1.0}]

    # CHANNEL VSS
    foreach y [list [expr {$yt - 0.25}] [expr {$yb + 0.25}]] {
        rect metal1 $x0 [expr {$y - 0.2}] [expr {$x10 + 3.3}] [expr {$y + 0.2}]
        via1 [expr {$x10 + 3.0}] $y
    }

    # OUT BUSES AND EXITS
    # The buses sit near opposite edges of the channel and the exits are spaced well
    # apart, to keep the coupling between outp and outn low. The two exits are drawn
    # to the same length and height, so outn's runs on 6.4 um past its own bus up to
    # outp's. From bus to pin, outp's path is 35.15 um and outn's 28.75 um.
    set bus_top [bus_y P]
    foreach side {P N} {
        set y [bus_y $side]
        rect metal3 [slot_x 1] [expr {$y - $bus_w / 2.0}] [slot_x 9] [expr {$y + $bus_w / 2.0}]
    }
    foreach side {P N} sign {-1 1} {
        set x [expr {$xc + $sign * $exit_offset}]
        rect metal2 [expr {$x - 0.2}] 0.2 [expr {$x + 0.2}] [expr {$bus_top + 0.2}]
        via2 $x [bus_y $side]
        via2 $x 0.5
        pin out[string tolower $side] metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }

    # VDD STRAPS
    # The bottom strap is split where the exits pass.
    set split [expr {$exit_offset + 1.0}]
    rect metal3 $x_strap $bottom [expr {$xc - $split}] [expr {$bottom + $strap_w}]
    rect metal3 [expr {$xc + $split}] $bottom [expr {$x10 + 2.3}] [expr {$bottom + $strap_w}]
    rect metal3 $x_strap $bottom [expr {$x_strap + 2.0}] $top
    rect metal3 [expr {$x10 + 0.3}] $bottom [expr {$x10 + 2.3}] $top
    pin vdd metal3 $x_strap [expr {$top - $strap_w}] [expr {$x10 + 2.3}] $top

    # VSS
    rect metal2 0.9 [p vss_low] 1.4 [expr {$top - 0.1}]
    rect metal2 0.9 [expr {$top - 0.5}] [expr {$x10 + 3.3}] [expr {$top - 0.1}]
    pin vss metal2 [expr {$x10 + 2.7}] $bottom [expr {$x10 + 3.3}] [expr {$top - 0.1}]

    select clear
}
