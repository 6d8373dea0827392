DERSA turn-on, whole circuit with the co-simulated sequencer, one pulse at the code given

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

.param code=31

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code={code} cathodic_width=5 interphase_width=1 anodic_width=5 short_width=1

.include pulse_controls.inc

* no abort
Vabort abort_source 0 0

* steps of at most 20 ns, so a turn-on peak of a few tens of nanoseconds is resolved
.tran 5n 19u 0 20n

.control
set num_threads=1
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata turn_on.dat i_elec cath anod
.endc
