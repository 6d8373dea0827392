DERSA charge balance on a shared return, code 31, 20 us phases, before shorting

.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

.param return_ohm=0.45

* The generator keeps its own ground, as it does in an array, and only the channel's VSS
* sits on the shared return. VSSA stays on its own quiet return.
Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xchannel VDD VDDH VSS 0 VB0 VB1 VB2 VB3 VB4 VCD VPC VNC B0 B1 B2 B3 B4 CATH ANOD SHORT VMID ELEC channel
Xwires 0 VB0 VB1 VB2 VB3 VB4 VCD VPC VNC ELEC dersa_wires

* shared return, estimated, carrying 99 further full-scale channels as copies of this one's VSS current
Vreturn VSS vss_shared 0
Rreturn vss_shared 0 {return_ohm}
Fchannels 0 vss_shared Vreturn 99

.include charge_phases.inc

.tran 10n 53u

.control
set num_threads=1
run
meas tran cathodic_mean avg i(velec) from=23u to=25u
meas tran anodic_mean avg i(velec) from=48u to=50u
meas tran cathodic_return avg v(VSS) from=23u to=25u
meas tran anodic_return avg v(VSS) from=48u to=50u
let cathodic_ua = -cathodic_mean*1e6
let anodic_ua = anodic_mean*1e6
let cathodic_return_mv = cathodic_return*1e3
let anodic_return_mv = anodic_return*1e3
print cathodic_ua anodic_ua cathodic_return_mv anodic_return_mv
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata charge.dat i_elec cath anod
.endc
