# Thin-oxide p-tap beside the thick-oxide marker

## Rule

A thin-oxide diffusion or tap keeps 0.18 um from the thick-oxide marker (HVI), which Magic writes 0.185 um past every thick-oxide diffusion. Rule hvdifftap.23 of the kit's KLayout deck of the periphery rules checks this spacing, in its front-end section, which the deck leaves off unless switched on. The sign-off's DRC runs Magic's deck and the kit's KLayout manufacturing deck. Magic's deck holds thick- and thin-oxide diffusion 0.36 um apart only where both are n-type or both are p-type, so it does not apply that spacing between a thin-oxide p-tap and a thick-oxide NMOS, and the manufacturing deck has no rule on the spacing from HVI to diffusion or tap.

## Cause

In output_driver the upper p-tap strip under the VSS rail is thin-oxide, so that HVI stays inside the column. At the 0.27 um from the NMOS mirror's diffusion that Magic's deck allows, HVI ends 0.085 um from the strip over the whole width of the cell.

## Fix

The strip starts 0.37 um north of the mirror's diffusion and is 0.3 um high, with its contact row centred on it; the VSS rail's metal1 and the cell's height stay as they were. The kit's KLayout deck of the periphery rules, run with its front-end section switched on over output_driver and over the channel column, reports no hvdifftap.23 error, and Magic's DRC of the cell, of the row of three drivers and of the column counts no error.
