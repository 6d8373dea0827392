# Thick-oxide n-taps at the driver's east and west edges

## What failed

Magic's full DRC found 12 errors of diff/tap.19 (n-well overlap of a thick-oxide n-tap under 0.33 um) in output_driver, at both ends of the two n-tap strips under the VDDH rails.

## Cause

The n-well runs over the whole width of the column so that it merges with the neighbours' wells, and it ends at the cell's edge. The tap strips stopped 0.3 um inside the edge, so in the cell alone the well enclosed their ends by 0.3 um. In a row of drivers the neighbour's well covers the rest, which is why the three-driver check passed.

## Fix

Every tap strip now stops 0.4 um inside the east and west edges. The cell alone and three abutted drivers have no DRC error.
