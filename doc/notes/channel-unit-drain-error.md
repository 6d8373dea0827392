# Channel unit current against its generator diode

Each VBk diode in multibias_array is the same nfet_01v8 unit (W = 6 um, L = 4 um) as the channel unit, but the two run at different drain voltages. The diode's drain is at VBk (0.54 to 0.82 V) and the channel unit's drain is at SUM, which the channel's cascode at VCD holds. Channel-length modulation of the L = 4 um unit over that difference takes from every bit, while IARR and the diode currents stay within 0.7% of target at every corner. The error is nearly common to the five bits (the low bits, whose diodes sit lower, lose a little less), so it moves full scale and hardly the linearity.

With SUM at 0.32 V (slow_cold), 0.36 V (tt) and 0.42 V (fast_hot) the bit-weight row read 2.60%, 2.19% and 1.68%, over its 2.5% at slow_cold. A bench that held SUM at a fixed 0.35 V had hidden the miss (2.25% at slow_cold). Feeding the array from an ideal 25 uA sink and an ideal cascode bias gave 2.61%, so the reference played no part.

SUM is set by the VCD replica in bias_reference, a copy of the channel cascode at its current density standing on MNDB, a triode nfet_01v8 whose gate is at VCD. The replica hangs from VDDH through MPCD, so VCD can rise without meeting the core rail. MNDB was lengthened from L = 5.5 um to 7.5 um, which lifts SUM by about 0.07 V to 0.39 V, 0.43 V and 0.50 V. VCD rises by the same amount (1.37 V at slow_cold), and the channel cascode keeps at least 1.24 V past its saturation voltage. In `signoff sim signoff/multibias_array.toml bit_weights` at each corner, L = 6.5, 7.5 and 8.5 um gave 2.17%, 1.86% and 1.63% at slow_cold. 7.5 um leaves 0.6% of margin there and lowers the whole circuit's least headroom margin by 1.2 mV, to 71.2 mV at slow_cold (`signoff sim signoff/dersa.toml headroom`).

Cascoding each diode at the channel cascode's current density would remove the term rather than shrink it. That adds five devices and a VCD port to multibias_array, so it is left for the next redraw of the generator.
