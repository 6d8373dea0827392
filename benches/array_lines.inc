* the VB lines, as every channel loads them
.include vb_lines.inc

* 1023 further channels on the cascode and driver lines
Xload_vcd 0 VCD 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 m=1023
Xload_vpc VDDH VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2046
Xload_vnc 0 VNC 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1023

* estimated line capacitance across the array, about 10 mm of metal each
Cline_vcd VCD 0 2p
Cline_vpc VPC 0 2p
Cline_vnc VNC 0 2p
