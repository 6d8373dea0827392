DERSA idle channel supply current, generator excluded

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

* the channel's own supplies through their own meters
Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Vchannel_vdd VDD channel_vdd 0
Vchannel_vddh VDDH channel_vddh 0
Xchannel channel_vdd channel_vddh 0 0 VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC channel

* idle: bits 0, shorted
Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_source 0 0
Vb4 b4_source 0 0
Vshort short_source 0 {vdd}
Vcath cath_source 0 0
Vanod anod_source 0 0

.tran 50n 22u

.control
run
meas tran core_a avg i(vchannel_vdd) from=20u to=22u
meas tran driver_a avg i(vchannel_vddh) from=20u to=22u
let channel_na = 1e9*(abs(core_a) + abs(driver_a))
print channel_na
.endc
