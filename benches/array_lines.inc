* the VB lines, as every channel loads them
.include vb_lines.inc

* 1023 further channels on the cascode and driver lines: VPC holds five W 20 cascode gates a channel (the
* input cascode and the steering group that is on), VNC eight W 10 (the diode cascodes and the output or dump group)
Xload_vcd 0 VCD 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 m=1023
Xload_vpc VDDH VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=5115
Xload_vnc 0 VNC 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8184

* estimated line capacitance across the array, about 10 mm of metal each
Cline_vcd VCD 0 2p
Cline_vpc VPC 0 2p
Cline_vnc VNC 0 2p
