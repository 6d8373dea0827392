# Closing up the driver's rows

## What failed

When the rows of output_driver were moved closer to their taps and to one another, Magic's full DRC found the following errors, each at the first spacing tried below the one now drawn.

| place | rule | spacing tried |
|---|---|---|
| PMOS off pull gate contact under the cascodes | poly.2 (poly spacing under 0.21 um) | cascode diffusion 0.99 um above the pull's centre |
| PMOS mirror under its north tap | diff/tap.3 (MV diffusion to MV tap under 0.27 um) | tap centre 0.45 um above the mirror |
| NMOS gate switch contacts under the VSS tap | licon.14, licon.9 and poly.5 | tap 6.65 um above the row's south edge |
| NMOS off pull gate contact over the cascodes | poly.2 | pull 5.85 um above the row's south edge |
| GN via on the NMOS mirror gates | met1.2 (metal1 spacing under 0.14 um) to the VSS rail | mirror 0.8 um above the tap |

## Cause

The NMOS off pulls sit over the cascodes, and the PMOS off pulls then sat under them, each with its gate contacts facing the cascodes, so the contact's poly meets the end caps of the cascode gates. The NMOS switches have their gate contacts on top, next to the tap. The GN via1 on the NMOS mirror's gate line has a metal1 pad 0.32 um high, which reaches further south than the 0.23 um gate line.

## Fix

The PMOS off pulls were moved down to 0.48 um above the VDDH tap, so that the cascode diffusion started 1.16 um above the pulls' centre, and later out of the cascode row to beside the PMOS mirror. The VDDH tap is 0.5 um above the PMOS mirror. The NMOS off pulls lie 6.0 um above the south edge of the NMOS cascode row, and the VSS tap 6.85 um above it. The NMOS mirror starts 0.85 um above that tap. Magic's full DRC and the kit's KLayout deck then found no error.
