# Channel unit current against its generator diode

Each VBk diode in multibias_array is the same nfet_01v8 unit (W = 6 um, L = 4 um) as the channel unit, but the two run at different drain voltages. The diode's drain is at VBk (0.54 to 0.82 V) and the channel unit's drain is at SUM, which the channel's cascode at VCD holds at 0.32 V (slow_cold), 0.36 V (tt) and 0.42 V (fast_hot). Channel-length modulation of the L = 4 um unit over that difference takes 1.3 to 2.6% from every bit, while IARR and the diode currents stay within 0.7% of target at every corner.

The error is nearly common to the five bits (the low bits, whose diodes sit lower, lose a little less), so it moves full scale and hardly the linearity. It grows as SUM falls, by about 0.12% per 10 mV at slow_cold, so the bit-weight bench takes SUM from the channel's own cascode rather than from a fixed level. A bench that held SUM at 0.35 V read 2.25% at slow_cold where the cascode gives 2.60%, over the row's 2.5%, and that miss is listed in `signoff/pending`.

The mend is to hold each diode's drain near SUM with its own cascode, run at the channel cascode's current density so that the two cascodes' gate-source voltages agree. It adds five devices and a VCD port to multibias_array, changes the architecture, and is left for the next redraw of the generator. Raising SUM instead would shrink the error (about 0.5% per 0.1 V) at the cost of the units' drain headroom.
