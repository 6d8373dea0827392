.subckt generator VDD VDDH VSS VSSA IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC
xreference VDD VDDH VSS IREF IARR PC VCD VPC VNC bias_reference
xarray VDD VSS VSSA IARR PC VB0 VB1 VB2 VB3 VB4 multibias_array
.ends generator
