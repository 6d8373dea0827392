* dersa: one generator and one channel
* The shared lines are ports too, because every further channel of an array hangs on them.

.include generator.sp
.include channel.sp

.subckt dersa VDD VDDH VSS VSSA IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC
Xgenerator VDD VDDH VSS VSSA IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xchannel VDD VDDH VSS VSSA VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC channel
Xwires VSS VB0 VB1 VB2 VB3 VB4 VCD VPC VNC ELEC dersa_wires
.ends

* Benches that place the generator and the channel on separate grounds use these loads on their own.
.subckt dersa_wires VSS VB0 VB1 VB2 VB3 VB4 VCD VPC VNC ELEC
* estimated wire loads, generator to channel, about 100 um of metal 2 each
Cwire_vb0 VB0 VSS 20f
Cwire_vb1 VB1 VSS 20f
Cwire_vb2 VB2 VSS 20f
Cwire_vb3 VB3 VSS 20f
Cwire_vb4 VB4 VSS 20f
Cwire_vcd VCD VSS 20f
Cwire_vpc VPC VSS 20f
Cwire_vnc VNC VSS 20f
* estimated pad and route load on the electrode output
Cwire_elec ELEC VSS 50f
.ends
