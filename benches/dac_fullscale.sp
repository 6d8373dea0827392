DERSA channel DAC full-scale sink current, code 31

.include ../spice/generator.sp
.include ../build/xschem/bias_reference.spice
.include ../build/xschem/multibias_array.spice
.include array_lines.inc

* supplies, 1 ohm each
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1

* reference, hung from the core supply
Iref VDD IREF 25u
Rref VDD IREF 10meg
Cref VDD IREF 1p

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xdut VDD 0 0 VB0 VB1 VB2 VB3 VB4 VCD B0 B1 B2 B3 B4 IDAC channel_dac

* IDAC held where the driver's input diode puts it, through the meter
Vidac IDAC idac_hold 0
Vhold idac_hold 0 1.75

* bits from kit buffers, code 31 from 1 us
Xdrive_b0 b0_source 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
Xdrive_b1 b1_source 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
Xdrive_b2 b2_source 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
Xdrive_b3 b3_source 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
Xdrive_b4 b4_source 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd})

.tran 10n 10u

.control
set num_threads=1
run
meas tran idac_mean avg i(vidac) from=8u to=10u
meas tran sum_mean avg v(xdut.sum) from=8u to=10u
let idac_ua = -idac_mean*1e6
let sum_v = sum_mean
print idac_ua sum_v
.endc
