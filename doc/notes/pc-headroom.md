# PC sink headroom at slow_cold

The first bias_reference set PC with a pfet_01v8 diode of W = 1 um, L = 2 um at 3.125 uA. In the operating point at slow_cold PC sat at 0.19 V, and the nfet_01v8 cascode of the PC sink left saturation (vds minus vdsat of -0.013 V). The diode's source-gate voltage had been sized for a large margin on the array units (0.23 V past vdsat), which pushed PC below what the sink stack can reach on a 1.62 V rail where pfet_01v8 has a threshold near 1.1 V.

The diode was shortened to L = 1.2 um. PC now sits at 0.30, 0.53 and 0.78 V at slow_cold, tt and fast_hot, the PC sink cascode has 0.076 V of margin at slow_cold, and every array unit still has at least 0.14 V past vdsat.
