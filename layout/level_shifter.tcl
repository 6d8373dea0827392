# level_shifter, one cell of the control strip above the output driver (coordinates in um)

units microns
set width 8.58
set height 11.26

# rails and tracks shared by the strip, the same in the short_switch cell
set y_vddh 1.475
set y_vss 4.97
set y_vdd 9.99
set y_vmid 10.6

# outputs on metal 3 to the east edge, where the next cell takes them
set y_out 6.6
set y_outb 3.4

# edge pins on metal 2
set x_out 2.2
set x_outb 6.4
set x_in 4.29

# devices: latch pair in the high-voltage well, pull-down pair, inverter column
set y_latch 2.695
set x_mp2 2.845
set x_mp1 [expr {$x_mp2 + 2.63}]
set y_pull [expr {$y_vss - 0.145 + 2.11}]
set x_mn2 1.805
set x_mn1 [expr {$x_mn2 + 2.17}]
set x_inv 7.25
set y_invn [expr {$y_vss + 0.995}]
set y_invp [expr {$y_invn + 2.775}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc vertical {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc horizontal {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc mcon {x y} {
    pad m1 $x $y 0.26 0.32
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.37 0.37
    pad m3 $x $y 0.4 0.4
    pad via2 $x $y 0.28 0.28
}

# one device from the kit's generator, its centre placed at x, y
proc device {name x y parameters} {
    set all [dict merge [sky130::${name}_defaults] $parameters]
    box 0um 0um 0um 0um
    set made [magic::gencell_create $name sky130 $all]
    set cell [instance list celldef $made]
    select cell $made
    delete
    select clear
    return [getcell $cell child 0 0 parent ${x}um ${y}um]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

load level_shifter_draft

# The two pairs share the ring side between their devices. The east device of each pair is
# drawn without contacts on that side, because two contact rows there come too close.
device sky130_fd_pr__pfet_g5v0d10v5 $x_mp2 $y_latch {w 0.42 l 1}
device sky130_fd_pr__pfet_g5v0d10v5 $x_mp1 $y_latch {w 0.42 l 1 glc 0}
device sky130_fd_pr__nfet_g5v0d10v5 $x_mn2 $y_pull {w 2 l 0.5}
device sky130_fd_pr__nfet_g5v0d10v5 $x_mn1 $y_pull {w 2 l 0.5 glc 0}
device sky130_fd_pr__nfet_01v8 $x_inv $y_invn {w 0.42 l 0.15}
device sky130_fd_pr__pfet_01v8 $x_inv $y_invp {w 0.84 l 0.15}

# latch sources to the shared ring side
set x_ring [expr {$x_mp2 + 1.315}]
horizontal m1 $y_latch [expr {$x_mp2 + 0.53}] [expr {$x_mp1 - 0.53}] 0.23
mcon $x_ring $y_latch

# pull-down sources to the outer ring sides
set x_west [expr {$x_mn2 - 1.065}]
set x_east [expr {$x_mn1 + 1.065}]
horizontal m1 $y_pull [expr {$x_west - 0.13}] [expr {$x_mn2 - 0.28}] 0.23
mcon $x_west $y_pull
horizontal m1 $y_pull [expr {$x_mn1 + 0.28}] [expr {$x_east + 0.13}] 0.23
mcon $x_east $y_pull

# inverter sources to the east ring sides
set x_tie [expr {$x_inv + 0.79}]
foreach y [list $y_invn $y_invp] {
    horizontal m1 $y [expr {$x_inv + 0.105}] [expr {$x_tie + 0.13}] 0.23
    mcon $x_tie $y
}

# OUT: drains of MP2 and MN2, gate of MP1
vertical m2 $x_out 0 $y_pull 0.4
via1 $x_out $y_latch
via1 $x_out $y_pull
set y_gate1 [expr {$y_latch - 0.53}]
pad m1 $x_mp1 $y_gate1 0.32 0.26
via1 $x_mp1 $y_gate1
horizontal m2 $y_gate1 $x_out $x_mp1
via2 $x_out $y_out
horizontal m3 $y_out $x_out $width 0.4

# OUTB: drains of MP1 and MN1, gate of MP2
set x_drain1 [expr {$x_mp1 + 0.645}]
set y_jog [expr {$y_pull - 0.6}]
vertical m2 $x_outb 0 $y_jog 0.4
via1 $x_drain1 $y_latch
horizontal m2 $y_latch $x_drain1 $x_outb
set x_drain [expr {$x_mn1 - 0.395}]
via1 $x_drain $y_jog
horizontal m2 $y_jog $x_drain $x_outb
set y_gate2 [expr {$y_latch + 0.53}]
pad m1 $x_mp2 $y_gate2 0.32 0.26
via1 $x_mp2 $y_gate2
horizontal m2 $y_gate2 $x_mp2 $x_outb
via2 $x_outb $y_outb
horizontal m3 $y_outb $x_outb $width 0.4

# IN: from the north edge to the inverter gates and the gate of MN1
set y_gate [expr {$y_pull + 1.275}]
set y_branch [expr {($y_invn + $y_invp) / 2.0}]
vertical m2 $x_in $y_branch $height 0.4
pad m1 $x_mn1 $y_gate 0.32 0.26
via1 $x_mn1 $y_gate
horizontal m2 $y_gate $x_mn1 $x_in
vertical m1 $x_inv [expr {$y_invn + 0.37}] [expr {$y_invp - 0.625}] 0.23

# the spare gate contacts of the inverter are widened to the least metal 1 area
horizontal m1 [expr {$y_invn - 0.485}] [expr {$x_inv - 0.2}] [expr {$x_inv + 0.2}] 0.23
horizontal m1 [expr {$y_invp + 0.74}] [expr {$x_inv - 0.2}] [expr {$x_inv + 0.2}] 0.23
via1 $x_inv $y_branch
horizontal m2 $y_branch $x_in $x_inv

# INB: inverter drains to the gate of MN2, on metal 1 over the rings
set x_inb [expr {$x_inv - 0.45}]
set y_inb [expr {$y_gate + 0.43}]
foreach y [list $y_invn $y_invp] {
    horizontal m1 $y [expr {$x_inb - 0.115}] [expr {$x_inv - 0.105}] 0.23
}
vertical m1 $x_inb $y_invn [expr {$y_inb + 0.115}] 0.23
horizontal m1 $y_inb $x_mn2 [expr {$x_inb + 0.115}] 0.23
vertical m1 $x_mn2 [expr {$y_pull + 1.2}] [expr {$y_inb + 0.115}] 0.23

# wells, rails and through tracks
# The latch well runs over the whole width, so the wells of the neighbours join it.
rect nwell 0 1.0 $width [expr {$y_latch + 1.695}]
horizontal m1 $y_vddh 0 $width 0.4
horizontal mcon $y_vddh [expr {$x_mp2 - 1.2}] [expr {$x_mp1 + 1.2}] 0.17
horizontal m1 $y_vss 0 $width 0.4
horizontal mcon $y_vss [expr {$x_mn2 - 0.95}] [expr {$x_mn1 + 0.95}] 0.17
horizontal mcon $y_vss [expr {$x_inv - 0.6}] [expr {$x_inv + 0.6}] 0.17
horizontal m1 $y_vdd 0 $width 0.4
horizontal mcon $y_vdd [expr {$x_inv - 0.6}] [expr {$x_inv + 0.6}] 0.17
horizontal m3 $y_vmid 0 $width 0.4

flatten level_shifter
load level_shifter

# ports in the schematic's order; the outputs are labelled again where the east neighbour takes them
port_label VDD m1 0 [expr {$y_vdd - 0.2}] 0.5 [expr {$y_vdd + 0.2}] 1
port_label VDDH m1 0 [expr {$y_vddh - 0.2}] 0.5 [expr {$y_vddh + 0.2}] 2
port_label VSS m1 0 [expr {$y_vss - 0.2}] 0.5 [expr {$y_vss + 0.2}] 3
port_label IN m2 [expr {$x_in - 0.2}] [expr {$height - 0.3}] [expr {$x_in + 0.2}] $height 4
port_label OUT m2 [expr {$x_out - 0.2}] 0 [expr {$x_out + 0.2}] 0.3 5
port_label OUTB m2 [expr {$x_outb - 0.2}] 0 [expr {$x_outb + 0.2}] 0.3 6
port_label OUT m3 [expr {$width - 0.3}] [expr {$y_out - 0.2}] $width [expr {$y_out + 0.2}] 5
port_label OUTB m3 [expr {$width - 0.3}] [expr {$y_outb - 0.2}] $width [expr {$y_outb + 0.2}] 6

select top cell
puts "cell: width $width um, height $height um"
drc style drc(full)
drc check
drc catchup
puts "drc errors in level_shifter: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] at [lrange $boxes 0 2]" }
gds write level_shifter

# abutment check, three cells side by side
load level_shifter_row
for {set column 0} {$column < 3} {incr column} {
    getcell level_shifter child 0 0 parent [expr {$column * $width}]um 0um
}
select top cell
drc check
drc catchup
puts "drc errors in level_shifter_row: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] at [lrange $boxes 0 2]" }
gds write level_shifter_row
quit -noprompt
