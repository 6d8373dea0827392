* 1023 further channels on each VB line: unit gates, and the off gate switches that leak from it
Xload_vb0 0 VB0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb1 0 VB1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb2 0 VB2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb3 0 VB3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
Xload_vb4 0 VB4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1023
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
