DERSA channel unit drain voltage, a code 31 pulse from idle through the co-simulated sequencer

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=31 cathodic_width=2 interphase_width=1 anodic_width=2 short_width=1

.include pulse_controls.inc

* no abort
Vabort abort_source 0 0

* The operating point is the idle state, with the bits low since power-up, so the
* summing node starts where leakage alone holds it. The step control resolves the
* peak at the bits' edge: a 1 ns step cap gave the same figures as 100 ns.
.tran 1n 13u 0 100n

.control
set num_threads=1
run

* The five units share their drain, SUM, and their source, VSSA, which is the bench's ground.
let vds = v(xdut.xchannel.xdac.sum)
meas tran idle_v find vds at=2.4u
meas tran peak_v max vds from=2.4u to=13u
.endc
