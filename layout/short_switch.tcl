# short_switch, the east cell of the control strip above the output driver (coordinates in um)

units microns
set width 8.58
set height 11.26

# rails and tracks shared by the strip, the same in the level_shifter cell
set y_vddh 1.475
set y_vss 4.97
set y_vdd 9.99
set y_vmid 10.6

# gates from the SHORT level shifter on metal 3 through the west edge
set y_short_h 6.6
set y_short_hb 3.4

set x_elec 4.29
set x_return {2.6 6.0}

# both devices turned a quarter, fingers running east to west, gate contacts at the west end
set x_switch 4.29
set y_pmos 2.935
set y_nmos 6.92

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

# one device from the kit's generator, its centre placed at x, y, turned by orientation
proc device {name x y parameters {orientation 0}} {
    set all [dict merge [sky130::${name}_defaults] $parameters]
    box 0um 0um 0um 0um
    set made [magic::gencell_create $name sky130 $all]
    set cell [instance list celldef $made]
    select cell $made
    delete
    select clear
    return [getcell $cell $orientation child 0 0 parent ${x}um ${y}um]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

load short_switch_draft
device sky130_fd_pr__pfet_g5v0d10v5 $x_switch $y_pmos {w 5 l 0.5 nf 2} 90
device sky130_fd_pr__nfet_g5v0d10v5 $x_switch $y_nmos {w 5 l 0.5 nf 2} 90

# gate contacts of the two fingers joined at the west end
set x_gate_p [expr {$x_switch - 2.82}]
set x_gate_n [expr {$x_switch - 2.775}]
vertical m1 $x_gate_p [expr {$y_pmos - 0.625}] [expr {$y_pmos + 0.625}] 0.23
vertical m1 $x_gate_n [expr {$y_nmos - 0.625}] [expr {$y_nmos + 0.625}] 0.23

# SHORT_HB and SHORT_H from the west edge
foreach {x y} [list $x_gate_p $y_short_hb $x_gate_n $y_short_h] {
    via1 $x $y
    via2 $x $y
    horizontal m3 $y 0 $x 0.4
}

# ELEC on the centre strips, through from the south edge to the north edge
vertical m2 $x_elec 0 $height 0.4
via1 $x_elec $y_pmos
via1 $x_elec $y_nmos

# VMID on the outer strips, up to its track
foreach x $x_return {
    vertical m2 $x [expr {$y_pmos - 0.95}] [expr {$y_vmid + 0.2}] 0.4
    foreach y [list [expr {$y_pmos - 0.79}] [expr {$y_pmos + 0.79}] [expr {$y_nmos - 0.79}] [expr {$y_nmos + 0.79}]] {
        via1 $x $y
    }
    via2 $x $y_vmid
}

# wells, rails and through tracks
# The PMOS well runs over the whole width, so it joins the latch wells of the level shifters on
# both sides. The VSS rail widens under the south side of the NMOS ring to contact it.
rect nwell 0 1.0 $width [expr {$y_pmos + 1.935}]
horizontal m1 $y_vddh 0 $width 0.4
horizontal mcon $y_vddh [expr {$x_switch - 3.3}] [expr {$x_switch + 3.3}] 0.17
horizontal m1 $y_vss 0 $width 0.4
set y_ring [expr {$y_nmos - 1.46}]
rect m1 [expr {$x_switch - 3.4}] [expr {$y_vss - 0.2}] [expr {$x_switch + 3.4}] [expr {$y_ring + 0.16}]
horizontal mcon $y_ring [expr {$x_switch - 3.2}] [expr {$x_switch + 3.2}] 0.17
horizontal m1 $y_vdd 0 $width 0.4
horizontal m3 $y_vmid 0 $width 0.4

flatten short_switch
load short_switch

# ports in the schematic's order; ELEC is labelled at both edges
port_label VDDH m1 0 [expr {$y_vddh - 0.2}] 0.5 [expr {$y_vddh + 0.2}] 1
port_label VSS m1 0 [expr {$y_vss - 0.2}] 0.5 [expr {$y_vss + 0.2}] 2
port_label ELEC m2 [expr {$x_elec - 0.2}] 0 [expr {$x_elec + 0.2}] 0.3 3
port_label ELEC m2 [expr {$x_elec - 0.2}] [expr {$height - 0.3}] [expr {$x_elec + 0.2}] $height 3
port_label VMID m3 0 [expr {$y_vmid - 0.2}] 0.5 [expr {$y_vmid + 0.2}] 4
port_label SHORT_H m3 0 [expr {$y_short_h - 0.2}] 0.3 [expr {$y_short_h + 0.2}] 5
port_label SHORT_HB m3 0 [expr {$y_short_hb - 0.2}] 0.3 [expr {$y_short_hb + 0.2}] 6

select top cell
puts "cell: width $width um, height $height um"
drc style drc(full)
drc check
drc catchup
puts "drc errors in short_switch: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] at [lrange $boxes 0 2]" }
gds write short_switch

# abutment check: the strip of three level shifters and the switch, and the next channel's
# first level shifter, read from the level shifter's own GDS
gds read level_shifter
load control_strip
for {set column 0} {$column < 5} {incr column} {
    set cell [expr {$column == 3 ? "short_switch" : "level_shifter"}]
    getcell $cell child 0 0 parent [expr {$column * $width}]um 0um
}
select top cell
drc check
drc catchup
puts "drc errors in control_strip: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] at [lrange $boxes 0 2]" }
gds write control_strip
quit -noprompt
