DERSA pulse, whole circuit with the co-simulated sequencer, code 21

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

Xdut VDD VDDH 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=21 cathodic_width=10 interphase_width=5 anodic_width=10 short_width=10

* 1 MHz clock, reset released at 1.2 us, one start sampled at 2.5 us
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source CLK 1k
Vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rreset reset_source RST_N 1k
Vstart start_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
Rstart start_source START 1k
Vabort abort_source 0 0
Rabort abort_source ABORT 1k

.tran 10n 45u

.control
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
let short = v(SHORT)
set wr_singlescale
set wr_vecnames
wrdata pulse.dat i_elec cath anod short
.endc
