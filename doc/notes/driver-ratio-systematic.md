# Steered driver's phase ratio against the PMOS drain

In the first cut of the steered driver the anodic current was 0.65 to 1.1% lower than the cathodic one at code 31 (slow_cold, tt, fast_hot), most of the 25 pC that the plan allows the systematic ratio. These were development runs of the driver alone at DC, before the schematic was drawn; they were not kept.

## Cause

Both phases run through the same four PMOS output units, so their drain DA must stand at one voltage in both phases. It did not, for two reasons.
- The steering cascodes' drains differ between phases: ELEC, about 2.45 V at slow_cold and full scale, in the anodic phase, and the NMOS diodes' gate, about 1.06 V, in the cathodic phase. Drain-induced barrier lowering of the L 0.5 um cascode moved its source, DA, by 31 mV.
- The units sat only 30 to 49 mV past saturation, because the VPC replica still held the earlier unit's drain. Near the triode edge a unit's current follows its drain closely, so the 31 mV step moved the current by most of a percent.

## Fix

The VPC replica's triode drop MPVB was lengthened from L 2 to L 2.8 um (and the VNC replica's MNNB from L 2.5 to L 3.6 um for the NMOS units), which puts the units about 0.1 V past saturation at slow_cold and takes the margin from the cascodes, which had more than they needed there. A diode-connected PMOS, MPX, now stands between the diode-side steering cascode and the NMOS diodes, so that cascode's drain sits about a threshold above the diodes, near the anodic ELEC at full scale. DA then moves under 15 mV between phases (driver study, design note "Output driver topology"), and the systematic ratio error is 0.17, 0.57 and -0.10% at tt, slow_cold and fast_hot, mostly from the NMOS mirror.
