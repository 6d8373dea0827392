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

* driver nets
* The driver's units and cascodes are vectored instances whose units share every net, so one replica stands for each group.
Eh_vddh h_vddh 0 VDDH 0 1
Eh_vpc h_vpc 0 VPC 0 1
Eh_vnc h_vnc 0 VNC 0 1
Eh_elec h_elec 0 ELEC 0 1
Eh_di h_di 0 xdut.xchannel.xdriver.di 0 1
Eh_da h_da 0 xdut.xchannel.xdriver.da 0 1
Eh_ga h_ga 0 xdut.xchannel.xdriver.ga 0 1
Eh_gs h_gs 0 xdut.xchannel.xdriver.gs 0 1
Eh_gx h_gx 0 xdut.xchannel.xdriver.gx 0 1
Eh_gn h_gn 0 xdut.xchannel.xdriver.gn 0 1
Eh_sn h_sn 0 xdut.xchannel.xdriver.sn 0 1
Eh_sk h_sk 0 xdut.xchannel.xdriver.sk 0 1
Eh_gk h_gk 0 xdut.xchannel.xdriver.gk 0 1

* driver PMOS, units and cascodes
Xh_mpi h_di h_idac h_vddh h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
Xh_mpci h_idac h_vpc h_di h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xh_mpa h_da h_idac h_vddh h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
Xh_mpce h_elec h_ga h_da h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xh_mpcn h_gx h_gs h_da h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xh_mpx h_gn h_gn h_gx h_vddh sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* driver NMOS, units and cascodes
Xh_mnci h_gn h_vnc h_sn 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xh_mnd h_sn h_gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
Xh_mnk h_sk h_gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
Xh_mnce h_elec h_gk h_sk 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
