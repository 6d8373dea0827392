DERSA model, channel DAC bit currents, each bit alone

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/generator.sp
.include surroundings.inc
.include drivers.inc

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xdac VDD 0 0 VB0 VB1 VB2 VB3 VB4 VCD B0 B1 B2 B3 B4 DAC channel_dac
Vidac IDAC DAC 0

* An ideal sink on the summing node stands for the other bits' units, so each bit is measured
* alone with the summing node where the whole code's current puts it.
Vextra xdac.sum extra 0
Iextra extra 0 0

* the driver's own input diode holds IDAC, both phases off
Xdriver VDDH 0 IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver
Xshiftcath VDD VDDH 0 CATH CATH_H CATH_HB level_shifter
Xshiftanod VDD VDDH 0 ANOD ANOD_H ANOD_HB level_shifter
Vcath cath_source 0 0
Vanod anod_source 0 0
Vshort short_source 0 0

* step 0 is code 0, step k is bit k-1 alone
Vstep step 0 0
Bb0 b0_source 0 V = {vdd}*(abs(V(step) - 1) < 0.5)
Bb1 b1_source 0 V = {vdd}*(abs(V(step) - 2) < 0.5)
Bb2 b2_source 0 V = {vdd}*(abs(V(step) - 3) < 0.5)
Bb3 b3_source 0 V = {vdd}*(abs(V(step) - 4) < 0.5)
Bb4 b4_source 0 V = {vdd}*(abs(V(step) - 5) < 0.5)

* Every point of the sweep falls back on gmin stepping, so the direct tries before it are cut
* short; the solutions are the same.
.option noopiter itl2=10

.control
set num_threads=1
dc iextra 0 26u 1u vstep 0 5 1
let step = v(step)
let extra = i(vextra)
let dac_current = i(vidac)
let sum_voltage = v(xdac.sum)
let input_voltage = v(IDAC)
let line0 = v(VB0)
let line1 = v(VB1)
let line2 = v(VB2)
let line3 = v(VB3)
let line4 = v(VB4)
let array_gate = v(xgenerator.IARR)
let array_drain = v(xgenerator.xarray.tap_4)
set wr_singlescale
set wr_vecnames
wrdata model_bits.dat step extra dac_current sum_voltage input_voltage line0 line1 line2 line3 line4 array_gate array_drain
.endc
