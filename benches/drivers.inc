* core logic inputs, each from a kit buffer so edges and source impedance are real

Xdrive_b0 b0_source 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
Xdrive_b1 b1_source 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
Xdrive_b2 b2_source 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
Xdrive_b3 b3_source 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
Xdrive_b4 b4_source 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
Xdrive_cath cath_source 0 0 VDD VDD CATH sky130_fd_sc_hd__buf_2
Xdrive_anod anod_source 0 0 VDD VDD ANOD sky130_fd_sc_hd__buf_2
Xdrive_short short_source 0 0 VDD VDD SHORT sky130_fd_sc_hd__buf_2
