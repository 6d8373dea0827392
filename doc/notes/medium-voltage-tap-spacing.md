# N-tap to p-tap spacing between the latch and the pull-downs

In the level shifter the latch PMOS ring (n-tap in the VDDH well) lies below the ring of the pull-down pair (p-tap). With 0.73 um between the two rings, Magic's full DRC reported "MV Diffusion in N-well to P-tap spacing < 0.76" (diff/tap.20 with diff/tap.17 and 19).

The VSS rail, which runs on the south side of the pull-down ring, was moved up from 4.935 to 4.97 um, so the rings are now 0.765 um apart. The shorting switch keeps the same gap between the n-tap ring of its PMOS and the p-tap ring of its NMOS, and its VSS rail is at the same height so that the strip's rails join.
