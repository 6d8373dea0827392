# one channel of the electrode array as a column of its drawn leaves, from their GDS (coordinates in um)
# The column is placed for its picture, its bounding box and the checks of the joins between the
# leaves. It is never signed off as a cell, because a listed parent would hide its leaves' layouts.

units microns
foreach leaf {channel_dac output_driver level_shifter short_switch} {
    gds read $leaf.gds
}

proc size {cell} {
    load $cell
    select top cell
    return [box values]
}

# leaf heights, the width of every strip being the tile's
set dac [size channel_dac]
set driver [size output_driver]
set shifter [size level_shifter]
set switch [size short_switch]
set pitch [lindex $dac 2]
set y_driver [lindex $dac 3]
set y_strip [expr {$y_driver + [lindex $driver 3]}]
set x_switch [expr {3 * [lindex $shifter 2]}]

# DAC at the south, where the bits enter; the driver on its IDAC; the shifters and the
# shorting switch on the driver's phase inputs and ELEC
load channel_column
getcell channel_dac child 0 0 parent 0um 0um
getcell output_driver child 0 0 parent 0um ${y_driver}um
foreach column {0 1 2} {
    set x [expr {$column * [lindex $shifter 2]}]
    getcell level_shifter child 0 0 parent ${x}um ${y_strip}um
}
getcell short_switch child 0 0 parent ${x_switch}um ${y_strip}um

select top cell
set bounds [box values]
set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
puts [format "column: %.2f um by %.2f um, %.1f um2, pitch %.2f um" $width $height [expr {$width * $height}] $pitch]
foreach {name bounds} [list channel_dac $dac output_driver $driver level_shifter $shifter short_switch $switch] {
    lassign $bounds x1 y1 x2 y2
    puts [format "leaf %s: %.2f um by %.2f um, %.1f um2" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
drc style drc(full)
drc check
drc catchup
puts "drc errors in channel_column: [drc list count total]"
gds write channel_column

# two channels side by side, for the joins of the rails and lines across the array row
load channel_column_pair
getcell channel_column child 0 0 parent 0um 0um
getcell channel_column child 0 0 parent ${pitch}um 0um
select top cell
drc check
drc catchup
puts "drc errors in channel_column_pair: [drc list count total]"
quit -noprompt
