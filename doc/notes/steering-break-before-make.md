# Anodic turn-on peak from the steering pair

The first cut of the steered driver gave a clean cathodic turn-on but an anodic peak of 1.18, 1.23 and 1.26 times the settled current at codes 1, 2 and 31 (tt). These were development runs of the driver alone, fed by an ideal DAC current as the driver study is, before the schematic was drawn; they were not kept.

## Cause

The steering cascodes' gates then had gate switches of W 2 um and off pulls of W 0.5, L 0.5 um. At the anodic edge ANOD_HB falls first, fast, and its pull-up took the diode-side gate GS from VPC to VDDH within 3 ns. The ELEC-side gate GA had to come down from VDDH to VPC through W 2 um pass devices that are weak near VPC (the PMOS half with its well at VDDH, the NMOS half with VPC near 1.5 to 2.3 V on its source), and took about 80 ns. In between neither cascode conducted, so the PMOS output drain DA rose to 3.29 V and the four units fell into triode. When GA finally opened, DA's charge ran out to the electrode as a 122 uA peak against 97 uA settled.

## Fix

The pair now switches make-before-break. The gate switches are W 6 um, so a cascode turns on within a few nanoseconds, and the off pulls are W 0.42, L 4 um, so the partner cascode turns off over tens of nanoseconds, after the other has taken the current. The dump pair on the NMOS side is built the same way. Row turn_on_peak holds the result at codes 1, 2 and 31 at every corner.
