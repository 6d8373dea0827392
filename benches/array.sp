DERSA victim channel in its cathodic phase while further channels start on one edge

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

.param starts=7 start_code=31 start_level=1 phase=20u

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* victim at code 31, short open at 1 us, cathodic from 5 us for the phase width
Vb0 b0_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb1 b1_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb2 b2_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb3 b3_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vb4 b4_source 0 pwl(0 0 1u 0 1.002u {vdd})
Vshort short_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vcath cath_source 0 pwl(0 0 5u 0 5.002u {vdd} {5u+phase} {vdd} {5.002u+phase} 0)
Vanod anod_source 0 0

* starting channels, all bits of start_code rising at 6 us
* Each bit of the starting channels is one kit device per part with m = starts,
* driven by one buffer, because only their charge on the shared lines matters.
Vstart0 start_source0 0 pwl(0 0 6u 0 6.002u {vdd*start_level*(floor(start_code/1)-2*floor(start_code/2))})
Vstart1 start_source1 0 pwl(0 0 6u 0 6.002u {vdd*start_level*(floor(start_code/2)-2*floor(start_code/4))})
Vstart2 start_source2 0 pwl(0 0 6u 0 6.002u {vdd*start_level*(floor(start_code/4)-2*floor(start_code/8))})
Vstart3 start_source3 0 pwl(0 0 6u 0 6.002u {vdd*start_level*(floor(start_code/8)-2*floor(start_code/16))})
Vstart4 start_source4 0 pwl(0 0 6u 0 6.002u {vdd*start_level*(floor(start_code/16)-2*floor(start_code/32))})
Xstart_drive0 start_source0 0 0 VDD VDD start_b0 sky130_fd_sc_hd__buf_8
Xstart_drive1 start_source1 0 0 VDD VDD start_b1 sky130_fd_sc_hd__buf_8
Xstart_drive2 start_source2 0 0 VDD VDD start_b2 sky130_fd_sc_hd__buf_8
Xstart_drive3 start_source3 0 0 VDD VDD start_b3 sky130_fd_sc_hd__buf_8
Xstart_drive4 start_source4 0 0 VDD VDD start_b4 sky130_fd_sc_hd__buf_8

* bit inverters
Xstart_ip0 start_bn0 start_b0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={starts}
Xstart_in0 start_bn0 start_b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_ip1 start_bn1 start_b1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={starts}
Xstart_in1 start_bn1 start_b1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_ip2 start_bn2 start_b2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={starts}
Xstart_in2 start_bn2 start_b2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_ip3 start_bn3 start_b3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={starts}
Xstart_in3 start_bn3 start_b3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_ip4 start_bn4 start_b4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={starts}
Xstart_in4 start_bn4 start_b4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}

* gate switches and pull-downs
Xstart_tn0 VB0 start_b0 start_g0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_tp0 VB0 start_bn0 start_g0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_pd0 start_g0 start_bn0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_tn1 VB1 start_b1 start_g1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_tp1 VB1 start_bn1 start_g1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_pd1 start_g1 start_bn1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_tn2 VB2 start_b2 start_g2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_tp2 VB2 start_bn2 start_g2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_pd2 start_g2 start_bn2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_tn3 VB3 start_b3 start_g3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_tp3 VB3 start_bn3 start_g3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_pd3 start_g3 start_bn3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}
Xstart_tn4 VB4 start_b4 start_g4 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_tp4 VB4 start_bn4 start_g4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={starts}
Xstart_pd4 start_g4 start_bn4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={starts}

* units, cascode and driver input diode
Xstart_unit0 start_sum start_g0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={starts}
Xstart_unit1 start_sum start_g1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={starts}
Xstart_unit2 start_sum start_g2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={starts}
Xstart_unit3 start_sum start_g3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={starts}
Xstart_unit4 start_sum start_g4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={starts}
Xstart_cascode start_idac VCD start_sum 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 m={starts}
Xstart_input start_idac start_idac VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=106 L=3.8 nf=4 ad=15.37 as=23.055 pd=107.16 ps=160.74 m={starts}

* the count as a node, for the figures below
Vstarts count 0 {starts}

.tran 10n {7u+phase}

* The victim's lost charge is its cathodic charge against that of a run with no start.
.control
set num_threads=1
alterparam start_level=0
reset
run
meas tran quiet_charge integ i(velec) from=5u
meas tran quiet_vb0 min v(VB0) from=6u
meas tran quiet_vb4 min v(VB4) from=6u
alterparam start_level=1
reset
run
meas tran start_charge integ i(velec) from=5u
meas tran start_vb0 min v(VB0) from=6u
meas tran start_vb4 min v(VB4) from=6u
meas tran start_count find v(count) at=1u
let loss_pc = 1e12*(start_charge - tran1.quiet_charge)
let loss_per_start_pc = loss_pc/start_count
let vb0_dip_mv = 1e3*(tran1.quiet_vb0 - start_vb0)
let vb4_dip_mv = 1e3*(tran1.quiet_vb4 - start_vb4)
let cathodic_pc = -1e12*tran1.quiet_charge
print loss_pc loss_per_start_pc vb0_dip_mv vb4_dip_mv cathodic_pc
.endc
