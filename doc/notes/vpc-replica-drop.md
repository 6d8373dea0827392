# VPC replica drop

VPC comes from a diode-connected replica of the driver cascode (pfet_g5v0d10v5, W/L 10.3 at 3.125 uA) over a pfet_g5v0d10v5 whose gate is also at VPC. The first bottom device sizes tried (W/L of 0.5 and below) dropped 0.47 V or more. In the operating point with one anodic output stack at 24.2 uA and ELEC 0.543 V below VDDH, the output unit then took nearly all of the headroom and its cascode fell out of saturation (vds minus vdsat of -0.02 to -0.04 V at every corner).

The bottom device is now W = 2.3 um, L = 2 um. It drops 0.29 V at slow_cold, so the output unit has 0.068 V past vdsat and the cascode 0.18 V. At fast_hot the figures are 0.077 and 0.12 V. With 26.5 uA per unit and ELEC 0.453 V below VDDH (the top of the full-scale range) both still saturate, with 0.036 V left on the cascode at fast_hot.
