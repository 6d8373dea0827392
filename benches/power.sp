DERSA power, code 31, both supplies, worse phase

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

.include full_scale_phases.inc

.tran 10n 26u

.control
run
let supply = -v(vdd_source)*i(vdd) - v(vddh_source)*i(vddh)
meas tran cathodic_w avg supply from=13u to=15u
meas tran anodic_w avg supply from=24u to=26u
if cathodic_w > anodic_w
  let total_uw = 1e6*cathodic_w
else
  let total_uw = 1e6*anodic_w
end
print total_uw
.endc
