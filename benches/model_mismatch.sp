DERSA model, current mismatch of the channel units, generator branches and driver mirror units

* This run measures the spread of many equal devices, so it turns the kit's mismatch on after the
* header, which turns it off at a corner run (the last .param of a name wins). ngspice keeps the
* first seed option it reads, so the run's own fixed seed comes before the header.
.option seed=20261
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param MC_MM_SWITCH=1

* nominal node voltages of this corner, from the bit and driver runs
.include $MODEL_BIAS

* each instance draws its own mismatch, so every device below is its own instance
* the channel unit of channel_dac, which the generator diodes repeat
.subckt ten_channel_units drain gate
X0 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X1 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X2 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X3 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X4 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X5 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X6 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X7 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X8 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X9 drain gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* the PMOS unit of the multibias array
.subckt ten_array_units drain gate supply
X0 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X1 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X2 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X3 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X4 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X5 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X6 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X7 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X8 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X9 drain gate supply supply sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* the PMOS mirror unit of output_driver
.subckt ten_driver_pmos drain gate supply
X0 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X1 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X2 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X3 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X4 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X5 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X6 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X7 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X8 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
X9 drain gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
.ends

* the NMOS mirror unit of output_driver
.subckt ten_driver_nmos drain gate
X0 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X1 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X2 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X3 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X4 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X5 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X6 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X7 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X8 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
X9 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=17.4 L=2.9 nf=2 ad=2.523 as=5.046 pd=17.98 ps=35.96
.ends

.subckt hundred_channel_units drain gate
X0 drain gate ten_channel_units
X1 drain gate ten_channel_units
X2 drain gate ten_channel_units
X3 drain gate ten_channel_units
X4 drain gate ten_channel_units
X5 drain gate ten_channel_units
X6 drain gate ten_channel_units
X7 drain gate ten_channel_units
X8 drain gate ten_channel_units
X9 drain gate ten_channel_units
.ends

.subckt hundred_array_units drain gate supply
X0 drain gate supply ten_array_units
X1 drain gate supply ten_array_units
X2 drain gate supply ten_array_units
X3 drain gate supply ten_array_units
X4 drain gate supply ten_array_units
X5 drain gate supply ten_array_units
X6 drain gate supply ten_array_units
X7 drain gate supply ten_array_units
X8 drain gate supply ten_array_units
X9 drain gate supply ten_array_units
.ends

.subckt hundred_driver_pmos drain gate supply
X0 drain gate supply ten_driver_pmos
X1 drain gate supply ten_driver_pmos
X2 drain gate supply ten_driver_pmos
X3 drain gate supply ten_driver_pmos
X4 drain gate supply ten_driver_pmos
X5 drain gate supply ten_driver_pmos
X6 drain gate supply ten_driver_pmos
X7 drain gate supply ten_driver_pmos
X8 drain gate supply ten_driver_pmos
X9 drain gate supply ten_driver_pmos
.ends

.subckt hundred_driver_nmos drain gate
X0 drain gate ten_driver_nmos
X1 drain gate ten_driver_nmos
X2 drain gate ten_driver_nmos
X3 drain gate ten_driver_nmos
X4 drain gate ten_driver_nmos
X5 drain gate ten_driver_nmos
X6 drain gate ten_driver_nmos
X7 drain gate ten_driver_nmos
X8 drain gate ten_driver_nmos
X9 drain gate ten_driver_nmos
.ends

* bias, each node held at its nominal voltage
Vdd VDD 0 {vdd}
Vddh VDDH 0 {vddh}
Vline0 line0 0 {line0}
Vline1 line1 0 {line1}
Vline2 line2 0 {line2}
Vline3 line3 0 {line3}
Vline4 line4 0 {line4}
Vsum sum 0 {sum}
Varray_gate array_gate 0 {array_gate}
Varray_drain array_drain 0 {array_drain}
Vpmos_gate pmos_gate 0 {pmos_gate}
Vpmos_drain pmos_drain 0 {pmos_drain}
Vnmos_gate nmos_gate 0 {nmos_gate}
Vnmos_drain nmos_drain 0 {nmos_drain}

* channel units into the summing node, and generator diodes, at each VB line
Xunit0 sum line0 hundred_channel_units
Xunit1 sum line1 hundred_channel_units
Xunit2 sum line2 hundred_channel_units
Xunit3 sum line3 hundred_channel_units
Xunit4 sum line4 hundred_channel_units
Xdiode0 line0 line0 hundred_channel_units
Xdiode1 line1 line1 hundred_channel_units
Xdiode2 line2 line2 hundred_channel_units
Xdiode3 line3 line3 hundred_channel_units
Xdiode4 line4 line4 hundred_channel_units

* generator PMOS units, and driver mirror units at full scale
Xarray array_drain array_gate VDD hundred_array_units
Xpmos pmos_drain pmos_gate VDDH hundred_driver_pmos
Xnmos nmos_drain nmos_gate hundred_driver_nmos

.control
set num_threads=1
op

* one column of 100 drain currents for each group
let device = vector(100)
foreach group unit0 unit1 unit2 unit3 unit4 diode0 diode1 diode2 diode3 diode4
  let {$group} = vector(100)
  let index = 0
  foreach block 0 1 2 3 4 5 6 7 8 9
    foreach unit 0 1 2 3 4 5 6 7 8 9
      let {$group}[index] = @m.x{$group}.x{$block}.x{$unit}.msky130_fd_pr__nfet_01v8[id]
      let index = index + 1
    end
  end
end
let array = vector(100)
let pmos = vector(100)
let nmos = vector(100)
let index = 0
foreach block 0 1 2 3 4 5 6 7 8 9
  foreach unit 0 1 2 3 4 5 6 7 8 9
    let array[index] = @m.xarray.x{$block}.x{$unit}.msky130_fd_pr__pfet_01v8[id]
    let pmos[index] = @m.xpmos.x{$block}.x{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id]
    let nmos[index] = @m.xnmos.x{$block}.x{$unit}.msky130_fd_pr__nfet_g5v0d10v5[id]
    let index = index + 1
  end
end

setscale device
set wr_singlescale
set wr_vecnames
wrdata model_mismatch.dat unit0 unit1 unit2 unit3 unit4 diode0 diode1 diode2 diode3 diode4 array pmos nmos
.endc
