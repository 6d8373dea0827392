DERSA power, code 31, both supplies, worse phase

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* setup 1-5 us, cathodic 5-15 us, anodic 16-26 us
Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0)
Vanod anod_source 0 pwl(0 0 16u 0 16.002u {vdd} 26u {vdd} 26.002u 0)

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
