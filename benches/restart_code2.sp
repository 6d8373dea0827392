DERSA pulse at code 2 after 1 ms of idle, whole circuit with the co-simulated sequencer

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=2 cathodic_width=10 interphase_width=5 anodic_width=10 short_width=10

.include restart_controls.inc

* steps of at most 1 us, near the pulse bench's own
.tran 10n 1045u 0 1u

.control
set num_threads=1
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
let short = v(SHORT)
set wr_singlescale
set wr_vecnames
wrdata pulse.dat i_elec cath anod short
.endc
