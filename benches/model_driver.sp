DERSA model, output driver gain and output resistance in each phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/generator.sp
.include surroundings.inc
.include drivers.inc

Xgenerator VDD VDDH 0 0 IREF VB0 VB1 VB2 VB3 VB4 VCD VPC VNC generator
Xdriver VDDH 0 IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC output_driver
Xshiftcath VDD VDDH 0 CATH CATH_H CATH_HB level_shifter
Xshiftanod VDD VDDH 0 ANOD ANOD_H ANOD_HB level_shifter

* ideal input current over the DAC's range, read through vidac
Vidac IDAC idac_source 0
Iin idac_source 0 0

* electrode forced to VMID plus the swing, its current read through velec
Vswing electrode VMID 0

Vb0 b0_source 0 0
Vb1 b1_source 0 0
Vb2 b2_source 0 0
Vb3 b3_source 0 0
Vb4 b4_source 0 0
Vshort short_source 0 0

* phase 0 cathodic, 1 anodic
Vphase phase 0 0
Bcath cath_source 0 V = {vdd}*(1 - V(phase))
Banod anod_source 0 V = {vdd}*V(phase)

* Every point of the sweep falls back on gmin stepping, so the direct tries before it are cut
* short; the solutions are the same.
.option noopiter itl2=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain, electrode at VMID, with the mirror nodes that the mismatch run is biased at
dc iin 0 27u 1u
let cathodic = -i(velec)
let nmos_gate = v(xdriver.GN)
let nmos_drain = v(xdriver.SK)
alter vphase dc = 1
dc iin 0 27u 1u
let input = i(vidac)
let anodic = i(velec)
let pmos_gate = v(IDAC)
let pmos_drain = v(xdriver.DA)
let cathodic = dc1.cathodic
let nmos_gate = dc1.nmos_gate
let nmos_drain = dc1.nmos_drain
wrdata model_gain.dat input anodic cathodic pmos_gate pmos_drain nmos_gate nmos_drain

* output resistance, the electrode swung away from VMID as the load moves it
dc vswing 0 1.2 0.3 iin 2u 26u 4u
let anodic = i(velec)
alter vphase dc = 0
dc vswing 0 -1.2 -0.3 iin 2u 26u 4u
let input = i(vidac)
let swing = v(VMID) - v(electrode)
let cathodic = -i(velec)
let anodic = dc3.anodic
wrdata model_rout.dat input swing anodic cathodic
.endc
