set here [file dirname [file normalize [info script]]]
foreach part {units input pa} {
    source [file join $here parts $part.tcl]
}

namespace eval core {
    variable channel 14.0           ;# between the input pair's top and the unit array
    variable pa_gap 12.0            ;# between the input pair and the post-amplifier
    variable track 1.0              ;# width of the eqp and eqn tracks
    variable rail 4.0               ;# vss rail along the bottom
    variable reach 6.0              ;# port stubs below the bottom rail
    variable origin
    variable size
}

# GEOMETRY

proc core::i {um} {
    return "[expr {round($um * 200.0)}]i"
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# A via painted over an area is cut into an array by Magic, so each stack is one rectangle per layer.
proc core::via {type x1 y1 x2 y2} {
    set below [dict get {via2 metal2 via3 metal3} $type]
    set above [dict get {via2 metal3 via3 metal4} $type]
    rect $below [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $above [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $type $x1 $y1 $x2 $y2
}

proc core::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# PARTS

proc core::measure {part} {
    variable size
    load $part -silent
    select top cell
    set saved [units]
    units internal
    lassign [box values] x1 y1 x2 y2
    units {*}$saved
    set size($part) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc core::place {part x y} {
    variable origin
    variable size
    lassign $size($part) x1 y1
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $part
    set origin($part) [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

# A pin of a placed part, in the top cell's coordinates
proc core::pin {part port} {
    variable origin
    lassign $::pins($part,$port) layer x1 y1 x2 y2
    lassign $origin($part) dx dy
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc core::center {part port} {
    lassign [pin $part $port] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# FLOORPLAN

proc core::floorplan {} {
    variable channel
    variable pa_gap
    variable rail
    variable size

    foreach part {units input pa} {
        measure $part
    }
    lassign $size(input) ix1 iy1 ix2 iy2
    lassign $size(units) ux1 uy1 ux2 uy2

    # The input pair's axis sits under the midpoint of the array's two outputs.
    load eq_core -silent
    place units 0.0 [expr {$rail + ($iy2 - $iy1) + $channel}]
    set unit_mid [expr {([lindex [center units outp] 0] + [lindex [center units outn] 0]) / 2.0}]
    set input_x [expr {$unit_mid - ($ix2 - $ix1) / 2.0}]
    place input $input_x 0.0
    place pa [expr {max($input_x + ($ix2 - $ix1), $ux2 - $ux1) + $pa_gap}] 0.0
}

# EQUALIZER OUTPUTS
# eqp and eqn run on metal3 tracks in the channel, with metal4 for every vertical, so that the two
# nets can cross freely. Their tracks differ in height by the post-amplifier's pin spacing, so the
# two drops to the post-amplifier are of the same length (18.3 um). Along the track centers the
# paths from the pair's drains are 78.8 um (eqp) and 79.4 um (eqn), and those from the array's
# pins 82.1 and 86.5 um, because eqn's track lies 6.4 um lower.
proc core::equalizer_outputs {} {
    variable track

    lassign [pin input outp] - - - - input_top
    lassign [pin pa inp] - pa_x1 - - -
    set pa_drop_p [lindex [center pa inp] 1]
    set pa_drop_n [lindex [center pa inn] 1]
    set low [expr {$input_top + 3.0}]
    set tracks [dict create eqn $low eqp [expr {$low + $pa_drop_p - $pa_drop_n}]]
    set columns [dict create eqp [expr {$pa_x1 - 5.0}] eqn [expr {$pa_x1 - 2.5}]]

    foreach {net array_pin input_pin pa_pin} {eqp outp outp inp eqn outn outn inn} {
        set y [dict get $tracks $net]
        set column [dict get $columns $net]
        set half [expr {$track / 2.0}]

        # array pin down to the track
        lassign [pin units $array_pin] layer x1 y1 x2 y2
        set ax [expr {($x1 + $x2) / 2.0}]
        if {$layer eq "metal2"} {
            via via2 [expr {$ax - 0.2}] [expr {$y1 + 0.1}] [expr {$ax + 0.2}] [expr {$y1 + 0.5}]
        }
        via via3 [expr {$ax - 0.2}] [expr {$y1 + 0.1}] [expr {$ax + 0.2}] [expr {$y1 + 0.5}]
        rect metal4 [expr {$ax - $half}] [expr {$y - $half}] [expr {$ax + $half}] [expr {$y1 + 0.6}]
        via via3 [expr {$ax - 0.2}] [expr {$y - 0.2}] [expr {$ax + 0.2}] [expr {$y + 0.2}]

        # track from the array to the post-amplifier's column
        lassign [center input $input_pin] ix iy
        set left [expr {min($ax, $ix) - $half}]
        rect metal3 $left [expr {$y - $half}] [expr {$column + $half}] [expr {$y + $half}]

        # track down to the input pair's drain pin
        lassign [pin input $input_pin] - - - - py2
        rect metal4 [expr {$ix - $half}] [expr {$py2 - 1.0}] [expr {$ix + $half}] [expr {$y + $half}]
        via via3 [expr {$ix - 0.2}] [expr {$y - 0.2}] [expr {$ix + 0.2}] [expr {$y + 0.2}]
        via via3 [expr {$ix - 0.2}] [expr {$py2 - 0.9}] [expr {$ix + 0.2}] [expr {$py2 - 0.5}]

        # column down to the post-amplifier's input pin
        lassign [pin pa $pa_pin] - qx1 qy1 qx2 qy2
        set qy [expr {($qy1 + $qy2) / 2.0}]
        rect metal4 [expr {$column - $half}] [expr {$qy - $half}] [expr {$column + $half}] [expr {$y + $half}]
        via via3 [expr {$column - 0.2}] [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
        via via3 [expr {$column - 0.2}] [expr {$qy - 0.2}] [expr {$column + 0.2}] [expr {$qy + 0.2}]
        rect metal3 [expr {$column - $half}] $qy1 $qx2 $qy2
    }
}

# SUPPLIES
proc core::supplies {} {
    variable rail

    # vss rail on metal4 along the bottom, over the input pair's metal2 bus and the
    # post-amplifier's metal3 strap
    lassign [pin input vss] - vx1 vy1 vx2 vy2
    lassign [pin pa vss] - sx1 sy1 sx2 sy2
    lassign [pin pa vdd] - dx1 dy1 dx2 dy2
    set bottom [expr {min($vy1, $sy1)}]
    set top [expr {$bottom + $rail}]
    rect metal4 [expr {$vx1 - 4.0}] $bottom $dx2 $top
    via via2 [expr {$vx1 + 0.5}] [expr {$vy1 + 0.5}] [expr {$vx2 - 0.5}] [expr {$vy2 - 0.5}]
    via via3 [expr {$vx1 + 0.5}] [expr {$vy1 + 0.5}] [expr {$vx2 - 0.5}] [expr {$vy2 - 0.5}]
    via via3 [expr {$sx1 + 0.5}] [expr {$sy1 + 0.5}] [expr {$sx2 - 0.5}] [expr {min($sy2, $top) - 0.5}]
    label_port vss metal4 [expr {$vx1 - 4.0}] $bottom [expr {$vx1 - 1.0}] $top

    # the array's vss line down to the rail
    lassign [pin units vss] layer ux1 uy1 ux2 uy2
    set column [expr {$ux2 + 2.0}]
    set uy [expr {($uy1 + $uy2) / 2.0}]
    via via2 [expr {$ux1 + 0.1}] [expr {$uy - 0.2}] [expr {$ux2 - 0.1}] [expr {$uy + 0.2}]
    rect metal3 [expr {$ux1 + 0.03}] [expr {$uy - 0.3}] [expr {$column + 0.5}] [expr {$uy + 0.3}]
    rect metal4 [expr {$column - 0.5}] $bottom [expr {$column + 0.5}] [expr {$uy + 0.3}]
    via via3 [expr {$column - 0.2}] [expr {$uy - 0.2}] [expr {$column + 0.2}] [expr {$uy + 0.2}]

    # vdd on metal4, over the array's strap and down onto the post-amplifier's
    lassign [pin units vdd] - ux1 uy1 ux2 uy2
    set drop [expr {$dx2 - 8.0}]
    rect metal4 [expr {$ux2 - 20.0}] $uy1 $dx2 $uy2
    via via3 [expr {$ux2 - 19.5}] [expr {$uy1 + 0.5}] [expr {$ux2 - 0.5}] [expr {$uy2 - 0.5}]
    rect metal4 $drop $dy1 $dx2 $uy2
    via via3 [expr {$drop + 0.5}] [expr {$dy1 + 0.5}] [expr {$dx2 - 0.5}] [expr {$dy2 - 0.5}]
    label_port vdd metal4 [expr {$ux2 - 20.0}] $uy1 [expr {$ux2 - 17.0}] $uy2
}

# PORTS
proc core::ports {} {
    variable reach

    lassign [pin input vss] - - bottom
    set low [expr {$bottom - $reach}]

    # codes enter the array from the left
    for {set k 1} {$k <= 7} {incr k} {
        label_port code$k {*}[pin units code$k]
    }

    # inputs leave the pair's side edges and drop below the rail on metal3
    foreach {port side} {inp -1 inn 1} {
        lassign [pin input $port] layer x1 y1 x2 y2
        set edge [expr {$side < 0 ? $x1 : $x2}]
        set column [expr {$edge + 2.5 * $side}]
        rect metal2 $edge $y1 [expr {$column + 0.5 * $side}] $y2
        via via2 [expr {$column - 0.2}] [expr {$y1 + 0.3}] [expr {$column + 0.2}] [expr {$y2 - 0.3}]
        rect metal3 [expr {$column - 0.5}] $low [expr {$column + 0.5}] [expr {$y2 + 0.07}]
        label_port $port metal3 [expr {$column - 0.5}] $low [expr {$column + 0.5}] [expr {$low + 1.0}]
    }

    # bias currents
    lassign [pin input ibias] layer x1 y1 x2 y2
    rect metal2 [expr {$x1 - 6.0}] $y1 $x2 $y2
    label_port ibias_eq metal2 [expr {$x1 - 6.0}] $y1 [expr {$x1 - 5.0}] $y2
    foreach {port pa_port} {ibias_pa ibias ibias_mon ibias_mon} {
        lassign [pin pa $pa_port] layer x1 y1 x2 y2
        rect metal3 $x1 $low $x2 $y2
        label_port $port metal3 $x1 $low $x2 [expr {$low + 1.0}]
    }

    # outputs leave the post-amplifier's right edge
    foreach port {outp outn monp monn} {
        lassign [pin pa $port] layer x1 y1 x2 y2
        label_port $port metal3 $x1 $y1 [expr {$x2 + 2.0}] $y2
    }
}

# DRAW
units::draw
input::draw
pa::draw
core::floorplan
core::equalizer_outputs
core::supplies
core::ports
select top cell
gds write eq_core.gds
quit -noprompt
