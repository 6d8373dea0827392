# Channel unit current against its generator diode

Each VBk diode in multibias_array is the same nfet_01v8 unit (W = 6 um, L = 4 um) as the channel unit, but the two run at different drain voltages. The diode's drain is at VBk (0.54 to 0.82 V) and the channel unit's drain is at SUM (0.33 to 0.40 V). In the generator operating point with a full-scale channel the MSB unit carries 1.7 to 2.5% less than its diode (12.18 uA against 12.50 uA at slow_cold), while IARR and the diode currents stay within 0.7% of target at every corner. Channel-length modulation of the L = 4 um unit over that 0.3 to 0.5 V difference accounts for it. Against the targets the channel bits land between -2.5% (slow_cold) and -0.3% (LSB at fast_hot).

The error is nearly common to the five bits (the low bits, whose diodes sit lower, lose a little less), so it moves full scale and hardly the linearity. It is left in place because the unit size is shared with channel_dac and multibias_array has no cascode bias with which to hold its diodes' drains at SUM. Raising SUM would shrink it (about 0.5% per 0.1 V) at the cost of the units' drain headroom.
