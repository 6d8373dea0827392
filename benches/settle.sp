DERSA settling of a full-scale step, bits and phase enable on one edge

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* short opens at 1 us; cathodic step at 2 us, anodic step at 7 us, bits 0 to 31 on the same edges
Vb0 b0_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
Vb1 b1_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
Vb2 b2_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
Vb3 b3_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
Vb4 b4_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
Vanod anod_source 0 pwl(0 0 7u 0 7.002u {vdd})

.tran 2n 10u

.control
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata settle.dat i_elec cath anod
.endc
