# channel_dac, drawn as one tile of the electrode array (coordinates in um)

units microns
set pitch 5.43
set margin 0.6
set cascode_gap 0.4
set height 13.2

# rows
set y_vdd 0.45
set y_pfet 1.65
set y_nfet 3.8
set y_vss 5.0
set y_unit [expr {$y_vss + 3.63}]
set y_cascode [expr {$y_vss + 3.31}]
set y_sum 12.8

# columns of a bit slice: inverter, transmission gate, pull-down, and the wires to the unit
set x_inverter 1.25
set x_gate 2.85
set x_pulldown 4.35
set x_bit 0.6
set x_bias 2.165
set x_node 3.6
set x_return 4.75

# through lines on metal 3: centre above the unit's centre, and width
set tracks {
    VB0 {-2.6 0.4} VB1 {-1.85 0.4} VB2 {-1.1 0.4} VB3 {-0.35 0.4} VB4 {0.4 0.4}
    VCD {1.15 0.4} VSSA {2.4 1.4}
}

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
    pad m1 $x $y 0.32 0.32
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    pad m1 $x $y 0.32 0.32
    pad m2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.37 0.37
    pad m3 $x $y 0.4 0.4
    pad via2 $x $y 0.28 0.28
}

# one device from the kit's generator, its origin placed at x, y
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

proc net_label {name layer x y} {
    pad $layer $x $y 0.26 0.26
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# bit slice
load channel_dac_bit
set logic {guard 0 viagate 0 l 0.15}
device sky130_fd_pr__pfet_01v8 $x_inverter $y_pfet [dict merge $logic {w 0.84}]
device sky130_fd_pr__pfet_01v8 $x_gate $y_pfet [dict merge $logic {w 1}]
device sky130_fd_pr__nfet_01v8 $x_inverter $y_nfet [dict merge $logic {w 0.42}]
device sky130_fd_pr__nfet_01v8 $x_gate $y_nfet [dict merge $logic {w 1}]
device sky130_fd_pr__nfet_01v8 $x_pulldown $y_nfet [dict merge $logic {w 0.42}]

# the unit sits in its own guard ring, whose south side lies under the VSS rail; the ring's
# east and west sides are shared with the next slices
set x_unit [expr {$pitch / 2.0}]
device sky130_fd_pr__nfet_01v8 $x_unit $y_unit {w 6 l 4 nf 1 topc 0}

# bit input, gates of the inverter and of the nfet of the transmission gate
set y_bit [expr {$y_nfet - 0.775}]
vertical li $x_inverter [expr {$y_pfet + 0.655}] [expr {$y_nfet - 0.4}] 0.17
rect li [expr {$x_inverter - 0.165}] [expr {$y_bit - 0.085}] [expr {$x_inverter + 0.165}] [expr {$y_nfet - 0.4}]
horizontal li $y_bit [expr {$x_bit - 0.085}] [expr {$x_gate + 0.165}] 0.17
mcon $x_bit $y_bit
via1 $x_bit $y_bit

# inverter output, gates of the pfet of the transmission gate and of the pull-down
set y_inverse [expr {$y_pfet + 0.82}]
vertical m1 [expr {$x_inverter + 0.22}] [expr {$y_pfet - 0.42}] [expr {$y_nfet + 0.21}] 0.23
rect m1 [expr {$x_inverter + 0.105}] [expr {$y_inverse - 0.16}] [expr {$x_inverter + 0.6}] [expr {$y_inverse + 0.16}]
pad mcon [expr {$x_inverter + 0.445}] $y_inverse 0.17 0.17
horizontal li $y_inverse [expr {$x_inverter + 0.36}] [expr {$x_pulldown + 0.085}] 0.17
vertical li $x_pulldown [expr {$y_inverse - 0.085}] [expr {$y_nfet - 0.4}] 0.17

# inverter sources to the rails
vertical m1 [expr {$x_inverter - 0.22}] [expr {$y_vdd - 0.25}] [expr {$y_pfet + 0.42}] 0.23
vertical m1 [expr {$x_inverter - 0.22}] [expr {$y_nfet - 0.21}] [expr {$y_vss + 0.2}] 0.23

# transmission gate, bias side to the west and gate side to the east
vertical m1 [expr {$x_gate - 0.22}] [expr {$y_pfet - 0.5}] [expr {$y_nfet + 0.5}] 0.23
rect m1 [expr {$x_bias - 0.165}] [expr {$y_nfet - 0.16}] [expr {$x_gate - 0.105}] [expr {$y_nfet + 0.16}]
via1 $x_bias $y_nfet
vertical m1 [expr {$x_gate + 0.22}] [expr {$y_pfet - 0.5}] [expr {$y_nfet + 0.5}] 0.23
rect m1 [expr {$x_gate + 0.105}] [expr {$y_nfet - 0.15}] [expr {$x_pulldown - 0.105}] [expr {$y_nfet + 0.15}]

# gate node to the unit's south gate contact
set y_contact [expr {$y_unit - 3.08}]
via1 $x_node $y_nfet
vertical m2 $x_node $y_nfet $y_contact
pad m1 $x_node $y_contact 0.5 0.36
via1 $x_node $y_contact

# pull-down source to the unit source, both on VSSA
set x_source [expr {$x_unit + 2.145}]
via1 $x_return $y_nfet
vertical m2 $x_return $y_nfet [expr {$y_unit - 2.58}]
via1 $x_return [expr {$y_unit - 2.58}]

# unit drain up to the SUM bus over the ring, unit source down to VSSA
set x_drain [expr {$x_unit - 2.145}]
vertical m1 $x_drain [expr {$y_unit + 3.0}] [expr {$y_sum + 0.2}] 0.23
set y_return [expr {$y_unit + [lindex [dict get $tracks VSSA] 0]}]
via1 [expr {$x_source + 0.045}] $y_return
via2 [expr {$x_source + 0.045}] $y_return

# tile
load channel_dac_draft
set x_cascode [expr {$margin + 5 * $pitch + 0.21 + $cascode_gap + 2.975}]
set width [expr {round(($x_cascode + 2.975 + $cascode_gap + 0.21 - $margin) / 0.01) * 0.01}]

for {set bit 0} {$bit < 5} {incr bit} {
    set x0 [expr {$margin + $bit * $pitch}]
    getcell channel_dac_bit child 0 0 parent ${x0}um 0um
    set y_line [expr {$y_unit + [lindex [dict get $tracks VB$bit] 0]}]
    vertical m2 [expr {$x0 + $x_bias}] $y_nfet $y_line
    via2 [expr {$x0 + $x_bias}] $y_line
    vertical m2 [expr {$x0 + $x_bit}] 0 $y_bit
}

# cascode, five fingers of 5 um with their gates joined on the south side
device sky130_fd_pr__nfet_g5v0d10v5 $x_cascode $y_cascode {w 5 l 0.5 nf 5 topc 0 viagb 100}
set y_gates [expr {$y_cascode - 2.62}]
horizontal m1 $y_gates [expr {$x_cascode - 1.81}] [expr {$x_cascode + 1.81}] 0.23
via1 $x_cascode [expr {$y_gates - 0.09}]
set y_line [expr {$y_unit + [lindex [dict get $tracks VCD] 0]}]
vertical m2 $x_cascode [expr {$y_gates - 0.09}] $y_line
via2 $x_cascode $y_line

# cascode drains to IDAC on metal 2, sources up to the SUM bus on metal 1
set y_drain [expr {$y_cascode + 2.09}]
foreach offset {-1.975 -0.395 1.185} {
    via1 [expr {$x_cascode + $offset}] $y_drain
}
horizontal m2 $y_drain [expr {$x_cascode - 2.135}] [expr {$x_cascode + 1.345}] 0.32
vertical m2 [expr {$x_cascode - 0.395}] $y_drain $height
foreach offset {-1.185 0.395 1.975} {
    vertical m1 [expr {$x_cascode + $offset}] [expr {$y_cascode + 2.6}] [expr {$y_sum + 0.2}] 0.23
}
horizontal m1 $y_sum [expr {$margin + $x_drain - 0.115}] [expr {$x_cascode + 2.09}] 0.4

# summing node capacitor
# It fills the corner under the cascode, where the n-well stops after the last slice's pfets.
set x_capacitor [expr {$margin + 5 * $pitch + 2.94}]
set y_capacitor [expr {$y_vss - 2.6}]
device sky130_fd_pr__nfet_01v8 $x_capacitor $y_capacitor {w 2.7 l 5.9 nf 1 guard 0 topc 1 botc 0}

# gate up to the cascode's east source strap
set y_plate [expr {$y_capacitor + 1.47}]
set x_plate [expr {$x_capacitor + 2.2}]
via1 $x_plate $y_plate
vertical m2 $x_plate $y_plate [expr {$y_cascode - 2.01}]
horizontal m2 [expr {$y_cascode - 2.01}] $x_plate [expr {$x_cascode + 1.975}] 0.32
via1 [expr {$x_cascode + 1.975}] [expr {$y_cascode - 2.01}]

# source and drain to the last slice's VSSA riser
set y_bar [expr {$y_capacitor - 1.38}]
horizontal m1 $y_bar [expr {$margin + 4 * $pitch + $x_return - 0.16}] [expr {$x_capacitor + 3.21}] 0.23
via1 [expr {$margin + 4 * $pitch + $x_return}] $y_bar
vertical m2 [expr {$margin + 4 * $pitch + $x_return}] $y_bar $y_nfet

# well, rails and through lines
# The n-well ends after the last slice's pfets, and its tap ends short of the well's edges so
# that the well encloses it. The rings' south sides are contacted as one strip, because the
# generator's own contacts on two abutting rings come closer than the contact spacing.
set x_well [expr {$margin + 4 * $pitch + $x_gate + 1.0}]
rect nwell 0 0 $x_well 2.7
horizontal nsd $y_vdd 0.3 [expr {$x_well - 0.3}] 0.17
horizontal nsc $y_vdd 0.45 [expr {$x_well - 0.45}] 0.17
horizontal li $y_vdd 0.3 [expr {$x_well - 0.3}] 0.17
horizontal mcon $y_vdd 0.45 [expr {$x_well - 0.45}] 0.17
horizontal m1 $y_vdd 0 $width 0.5
horizontal m1 $y_vss 0 $width 0.4
horizontal mcon $y_vss $margin [expr {$margin + 5 * $pitch}] 0.17
foreach {name track} $tracks {
    horizontal m3 [expr {$y_unit + [lindex $track 0]}] 0 $width [lindex $track 1]
}

# The GDS holds one flat cell, so none of the generator's cell names, which other drawn
# cells share, reaches the chip.
flatten channel_dac
load channel_dac

# ports in the schematic's order, then the inner nets that the benches probe
set index 1
port_label VDD m1 0 [expr {$y_vdd - 0.25}] 0.5 [expr {$y_vdd + 0.25}] $index
incr index
port_label VSS m1 0 [expr {$y_vss - 0.2}] 0.5 [expr {$y_vss + 0.2}] $index
incr index
foreach name {VSSA VB0 VB1 VB2 VB3 VB4 VCD} {
    set y [expr {$y_unit + [lindex [dict get $tracks $name] 0]}]
    port_label $name m3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] $index
    incr index
}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$margin + $bit * $pitch + $x_bit}]
    port_label B$bit m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3 $index
    incr index
}
set x [expr {$x_cascode - 0.395}]
port_label IDAC m2 [expr {$x - 0.13}] [expr {$height - 0.3}] [expr {$x + 0.13}] $height $index

net_label SUM m1 [expr {$x_cascode + 0.395}] $y_sum
for {set bit 0} {$bit < 5} {incr bit} {
    net_label G$bit m2 [expr {$margin + $bit * $pitch + $x_node}] [expr {$y_nfet + 0.6}]
}

select top cell
puts "tile: width $width um, height $height um, pitch $width um"
drc style drc(full)
drc check
drc catchup
puts "drc errors in channel_dac: [drc list count total]"
gds write channel_dac

# abutment check, three tiles side by side
load channel_dac_row
for {set tile 0} {$tile < 3} {incr tile} {
    getcell channel_dac child 0 0 parent [expr {$tile * $width}]um 0um
}
select top cell
drc check
drc catchup
puts "drc errors in channel_dac_row: [drc list count total]"
gds write channel_dac_row
quit -noprompt
