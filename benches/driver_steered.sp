DERSA driver study, the steered output driver alone

.include driver_study.inc

Xdriver driver_vddh driver_vss IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver

* the PMOS output drain in each phase
.control
meas tran drain_cathodic avg v(xdriver.DA) from=8.5u to=9u
meas tran drain_anodic avg v(xdriver.DA) from=13.5u to=14u
let drain_step_mv = 1000*(drain_anodic - drain_cathodic)
print drain_step_mv
.endc
