DERSA shorting switch on-resistance with the electrode at VMID

Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1
Vmid VMID 0 {vddh/2}

* closed, gates at the rails where the SHORT level shifter holds them in DC
Vshort SHORT_H 0 {vddh}
Vshortb SHORT_HB 0 0
Xswitch VDDH 0 ELEC VMID SHORT_H SHORT_HB short_switch

* electrode forced 50 mV either side of VMID
Vforce ELEC VMID 0

.control
dc vforce -0.05 0.05 0.1
let on_ohm = 0.1/abs(i(vforce)[1] - i(vforce)[0])
print on_ohm
.endc
