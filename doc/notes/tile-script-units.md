# Device placement in the tile script

The first channel_dac script placed the generator's cells with getcell, whose coordinates Magic reads in lambda (0.01 um) unless told otherwise. Every device landed within a fraction of a micron of the origin, on top of its neighbours, and Magic's full DRC reported errors of the kind "This layer can't abut or partially overlap between subcells" among many spacing errors.

The script now sets its units to microns and gives every coordinate in um. The tile is also flattened before it is labelled, checked and written, so its GDS holds one cell and none of the generator's cell names, which other drawn cells made from the same calls share.
