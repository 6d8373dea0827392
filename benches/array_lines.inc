* 1023 further channels on the shared lines
Xload_vb0 0 VB0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb1 0 VB1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb2 0 VB2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb3 0 VB3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb4 0 VB4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vcd 0 VCD 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 m=1023
Xload_vpc VDDH VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2046
Xload_vnc 0 VNC 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1023

* off gate switches of the 1023 further channels, which leak from each line
Xoffn_vb0 VB0 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffp_vb0 VB0 VDD 0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffn_vb1 VB1 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffp_vb1 VB1 VDD 0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffn_vb2 VB2 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffp_vb2 VB2 VDD 0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffn_vb3 VB3 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffp_vb3 VB3 VDD 0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffn_vb4 VB4 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023
Xoffp_vb4 VB4 VDD 0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1023

* estimated line capacitance across the array, about 10 mm of metal each
Cline_vb0 VB0 0 2p
Cline_vb1 VB1 0 2p
Cline_vb2 VB2 0 2p
Cline_vb3 VB3 0 2p
Cline_vb4 VB4 0 2p
Cline_vcd VCD 0 2p
Cline_vpc VPC 0 2p
Cline_vnc VNC 0 2p
