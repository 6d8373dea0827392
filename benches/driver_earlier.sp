DERSA driver study, the earlier output driver alone on its own cascode gate lines

.include driver_study.inc
.include driver_earlier.inc

.param shrink=1

Xbias VDD VDDH 0 IREF VPC_EARLIER VNC_EARLIER earlier_cascode_bias
Xloads VDDH VPC_EARLIER VNC_EARLIER earlier_line_loads
Xdriver driver_vddh driver_vss IDAC VPC_EARLIER VNC_EARLIER ANOD_H ANOD_HB CATH_H CATH_HB ELEC driver_earlier
+ shrink={shrink}

* the anodic outputs' drain against the cathodic copy's
.control
meas tran drain_cathodic avg v(xdriver.DK) from=8.5u to=9u
meas tran drain_anodic avg v(xdriver.DA) from=13.5u to=14u
let drain_step_mv = 1000*(drain_anodic - drain_cathodic)
print drain_step_mv
.endc
