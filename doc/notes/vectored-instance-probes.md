# Headroom probes of vectored instances

Once bias_reference and multibias_array were drawn by hand with vectored instance names, the headroom bench stopped at its first operating point. xschem writes a vectored instance as separate devices named with brackets (XMUIN[31] to XMUIN[0]), and ngspice cannot parse such a name in a device probe: `@m.xdut.xgenerator.xarray.xmuin[0].msky130_fd_pr__pfet_01v8[vds]` is read as a probe of the device `m.xdut.xgenerator.xarray.xmuin` and fails, with or without quotes or escapes. The extraction of a drawn cell loses the schematic's device names anyway, so probing by name could not have served the array or the channel DAC after layout either.

The bench now reads every checked device of the drawn cells, and the vectored IARR sink cascode of the reference, through a replica. Each replica is the same kit device at the same size, and its terminals follow the cell's nets through unity voltage-controlled sources, so it draws no current from the cell and its vds and vdsat equal those of the device it copies. The nets are labelled in both layouts (tap_in, tap_4 to tap_0, SUM, G0 to G4) and keep their names through extraction. A replica whose net is missing floats, and the operating point fails, so the row cannot pass silently. The single-instance devices of the undrawn cells are still probed by name.
