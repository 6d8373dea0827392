DERSA pulse at full scale aborted 10 us into the cathodic phase

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=31 cathodic_width=20 interphase_width=5 anodic_width=20 short_width=10

.include pulse_controls.inc

* abort sampled at 16.5 us, 10 cycles into the cathodic phase
Vabort abort_source 0 pwl(0 0 16.2u 0 16.201u {vdd} 17.2u {vdd} 17.201u 0)

.tran 10n 40u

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
