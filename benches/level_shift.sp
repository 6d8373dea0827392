DERSA level shifter delay, core enable to driver domain, loaded by one steering pair's gate switches

Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1

* enable from a kit buffer, high 2 us to 4 us
Vin in_source 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)
Xdrive in_source 0 0 VDD VDD IN sky130_fd_sc_hd__buf_2
Xshift VDD VDDH 0 IN OUT OUTB level_shifter

* load: the gate switches of one steering pair, with their wires; each output holds an NMOS and a
* PMOS half of the two transmission gates and one of the two off pulls
Xload_n VPC OUT VPC 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_p VPC OUT VPC VDDH sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_u VDDH OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_nb VPC OUTB VPC 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_pb VPC OUTB VPC VDDH sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_ub VDDH OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vpc VPC 0 {vddh-1.4}
Cout OUT 0 20f
Coutb OUTB 0 20f

.tran 0.1n 6u

.meas tran rise_s trig v(IN) val={vdd/2} rise=1 targ v(OUT) val={vddh/2} rise=1
.meas tran fall_s trig v(IN) val={vdd/2} fall=1 targ v(OUT) val={vddh/2} fall=1
.meas tran high_v find v(OUT) at=3.9u
.meas tran low_v find v(OUT) at=5.9u
.meas tran rise_ns param='1e9*rise_s'
.meas tran fall_ns param='1e9*fall_s'
.meas tran delay_ns param='max(rise_ns, fall_ns)'
