# Generator cells with gate contacts on one side

## What failed

The first drawing of output_driver gave 260 Magic DRC errors of met1.2 (metal1 spacing under 0.14 um), all at the gate contacts of devices drawn with `topc 1 botc 0` or `topc 0 botc 1`. The metal1 lines that the script ran from each gate contact to its track met the contact's edge, not its centre, and clipped the corners of the source and drain strips. The first level shifter script, which asked for gate contacts on one side too, gave metal 1 and local interconnect spacing errors (met1.2, li.c2, li.3) wherever a wire or rail had been placed from the device's expected geometry.

## Cause

With gate contacts on one side only, the kit's generator centres its cell on the bounding box and not on the channel. The channel moves away from the contact side by half the contact row: 0.18 um for the pfet_g5v0d10v5 and 0.155 um for the nfet_g5v0d10v5 at the sizes read back from the generator (W = 6 um and 10 um, L = 0.5 um), and about 0.1 um for the level shifter's devices. A cell placed by its origin therefore has its diffusion and gate contacts off the places that the script computed.

## Fix

The driver script's device procedure moves each cell by that amount toward its contacts, so the channel is centred where the script places the device. The level shifter draws every device with both gate contacts, so that its origin is at the centre of the gate, and its inverter's spare contacts, which were below the least metal 1 area (met1.6, 0.083 um2), are widened to 0.4 um with a short metal 1 bar each. Magic's full DRC then found no error in either cell.
