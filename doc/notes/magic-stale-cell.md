# Stale Magic cell under a new drawing

The second run of the array script reported "Can't place a cell on an exact copy of itself" and wrote a GDS with 190 unit instances instead of 100. The first run had saved multibias_array.mag in build/layout, and the second run's `load multibias_array` read it back, so the new drawing went on top of the old one.

The script now deletes each cell's .mag before it loads the cell, and it saves no .mag. Only the GDS is written.
