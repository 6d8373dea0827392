* headroom replicas of devices inside the drawn cells
* A drawn cell is simulated as its extraction, whose devices lose their schematic names, so each
* checked device there is copied by a kit device of the same size whose terminals follow the cell's
* labelled nets through unity voltage copies. The copies draw no current from the cell.

* rails as seen by the replicas
Eh_vdd h_vdd 0 VDD 0 1

* array nets
Eh_iarr h_iarr 0 xdut.xgenerator.iarr 0 1
Eh_pc h_pc 0 xdut.xgenerator.pc 0 1
Eh_tap_in h_tap_in 0 xdut.xgenerator.xarray.tap_in 0 1
Eh_tap_4 h_tap_4 0 xdut.xgenerator.xarray.tap_4 0 1
Eh_tap_3 h_tap_3 0 xdut.xgenerator.xarray.tap_3 0 1
Eh_tap_2 h_tap_2 0 xdut.xgenerator.xarray.tap_2 0 1
Eh_tap_1 h_tap_1 0 xdut.xgenerator.xarray.tap_1 0 1
Eh_tap_0 h_tap_0 0 xdut.xgenerator.xarray.tap_0 0 1
Eh_vb4 h_vb4 0 VB4 0 1
Eh_vb3 h_vb3 0 VB3 0 1
Eh_vb2 h_vb2 0 VB2 0 1
Eh_vb1 h_vb1 0 VB1 0 1
Eh_vb0 h_vb0 0 VB0 0 1

* array units, pfet_01v8 W 8 L 4
Xh_muin h_tap_in h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xh_mu4 h_tap_4 h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xh_mu3 h_tap_3 h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xh_mu2 h_tap_2 h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xh_mu1 h_tap_1 h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xh_mu0 h_tap_0 h_iarr h_vdd h_vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* array cascodes, pfet_01v8 W 4 L 0.5
Xh_mcin h_iarr h_pc h_tap_in h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh_mc4 h_vb4 h_pc h_tap_4 h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh_mc3 h_vb3 h_pc h_tap_3 h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh_mc2 h_vb2 h_pc h_tap_2 h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh_mc1 h_vb1 h_pc h_tap_1 h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh_mc0 h_vb0 h_pc h_tap_0 h_vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IARR sink cascode of the reference, a vectored instance that ngspice cannot probe by name
Eh_iref h_iref 0 IREF 0 1
Eh_tap_arr h_tap_arr 0 xdut.xgenerator.xreference.tap_arr 0 1
Xh_mkarr h_iarr h_iref h_tap_arr 0 sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* channel DAC nets
Eh_sum h_sum 0 xdut.xchannel.xdac.sum 0 1
Eh_idac h_idac 0 xdut.xchannel.idac 0 1
Eh_vcd h_vcd 0 VCD 0 1
Eh_g0 h_g0 0 xdut.xchannel.xdac.g0 0 1
Eh_g1 h_g1 0 xdut.xchannel.xdac.g1 0 1
Eh_g2 h_g2 0 xdut.xchannel.xdac.g2 0 1
Eh_g3 h_g3 0 xdut.xchannel.xdac.g3 0 1
Eh_g4 h_g4 0 xdut.xchannel.xdac.g4 0 1

* channel units, nfet_01v8 W 6 L 4, and the cascode
Xh_dmu0 h_sum h_g0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xh_dmu1 h_sum h_g1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xh_dmu2 h_sum h_g2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xh_dmu3 h_sum h_g3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xh_dmu4 h_sum h_g4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xh_dmc h_idac h_vcd h_sum 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
