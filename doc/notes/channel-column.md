# Channel column

One channel of the electrode array is a column of its drawn leaves, 34.32 um wide, which abut with no routing between them. `layout/column/channel_column.tcl` reads the leaves' GDS, places them as below, checks the joins with Magic's full DRC, alone and with a second column abutted to the east, and prints the bounding box (`make column`). The column is not listed in sign-off, because a listed parent would hide its leaves' layouts, and it is drawn only for its picture (`doc/channel_column.png`), its size and the check of its joins.

| place, from the south | cell | size | y of its south edge |
|---|---|---|---|
| 1 | channel_dac | 34.32 um by 13.2 um | 0 |
| 2 | output_driver | 34.32 um by 58.22 um | 13.2 um |
| 3 | control strip: level_shifter (ANOD), level_shifter (CATH), level_shifter (SHORT) and short_switch, west to east | 8.58 um by 11.26 um each | 71.42 um |

The column is 34.32 um by 82.68 um, 2,838 um2 (`make column` on commit f3474d1), with no area outside its leaves.

## Joins

| net | from | to | layer, centre |
|---|---|---|---|
| IDAC | channel_dac, north edge | output_driver, south edge | metal 2, x = 30.94 um |
| ANOD_H, ANOD_HB | ANOD level shifter OUT and OUTB, south edge | output_driver, north edge | metal 2, x = 2.2 and 6.4 um |
| CATH_H, CATH_HB | CATH level shifter OUT and OUTB, south edge | output_driver, north edge | metal 2, x = 10.78 and 14.98 um |
| ELEC | short_switch, south edge | output_driver, north edge | metal 2, x = 30.03 um |
| SHORT_H, SHORT_HB | SHORT level shifter OUT and OUTB, east edge | short_switch, west edge | metal 3, y = 6.6 and 3.4 um above the strip's south edge |

The SHORT level shifter's outputs also reach the driver's north edge at x = 19.36 and 23.56 um, where the driver has no metal 2. Every level shifter brings its outputs to its east edge, so each level shifter keeps its west edge free of metal 3 at those two heights.

## Lines of the array row

Each leaf runs its rails and shared lines over its whole width, so neighbouring columns join edge to edge. In the control strip every cell carries all four lines at the same heights. The level shifters carry VMID, and the switch VDD, as unlabelled feed-through tracks, which netgen ignores and whose capacitance is not in any cell's extraction.

| leaf | lines |
|---|---|
| channel_dac | VDD, VSS (metal 1), VB0 to VB4, VCD, VSSA (metal 3) |
| output_driver | VDDH and VSS (metal 1, two rails each), VPC and VNC (metal 2) |
| control strip | VDDH, VSS, VDD (metal 1), VMID (metal 3) |

## Open ends

The bits enter the DAC tile at the column's south edge, and the phase enables (ANOD, CATH, SHORT) enter the level shifters at its north edge, where ELEC also leaves towards the pad. A logic cell at one end of the column must therefore route three lines past it. The array design, which adds a per-channel logic cell, must choose that route or move the control strip.

Magic's full rules check the joins, alone and with a column to the east. The kit's KLayout deck is run on each leaf in its sign-off, not on the column.
