DERSA level shifter delay, core enable to driver domain, loaded by the cascode gate switches

Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1

* enable from a kit buffer, high 2 us to 4 us
Vin in_source 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)
Xdrive in_source 0 0 VDD VDD IN sky130_fd_sc_hd__buf_2
Xshift VDD VDDH 0 IN OUT OUTB level_shifter

* load: the transmission gate and pull-down of one phase switch, with its wire
Xload_n 0 OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_p VDDH OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_d 0 OUTB 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
