DERSA pulse at code 20 with a short phase unlike the anodic one

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=20 cathodic_width=10 interphase_width=5 anodic_width=10 short_width=3

.include pulse_controls.inc

* no abort
Vabort abort_source 0 0

.tran 10n 38u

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
