DERSA full scale, code 31, both phases

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

.include full_scale_phases.inc

.tran 10n 26u

.control
run
meas tran cathodic_mean avg i(velec) from=13u to=15u
meas tran anodic_mean avg i(velec) from=24u to=26u
let anodic_ua = anodic_mean*1e6
let cathodic_ua = -cathodic_mean*1e6
print anodic_ua cathodic_ua
.endc
