DERSA charge balance, code 31, 20 us phases, before shorting

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

.include charge_phases.inc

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
