* supplies, 1 ohm each
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1
Vmid vmid_source 0 {vddh/2}
Rmid vmid_source VMID 1

* reference, hung from the core supply
Iref VDD IREF 25u
Rref VDD IREF 10meg
Cref VDD IREF 1p

* electrode: ELEC current through velec, pad capacitance
Velec ELEC electrode 0
Rload electrode VMID 9.88k
Cpad ELEC 0 2p

* the shared lines as the rest of an array loads them
.include array_lines.inc
