# Thin-oxide p-tap beside the thick-oxide marker

## Rule

A thin-oxide diffusion or tap keeps 0.18 um from the thick-oxide marker (HVI), which Magic writes 0.185 um past every thick-oxide diffusion. Rule hvdifftap.23 of the kit's KLayout deck checks this spacing. Magic's own deck checks the 0.36 um between thick- and thin-oxide diffusion only where both are n-type or both are p-type, so it does not check a thin-oxide p-tap beside a thick-oxide NMOS, and the sign-off's DRC, which is Magic's, does not either.

## Cause

In output_driver the upper p-tap strip under the VSS rail is thin-oxide, so that HVI stays inside the column. At the 0.27 um from the NMOS mirror's diffusion that Magic's deck allows, HVI ends 0.085 um from the strip over the whole width of the cell.

## Fix

The strip starts 0.37 um north of the mirror's diffusion and is 0.3 um high, with its contact row centred on it; the VSS rail's metal1 and the cell's height stay as they were. The kit's KLayout deck, run with its front-end section switched on over output_driver and over the channel column, reports no hvdifftap.23 error, and Magic's DRC of the cell, of the row of three drivers and of the column counts no error.
