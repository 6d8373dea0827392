# units in um, on the 5 nm grid

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# each via paints its own metal pads, because the generator's 0.23 um strips are narrower than a via1
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc place {cell x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

proc label_on {layer text x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $text c $layer
}

# tap strip with its contact row, inset at the ends so that strips can cross at corners
proc tap_strip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.6}] [expr {$ym - 0.085}] [expr {$x2 - 0.6}] [expr {$ym + 0.085}]
        rect locali [expr {$x1 + 0.52}] [expr {$ym - 0.085}] [expr {$x2 - 0.52}] [expr {$ym + 0.085}]
        rect mcon [expr {$x1 + 0.6}] [expr {$ym - 0.085}] [expr {$x2 - 0.6}] [expr {$ym + 0.085}]
        rect metal1 $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.6}] [expr {$xm + 0.085}] [expr {$y2 - 0.6}]
        rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.52}] [expr {$xm + 0.085}] [expr {$y2 - 0.52}]
        rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.6}] [expr {$xm + 0.085}] [expr {$y2 - 0.6}]
        rect metal1 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
    }
}

proc tap_ring {diff contact x1 y1 x2 y2} {
    tap_strip $diff $contact [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    tap_strip $diff $contact [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    tap_strip $diff $contact [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    tap_strip $diff $contact [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# device cells from the kit's generators, drain strip on the left
# a stale .mag in the run folder would be loaded under the new drawing, so it goes first
proc device {cell draw params} {
    file delete -force $cell.mag
    load $cell -silent
    box values 0 0 0 0
    set defaults [sky130::${draw}_defaults]
    sky130::${draw}_draw [dict merge $defaults $params {guard 0}]
}

device multibias_unit sky130_fd_pr__pfet_01v8 {w 8 l 4 nf 1}
device multibias_diode sky130_fd_pr__nfet_01v8 {w 6 l 4 nf 1}
foreach fingers {32 16 8 4 2 1} {
    device multibias_cascode$fingers sky130_fd_pr__pfet_01v8 [list w 4 l 0.5 nf $fingers]
}

file delete -force multibias_array.mag
load multibias_array -silent
box values 0 0 0 0

# common-centroid map of the 8 x 8 core, rows from the bottom
# I input diode, 4 to 0 the bits, D the core dummy
set core {
    {I 4 I 3 3 I 4 I}
    {4 I 4 I I 4 I 4}
    {I 4 I 2 2 I 4 I}
    {3 I I 0 1 I I 3}
    {3 I I 1 D I I 3}
    {I 4 I 2 2 I 4 I}
    {4 I 4 I I 4 I 4}
    {I 4 I 3 3 I 4 I}
}
set tap_of {I tap_in 4 tap_4 3 tap_3 2 tap_2 1 tap_1 0 tap_0}

# unit array, 10 x 10 with the dummy ring, an n-tap strip in every column gap
set pitch_x 6.2
set pitch_y 9.4
set strip 2.145
set unit_tracks {VDD 3.0 tap_in 2.0 tap_4 1.0 tap_3 0.0 tap_2 -1.0 tap_1 -2.0 tap_0 -3.0}
set gate_line 4.32

# buses on metal3 to the left of the well, nearest first
set buses {tap_in tap_4 tap_3 tap_2 tap_1 tap_0 IARR PC VB4 VB3 VB2 VB1 VB0}
set index 0
foreach net $buses {
    set bus_x($net) [expr {-6.0 - $index}]
    set bus_low($net) 1e9
    set bus_high($net) -1e9
    incr index
}

proc to_bus {net x y} {
    global bus_x bus_low bus_high
    track [expr {$bus_x($net) - 0.25}] $x $y
    via2 $bus_x($net) $y
    if {$y < $bus_low($net)} {set bus_low($net) $y}
    if {$y > $bus_high($net)} {set bus_high($net) $y}
}

set ring_left [expr {-$pitch_x / 2.0}]
set ring_right [expr {9.5 * $pitch_x}]
set ring_bottom -5.6

for {set row 0} {$row < 10} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$column * $pitch_x}]
        place multibias_unit $x $y
        if {$row == 0 || $row == 9 || $column == 0 || $column == 9} {
            set kind D
        } else {
            set kind [lindex $core [expr {$row - 1}] [expr {$column - 1}]]
        }
        if {$kind eq "D"} {
            # dummy gate to its own source, both strips to VDD
            rect metal1 [expr {$x + 1.5}] [expr {$y + 3.9}] [expr {$x + $strip + 0.115}] [expr {$y + 4.435}]
            via1 [expr {$x - $strip}] [expr {$y + [dict get $unit_tracks VDD]}]
        } else {
            via1 $x [expr {$y + $gate_line}]
            via1 [expr {$x - $strip}] [expr {$y + [dict get $unit_tracks [dict get $tap_of $kind]]}]
        }
        via1 [expr {$x + $strip}] [expr {$y + [dict get $unit_tracks VDD]}]
    }

    # every row carries every track, so each unit sees the same metal
    set vdd_y [expr {$y + [dict get $unit_tracks VDD]}]
    track [expr {$ring_left - 0.3}] [expr {$ring_right + 0.3}] $vdd_y
    for {set slot 0} {$slot <= 10} {incr slot} {
        via1 [expr {$ring_left + $slot * $pitch_x}] $vdd_y
    }
    foreach net {tap_in tap_4 tap_3 tap_2 tap_1 tap_0} {
        to_bus $net [expr {$ring_right + 0.3}] [expr {$y + [dict get $unit_tracks $net]}]
    }
    to_bus IARR [expr {$ring_right + 0.3}] [expr {$y + $gate_line}]
}

# cascodes, one row of fingers per group, tracks over the fingers
set finger_pitch 0.79
set cascode_rows {
    94.0 {{32 tap_in IARR}} {tap_in 1.0 IARR -1.0}
    100.0 {{16 tap_4 VB4} {8 tap_3 VB3}} {tap_4 1.5 tap_3 0.5 VB4 -0.5 VB3 -1.5}
    106.0 {{4 tap_2 VB2} {2 tap_1 VB1} {1 tap_0 VB0}} {tap_2 1.5 tap_1 0.9 tap_0 0.3 VB2 -0.3 VB1 -0.9 VB0 -1.5}
}
set centre_x [expr {4.5 * $pitch_x}]
set device_gap 2.0
foreach {y devices tracks} $cascode_rows {
    set width [expr {-$device_gap}]
    foreach device $devices {
        set width [expr {$width + ([lindex $device 0] - 1) * $finger_pitch + 1.08 + $device_gap}]
    }
    set left [expr {$centre_x - $width / 2.0}]
    set row_left $left
    foreach device $devices {
        lassign $device fingers source drain
        set size [expr {($fingers - 1) * $finger_pitch + 1.08}]
        set x [expr {$left + $size / 2.0}]
        place multibias_cascode$fingers $x $y
        for {set j 0} {$j <= $fingers} {incr j} {
            set strip_x [expr {$x + ($j - $fingers / 2.0) * $finger_pitch}]
            if {$j % 2 == 0} {set net $drain} else {set net $source}
            via1 $strip_x [expr {$y + [dict get $tracks $net]}]
        }
        set left [expr {$left + $size + $device_gap}]
    }
    set row_right [expr {$left - $device_gap}]
    foreach {net offset} $tracks {
        to_bus $net [expr {$row_right + 0.5}] [expr {$y + $offset}]
    }

    # gate line across every finger of the row, then to PC
    rect metal1 [expr {$row_left - 1.0}] [expr {$y + 2.205}] $row_right [expr {$y + 2.435}]
    via1 [expr {$row_left - 0.7}] [expr {$y + 2.32}]
    to_bus PC [expr {$row_left - 0.5}] [expr {$y + 2.32}]
}

# well and its VDD taps, a strip across the top of the units and a ring around all
set ring_top 109.7
set strip_top [expr {9 * $pitch_y + 5.4}]
rect nwell [expr {$ring_left - 0.85}] [expr {$ring_bottom - 0.85}] [expr {$ring_right + 0.85}] [expr {$ring_top + 0.85}]
tap_ring nsubdiff nsubdiffcont $ring_left $ring_bottom $ring_right $ring_top
tap_strip nsubdiff nsubdiffcont [expr {$ring_left - 0.25}] [expr {$strip_top - 0.25}] [expr {$ring_right + 0.25}] [expr {$strip_top + 0.25}]
for {set slot 1} {$slot < 10} {incr slot} {
    set x [expr {$ring_left + $slot * $pitch_x}]
    tap_strip nsubdiff nsubdiffcont [expr {$x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$x + 0.25}] [expr {$strip_top + 0.25}]
}

# bias diodes and their end dummies, VSS ring
set diode_y 116.4
set diode_tracks {VSS 1.8 VSSA 1.2 VB4 0.6 VB3 0.0 VB2 -0.6 VB1 -1.2 VB0 -1.8}
set diodes {VSS VB0 VB1 VB2 VB3 VB4 VSS}
set diode_left [expr {$centre_x - 3 * $pitch_x}]
for {set i 0} {$i < 7} {incr i} {
    set x [expr {$diode_left + $i * $pitch_x}]
    set net [lindex $diodes $i]
    place multibias_diode $x $diode_y
    # gate to drain
    rect metal1 [expr {$x - $strip - 0.115}] [expr {$diode_y + 2.8}] [expr {$x - 1.5}] [expr {$diode_y + 3.39}]
    via1 [expr {$x - $strip}] [expr {$diode_y + [dict get $diode_tracks $net]}]
    if {$net eq "VSS"} {
        via1 [expr {$x + $strip}] [expr {$diode_y + [dict get $diode_tracks VSS]}]
    } else {
        via1 [expr {$x + $strip}] [expr {$diode_y + [dict get $diode_tracks VSSA]}]
    }
}
set pring_left [expr {$diode_left - 3.8}]
set pring_right [expr {$diode_left + 6 * $pitch_x + 3.8}]
set pring_bottom 111.5
set pring_top 121.3
tap_ring psubdiff psubdiffcont $pring_left $pring_bottom $pring_right $pring_top
track [expr {$pring_left - 0.3}] [expr {$pring_right + 0.3}] [expr {$diode_y + [dict get $diode_tracks VSS]}]
via1 $pring_left [expr {$diode_y + [dict get $diode_tracks VSS]}]
via1 $pring_right [expr {$diode_y + [dict get $diode_tracks VSS]}]
set vssa_y [expr {$diode_y + [dict get $diode_tracks VSSA]}]
track [expr {$bus_x(VB0) - 1.0}] [expr {$pring_right - 1.0}] $vssa_y
foreach net {VB4 VB3 VB2 VB1 VB0} {
    to_bus $net [expr {$pring_right - 1.0}] [expr {$diode_y + [dict get $diode_tracks $net]}]
}

# buses
foreach net $buses {
    rect metal3 [expr {$bus_x($net) - 0.2}] [expr {$bus_low($net) - 0.3}] [expr {$bus_x($net) + 0.2}] [expr {$bus_high($net) + 0.3}]
}

# ports and probed nets, on metal in the top cell
foreach net $buses {
    set x $bus_x($net)
    label_on metal3 $net [expr {$x - 0.2}] [expr {$bus_high($net) - 0.1}] [expr {$x + 0.2}] [expr {$bus_high($net) + 0.3}]
}
label_on metal1 VDD [expr {$ring_left - 0.2}] 40.0 [expr {$ring_left + 0.2}] 41.0
label_on metal1 VSS [expr {$pring_left - 0.2}] 118.0 [expr {$pring_left + 0.2}] 119.0
label_on metal2 VSSA [expr {$bus_x(VB0) - 1.0}] [expr {$vssa_y - 0.15}] [expr {$bus_x(VB0) - 0.5}] [expr {$vssa_y + 0.15}]

gds write multibias_array
quit -noprompt
