# Via enclosure on the array's strips

## What failed

The first drawing of multibias_array gave 2,792 Magic DRC errors of via.5a (metal1 overlap of via1 under 0.03 um in one direction) and 176 of met2.5 (the same for metal2).

## Cause

The kit's generator draws each source and drain strip on metal1 0.23 um wide, narrower than the 0.26 um via1 that Magic draws over it, so no metal1 reached beyond the via's upper and lower edges along their whole length. The metal2 errors came from the VDD tracks, which ended flush with the vias on the outer tap strips.

## Fix

Each via in the layout script now paints its own metal1 pad (0.26 um by 0.32 um) and metal2 pad (0.32 um by 0.26 um), and each via2 its own metal2 and metal3, and every track runs 0.3 um past its last via. Magic's full rules and the KLayout deck then report no error.
