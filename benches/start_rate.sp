DERSA VB0 line under repeated channel starts

.include ../spice/dersa.sp
.include surroundings.inc

.param start_period=100n

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator

* a channel already pulsing at code 1, its DAC current into a held drain
Xpulsing VDD 0 0 VB0 VB1 VB2 VB3 VB4 VCD VDD 0 0 0 0 pulsing_drain channel_dac
Vpulsing pulsing_drain 0 2

* starting channels: each high half period of bit 0 is one start, so one DAC stands for the whole stream
Vstart start_source 0 pulse(0 {vdd} 1u 2n 2n {start_period/2 - 2n} {start_period})
Xdrive start_source 0 0 VDD VDD start_b0 sky130_fd_sc_hd__buf_2
Xstarting VDD 0 0 VB0 VB1 VB2 VB3 VB4 VCD start_b0 0 0 0 0 starting_drain channel_dac
Vstarting starting_drain 0 2

.tran 10n 101u

.control
run
meas tran vb0_before find v(VB0) at=1u
meas tran vb0_end avg v(VB0) from=96u to=101u
meas tran bit0_before find i(vpulsing) at=1u
meas tran bit0_end avg i(vpulsing) from=96u to=101u
let vb0_sag_mv = 1000*(vb0_before - vb0_end)
let bit0_loss_pct = 100*(bit0_before - bit0_end)/bit0_before
print vb0_sag_mv bit0_loss_pct
.endc
