DERSA charge balance, code 31, 20 us phases, before shorting

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* setup 1-5 us, cathodic 5-25 us, interphase 5 us, anodic 30-50 us, no short
Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd} 50u {vdd} 50.002u 0)
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0)
Vanod anod_source 0 pwl(0 0 30u 0 30.002u {vdd} 50u {vdd} 50.002u 0)

.tran 10n 53u

.control
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata charge.dat i_elec cath anod
.endc
